// shd_tap -- well and substrate tie, no logic.
module shd_tap ();
endmodule
