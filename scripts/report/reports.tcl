#!/usr/bin/env tclsh
# reports.tcl -- regenerate the committed Markdown reports from build/.
# Usage: tclsh reports.tcl CELL...   (writes reports/drc.md, lvs.md, energy.md)
# Numbers only, no dates or run times: a rebuild that changes nothing leaves
# the committed reports unchanged.
source [file join [file dirname [info script]] .. lib common.tcl]
source [file join [file dirname [info script]] .. lib results.tcl]
source [file join [file dirname [info script]] .. sim simlib.tcl]
set cells $argv
set rep [file join $shd::root reports]

# --- DRC -------------------------------------------------------------------
set t "# Kit DRC (run_drc.py --no_density, main and extra rules)\n\n"
append t "Each cell between two `shd_tap` cells; tap and fill cells also alone;\n"
append t "the abutment array holds every cell beside every other, rows flipped as a placer does.\n\n"
append t "| cell | context | errors | verdict |\n|---|---|---|---|\n"
foreach c $cells {
    set d [res::drc [shd::builddir cells $c drc.txt]]
    if {$d eq ""} { append t "| $c | - | - | not run |\n"; continue }
    foreach r $d {
        lassign $r ctx tot rules
        append t "| $c | $ctx | $tot | [expr {$tot eq "0" ? "clean" : "FAIL $rules"}] |\n"
    }
}
foreach r [res::drc [shd::builddir array drc.txt]] {
    lassign $r ctx tot rules
    append t "| (all) | $ctx | $tot | [expr {$tot eq "0" ? "clean" : "FAIL $rules"}] |\n"
}
shd::spit [file join $rep drc.md] $t

# --- LVS -------------------------------------------------------------------
set t "# LVS against the hand-written schematics\n\n"
append t "Each cell in its row context (taps tie its wells); KLayout: the kit's sg13g2.lvs in deep mode,\n"
append t "verdict read from its status and error count; netgen: Magic extraction with the kit's setup,\n"
append t "verdict read from its final result.\n\n"
append t "| cell | KLayout | netgen |\n|---|---|---|\n"
foreach c $cells {
    set l [res::lvs [shd::builddir cells $c lvs.txt]]
    set k [expr {[dict exists $l klayout] ? [dict get $l klayout] : "not run"}]
    set n [expr {[dict exists $l netgen] ? [dict get $l netgen] : "not run"}]
    append t "| $c | $k | $n |\n"
}
shd::spit [file join $rep lvs.md] $t

# --- energy ----------------------------------------------------------------
proc f {x {d 3}} { format %.${d}f $x }
set t "# Energy per cycle, extracted netlists\n\n"
append t "Bench (scripts/sim/bench.tcl): every input transition (de Bruijn sequence), each input pair driven\n"
append t "by a real driver of the same style and two shd_inv_x1; energy from the supply of the cell under\n"
append t "test only, integrated over each [f $sim::T 1] ns cycle. Loads: *case* = asserted rail Y 4 fF to VDD +\n"
append t "1.5 fF to VSS, negated rail Y_N 0.5 fF + 1 fF (the flip-flop paper's case study); *swap* = the two\n"
append t "rails' loads exchanged; *double* = all doubled. typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C.\n"
append t "NED = (Emax-Emin)/Emax, NSD = sigma/mean, dE = Emax-Emin. These are comparisons, not pass marks.\n"
append t "Delay: data-to-output (last input rail rising to the falling output rail, 50%).\n\n"
append t "| cell | corner | loads | mean fJ | Emin fJ | Emax fJ | dE fJ | NED % | NSD % | delay ps |\n"
append t "|---|---|---|---|---|---|---|---|---|---|\n"
foreach c $cells {
    if {[sim::family $c] ni {tdpl sabl}} continue
    foreach corner {typ slow} {
        foreach l {case swap double} {
            set r [res::sim $c $corner $l]
            if {$r eq ""} continue
            append t "| $c | $corner | $l | [f [dict get $r emean]] | [f [dict get $r emin]] | [f [dict get $r emax]] |"
            append t " [f [dict get $r de]] | [f [expr {100*[dict get $r ned]}] 2] | [f [expr {100*[dict get $r nsd]}] 2] | [f [dict get $r delay] 0] |\n"
        }
    }
}
append t "\n## Energy per transition (fJ), case loads\n\n"
foreach c $cells {
    if {[sim::family $c] ni {tdpl sabl}} continue
    foreach corner {typ slow} {
        set r [res::sim $c $corner case]
        if {$r eq ""} continue
        set parts {}
        foreach {tr e} [dict get $r transitions] { lappend parts "$tr: [f $e]" }
        append t "- $c $corner: [join $parts {, }]\n"
    }
}
shd::spit [file join $rep energy.md] $t
puts "reports written: drc.md lvs.md energy.md"
