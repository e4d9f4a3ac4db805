// shd_fill_8 -- row filler, no logic.
module shd_fill_8 ();
endmodule
