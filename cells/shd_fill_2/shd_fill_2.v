// shd_fill_2 -- row filler, no logic.
module shd_fill_2 ();
endmodule
