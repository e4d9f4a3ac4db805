#!/usr/bin/env tclsh
# arc_check.tcl -- one arc per cell re-simulated in ngspice at a table point
# that is NOT an index point of the table, compared with the Liberty table
# (bilinear interpolation, as an STA tool reads it); pass within 10 %.
# Usage: tclsh arc_check.tcl CORNER LIB OUT CELL...
#   The arc: static cells A->Y fall; dual-rail cells and the flip-flop the
#   evaluate edge (EVAL/CLK rising_edge) -> the first output rail it makes
#   fall; the phase generator its clock -> the first output's rise.
#   The point: input slew midway (geometric) between kit index 4 and 5 and
#   load midway between index 3 and 4: both off the grid the table was fitted on.
# Writes OUT: one line per cell "cell arc sim_ns table_ns err_pct PASS|FAIL";
# cells of other kinds are listed as "skip" with the reason.
source [file join [file dirname [info script]] .. scripts lib common.tcl]
source [file join [file dirname [info script]] .. scripts sim simlib.tcl]
source [file join [file dirname [info script]] .. scripts char charlib.tcl]
lassign $argv corner lib out
set cells [lrange $argv 3 end]
if {$out eq ""} { shd::die "usage: arc_check.tcl CORNER LIB OUT CELL..." }
set L [shd::slurp $lib]
if {![regexp {lu_table_template \(delay_7x7\) \{[^\}]*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);} $L -> i1 i2]} {
    shd::die "$lib: no delay_7x7 template"
}
set xs [lmap x [split $i1 ,] {string trim $x}]
set ys [lmap x [split $i2 ,] {string trim $x}]

# the values of one timing table of a cell (list of rows)
proc table {L cell pin related type kind} {
    if {![regexp "(?w)^  cell \\($cell\\) \\x7b\$(.*?)^  \\x7d\$" $L -> cb]} { return "" }
    if {![regexp "(?w)^    pin \\($pin\\) \\x7b\$(.*?)^    \\x7d\$" $cb -> pb]} { return "" }
    foreach {all tb} [regexp -all -inline {(?w)^      timing \(\) \{$(.*?)^      \}$} $pb] {
        if {[regexp "related_pin : \"$related\";" $tb] && [regexp "timing_type : $type;" $tb] &&
            [regexp "$kind \\(delay_7x7\\) \\x7b\\s*values \\(\\s*\\\\\\s*(.*?)\\);" $tb -> vals]} {
            set rows {}
            foreach r [regexp -all -inline {"[^"]*"} $vals] {
                lappend rows [lmap v [split [string trim $r \"] ,] {string trim $v}]
            }
            return $rows
        }
    }
    return ""
}
proc seg {l v} {
    for {set i 0} {$i < [llength $l]-2} {incr i} { if {$v <= [lindex $l $i+1]} break }
    return $i
}
proc interp {xs ys rows x y} {
    set i [seg $xs $x]; set j [seg $ys $y]
    set x0 [lindex $xs $i]; set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $j]; set y1 [lindex $ys $j+1]
    set tx [expr {($x-$x0)/double($x1-$x0)}]; set ty [expr {($y-$y0)/double($y1-$y0)}]
    set v00 [lindex $rows $i $j]; set v01 [lindex $rows $i $j+1]
    set v10 [lindex $rows $i+1 $j]; set v11 [lindex $rows $i+1 $j+1]
    expr {(1-$tx)*(1-$ty)*$v00 + (1-$tx)*$ty*$v01 + $tx*(1-$ty)*$v10 + $tx*$ty*$v11}
}

set s [format %.4f [expr {sqrt([lindex $xs 3]*[lindex $xs 4])}]]
set c [format %.4f [expr {([lindex $ys 3]+[lindex $ys 4])/2.0}]]
if {$s in $xs || $c in $ys} { shd::die "check point $s ns / $c pF is an index point" }
set res ""
foreach cell [lsort $cells] {
    set kind [char::kind $cell]
    set dir [shd::builddir tests arc $corner [file rootname [file tail $lib]] $cell]
    file delete -force $dir
    set char::wx 0.0; set char::kc 10.0
    set decks {static char::static_deck dual char::dual_deck seq char::seq_deck phgen char::pg_deck}
    if {[dict exists $decks $kind]} { lassign [char::point [dict get $decks $kind] $cell $corner $s $c $dir] arcs }
    switch -- $kind {
        static {
            set sim [lindex [dict get $arcs 0 Y,A,fall] 0]
            set arc "A->Y fall"; set tab [table $L $cell Y A combinational cell_fall]
        }
        dual - seq {
            set ev [expr {[sim::family $cell] eq "tdpl" ? "EVAL" : "CLK"}]
            set key [lindex [lsort [dict keys [dict get $arcs 0] *,$ev,rising_edge]] 0]
            lassign [split $key ,] o
            set sim [lindex [dict get $arcs 0 $key] 0]
            set arc "$ev->$o fall"; set tab [table $L $cell $o $ev rising_edge cell_fall]
        }
        phgen {
            # its clock: the one input of the schematic
            set ck [lindex [lmap {p d} [char::pininfo $cell] {expr {$d eq "I" ? $p : [continue]}}] 0]
            set key [lindex [lsort [lmap k [dict keys [dict get $arcs 0] *,rise] {expr {[string match $ck,* $k] ? [continue] : $k}}]] 0]
            lassign [split $key ,] o ck
            set sim [lindex [dict get $arcs 0 $key] 0]
            set arc "$ck->$o rise"; set tab [table $L $cell $o $ck rising_edge cell_rise]
        }
        default { append res "$cell skip kind=$kind\n"; continue }
    }
    if {$tab eq ""} { append res "$cell [join $arc _] - - - FAIL (no such table in $lib)\n"; continue }
    set simns [expr {$sim*1e9}]
    set t [interp $xs $ys $tab $s $c]
    set err [expr {100.0*abs($t-$simns)/$simns}]
    append res [format "%s %s %.4f %.4f %.2f %s\n" $cell [join $arc _] $simns $t $err [expr {$err <= 10.0 ? "PASS" : "FAIL"}]]
}
shd::spit $out "point slew $s ns load $c pF corner $corner lib [file tail $lib]\n$res"
puts -nonewline $res
