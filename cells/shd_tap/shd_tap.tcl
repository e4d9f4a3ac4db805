# shd_tap -- the row's only well and substrate ties (all other cells are tapless).
# p-tap under the VSS rail, n-tap under the VDD rail.  The tap Activ stays
# 0.30 from the side edges, clear of neighbours' pSD; the p-tap's own pSD
# (grown 0.03) keeps 0.155 from the bottom edge, half of pSD.b against the
# p-tap of a tap in the mirrored row below.
shd::begin shd_tap 3
set W $shd::W
shd::rect psd 0.30 0.19 [expr {$W-0.30}] 0.49
shd::rect psc 0.37 0.26 [expr {$W-0.37}] 0.42
shd::rect metal1 0.32 0.0 [expr {$W-0.32}] 0.42
shd::rect nsd 0.30 3.30 [expr {$W-0.30}] 3.67
shd::rect nsc 0.37 3.44 [expr {$W-0.37}] 3.60
shd::rect metal1 0.32 3.44 [expr {$W-0.32}] 3.78
shd::finish [file dirname [info script]] "CORE WELLTAP"
