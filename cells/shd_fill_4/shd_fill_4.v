// shd_fill_4 -- row filler, no logic.
module shd_fill_4 ();
endmodule
