// shd_fill_1 -- row filler, no logic.
module shd_fill_1 ();
endmodule
