#!/usr/bin/env tclsh
# pin_access.tcl -- per-cell pin-access check: every signal pin of every
# logic cell must be reachable by OpenROAD's router from our library LEF,
# all pins at once, in every orientation (scripts/openroad/pin_access.tcl).
# Usage: tclsh pin_access.tcl OUT LEF CELL...   (tap and fill cells skipped)
# Writes OUT: one line per logic cell, "cell ok" or "cell FAIL <why>", where
# <why> names each pin without an access point (DRT-0073), an instance with
# no combination of access points, an unrouted pin or the routing DRC count.
# Exit 0 once OUT is written (the verdict reads it); 1 on a usage error.
source [file join [file dirname [info script]] .. scripts lib common.tcl]
lassign $argv out lef
set cells [lrange $argv 2 end]
if {$lef eq "" || $cells eq ""} { shd::die "usage: pin_access.tcl OUT LEF CELL..." }
if {![file exists $lef]} { shd::die "$lef: no library LEF (make build/views/shadrail.lef)" }
shd::kit
shd::need openroad
set L [shd::slurp $lef]
set orient {u0 R0 u1 MY u2 MX u3 R180}

# Verilog of four instances, each signal pin on its own port named <inst>_<pin>
proc netlist {c L} {
    if {![regexp "(?w)^MACRO $c\$(.*?)^END $c\$" $L -> mb]} { shd::die "no MACRO $c in the LEF" }
    set dirs {}
    foreach {- p pb} [regexp -all -inline {(?w)^  PIN (\S+)\n(.*?)^  END \1$} $mb] {
        if {[regexp {USE (POWER|GROUND) ;} $pb]} continue
        regexp {DIRECTION (\S+) ;} $pb -> d
        dict set dirs $p [string map {INPUT input OUTPUT output INOUT inout} $d]
    }
    if {[dict size $dirs] == 0} { return "" }
    set ports {}; set decl ""; set body ""
    foreach i {u0 u1 u2 u3} {
        set conn {}
        dict for {p d} $dirs {
            lappend ports ${i}_$p
            append decl "  $d ${i}_$p;\n"
            lappend conn ".$p\(${i}_$p\)"
        }
        append body "  $c $i ([join $conn {, }]);\n"
    }
    return "module pa_top ([join $ports {, }]);\n$decl$body\endmodule\n"
}

set res ""
foreach c [lsort $cells] {
    if {[regexp {^shd_(tap|fill)} $c]} continue
    set dir [shd::builddir tests pinaccess $c]
    file delete -force $dir
    file mkdir $dir
    set v [netlist $c $L]
    if {$v eq ""} { append res "$c FAIL no signal pin in the LEF\n"; continue }
    shd::spit [file join $dir pa_top.v] $v
    global env
    set env(PA_LEF) [file normalize $lef]
    set env(PA_V) [file join $dir pa_top.v]
    set env(PA_CELL) $c
    set env(PA_DIR) $dir
    set log [file join $dir openroad.log]
    shd::run_any $log openroad -threads 2 -exit -no_init [file join $shd::root scripts openroad pin_access.tcl]
    set t [shd::slurp $log]
    set why {}
    foreach {- i p} [regexp -all -inline {No access point for (u\d)/(\S+) \(} $t] {
        lappend why "pin $p ([dict get $orient $i]): no access point"
    }
    foreach {- i} [regexp -all -inline {No valid pattern for unique instance (u\d)} $t] {
        lappend why "[dict get $orient $i]: no combination of pin access points"
    }
    set rf [file join $dir result.txt]
    if {$why eq "" && [file exists $rf]} {
        set r [shd::slurp $rf]
        foreach {- n} [regexp -all -inline -line {^unrouted (\S+)$} $r] {
            regexp {^(u\d)_(.*)$} $n -> i p
            lappend why "pin $p ([dict get $orient $i]): not routed"
        }
        if {[regexp -line {^route_drc (\d+)$} $r -> d] && $d > 0} { lappend why "$d routing DRC violation(s), see [file join $dir drt.rpt]" }
        if {![regexp -line {^done$} $r]} { lappend why "incomplete result" }
    } elseif {$why eq ""} {
        set e "OpenROAD stopped"
        foreach line [split $t \n] { if {[regexp {^\[ERROR} $line]} { set e $line; break } }
        lappend why "$e (see $log)"
    }
    if {$why eq ""} { append res "$c ok\n" } else { append res "$c FAIL [join [lsort -unique $why] {; }]\n" }
    shd::progress "pin access $c: [lindex [split [string trim $res \n] \n] end]"
}
shd::spit $out $res
