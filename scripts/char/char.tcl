#!/usr/bin/env tclsh
# char.tcl -- characterise one cell at one corner (see charlib.tcl).
# Usage: tclsh char.tcl CELL CORNER
# Writes build/char/<corner>/<cell>.res: a Tcl dict {cell kind area index
# arcs extra setup seconds} read by libgen.tcl.
source [file join [file dirname [info script]] .. lib common.tcl]
source [file join [file dirname [info script]] .. sim simlib.tcl]
source [file join [file dirname [info script]] charlib.tcl]
lassign $argv cell corner
if {$cell eq "" || $corner eq ""} { shd::die "usage: char.tcl CELL CORNER" }
set t0 [clock milliseconds]
set kind [char::kind $cell]
set dir [shd::builddir char $corner $cell]
file delete -force $dir
file mkdir $dir
set res [dict create cell $cell kind $kind area [char::area $cell] pins [shd::cdlpins $cell] \
    dirs [char::pininfo $cell]]
lassign [char::index $corner] slews loads
dict set res index [list $slews $loads]
# one deck per output load (7 input slews each): the windows and the largest
# time step of a deck follow its load (a 1 fF output switches in tens of ps,
# 0.3 pF in nanoseconds), which keeps every deck short and accurate
proc tables {proc cell corner slews loads dir} {
    set arcs {}; set extra {}
    set k 0
    set ns [llength $slews]
    set nl [llength $loads]
    foreach c $loads {
        char::windows $corner $c
        set pts [lmap s $slews {list $s $c}]
        lassign [$proc $cell $corner $pts [file join $dir nldm_$k]] a e
        # deck point j is slew j at load k: table point j*nl+k
        foreach {j v} $a { dict set arcs [expr {$j*$nl+$k}] $v }
        if {$k == 0} { set extra $e }
        incr k
    }
    return [list $arcs $extra]
}
switch -- $kind {
    physical { }
    static {
        lassign [tables char::static_deck $cell $corner $slews $loads $dir] arcs extra
        dict set res arcs $arcs
        dict set res extra $extra
    }
    dual {
        lassign [tables char::dual_deck $cell $corner $slews $loads $dir] arcs extra
        dict set extra leak [char::leak_deck $cell $corner [lindex [dict get $extra scen] 0 1] [file join $dir leak]]
        dict set res arcs $arcs
        dict set res extra $extra
        dict set res setup [char::setup_deck $cell $corner [file join $dir setup]]
    }
    default {
        shd::die "$cell: kind '$kind' has no characterisation bench yet (see scripts/char/charlib.tcl)"
    }
}
dict set res seconds [expr {([clock milliseconds]-$t0)/1000.0}]
shd::spit [shd::builddir char $corner $cell.res] "$res\n"
puts "char $cell $corner: $kind, [format %.1f [dict get $res seconds]] s"
