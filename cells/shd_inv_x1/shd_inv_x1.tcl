# shd_inv_x1 -- static CMOS inverter between domino stages (Y = !A).
# Wn 0.50, Wp 0.74: drives the next dual-rail gate's input pair and its wire.
shd::begin shd_inv_x1 4
set gx 0.88
shd::strip n 0.36 0.86 [list $gx] {VSS Y}
shd::strip p 2.58 3.32 [list $gx] {VDD Y}
shd::polyv $gx 0.68 2.76
# source straps to the rails
set xs [shd::sdx [list $gx] 0]
shd::m1v $xs 0 0.89
shd::m1v $xs 2.55 3.78
# input: poly contact left of the gate, pin on its Metal1
shd::pc [expr {$gx-0.15}] 1.62 h
shd::pin A 0.20 1.40 [expr {$gx-0.02}] 1.84 input
# output strap joins the two drains
set xd [shd::sdx [list $gx] 1]
shd::pin Y [expr {$xd-0.08}] 0.43 [expr {$xd+0.08}] 3.25 output
shd::finish [file dirname [info script]]
