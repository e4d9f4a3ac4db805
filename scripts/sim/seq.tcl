#!/usr/bin/env tclsh
# seq.tcl -- sequential bench: the phase generator drives the TDPL flip-flop
# (extracted netlists of both, no ideal phase sources), beside the kit's
# sg13g2_dfrbp_1 clocked from the same base clock.
#
# Usage:
#   tclsh seq.tcl run CORNER [DFF] [full|quick]
#       CORNER typ (mos_tt 1.20 V 25 C) | slow (mos_ss 1.08 V 125 C)
#       DFF    flip-flop cell (default shd_tdpl_dff_x1; the planted-fault
#              copies under build/faults use the same bench)
#       full   align + main + setup/hold sweep (default); quick: align + main
#       Writes build/seq/<DFF>/<corner>.res (a Tcl dict).  For the library's
#       own cells it also writes build/sim/<cell>/<corner>_case.res for
#       shd_tdpl_dff_x1 and shd_tdpl_phgen_x1, the files verdict.tcl reads.
#   tclsh seq.tcl report
#       reports/sequential.md from build/seq/ and build/faults/summary.res.
#
# The bench (one CK period 3 ns, one TDPL cycle = 3 CK periods = 9 ns):
#   CK (ideal square wave) -> shd_tdpl_phgen_x1 -> PRE_N, EVAL, DIS, each line
#   also loaded with the gate capacitance of about 32 TDPL gates (CPHASE);
#   D: ideal rails -> shd_tdpl_inv_x1 (the driver, on the generator's phases)
#   -> two shd_inv_x1 -> D, D_N of the flip-flop;
#   Q/Q_N: the case-study loads (asserted 4 fF to VDD + 1.5 fF to VSS,
#   negated 0.5 fF + 1 fF); the flip-flop has its own supply.
#   sg13g2_dfrbp_1 (the kit's spice netlist): CLK = EVAL (the generator's
#   output, one rising edge per TDPL cycle), D through one shd_inv_x1,
#   RESET_B high, the same loads on Q/Q_N, its own supply.
# Passes:
#   align  a short run that finds which CK edge starts pre-charge (the
#          generator settles into one of its three phases at power-up);
#   main   warm-up, every data change (0->0, 0->1, 1->1, 1->0), a tail;
#          Q/Q_N compared with the Verilog models of generator and
#          flip-flop (Icarus) at the end of each phase; both output rails
#          below 10 % of VDD after discharge; phase widths and gaps;
#          clock-to-Q; energy per cycle of each supply;
#   sweep  D arrival moved: late (setup, toward the capture at DIS) and
#          early (before EVAL: the output inverter must not show the new
#          value in the same cycle; the margin between the output rail's
#          fall and the latch's change is measured on internal nodes).
source [file join [file dirname [info script]] .. lib common.tcl]
source [file join [file dirname [info script]] simlib.tcl]

namespace eval seq {
    variable PG shd_tdpl_phgen_x1
    variable TCK 3.0          ;# base clock period (ns)
    variable T 9.0            ;# TDPL cycle (ns)
    variable CK0 1.0          ;# first CK rising edge (ns)
    # phase-line loads: ~32 TDPL gates (2 PMOS / 2 NMOS / 2+2 gates of
    # 0.4 um at ~1.4 fF/um) plus ~1 fF of wire each
    variable CPHASE {pre_n 80 eval 80 dis 130}
    # main sequence: warm-up, the de Bruijn pairs 0>0 0>1 1>1 1>0, a tail
    variable SEQ {0 0 0 1 1 0 0}
    variable TRANS {2 3 4 5}   ;# cycles whose energy is one transition each
}

proc seq::f {x {d 3}} { format %.${d}f $x }

# --- waves ----------------------------------------------------------------
# Read a wrdata file (single scale): dict name -> list of {t v}; names given.
proc seq::wave {file names} {
    set d {}
    foreach n $names { dict set d $n {} }
    foreach line [split [shd::slurp $file] \n] {
        if {[llength $line] < 2} continue
        set t [expr {[lindex $line 0]*1e9}]
        set i 1
        foreach n $names { dict lappend d $n [list $t [lindex $line $i]]; incr i }
    }
    return $d
}
# Crossings of level lv: list of {t dir} (dir r or f), linear interpolation.
proc seq::cross {pts lv} {
    set out {}
    set prev {}
    foreach p $pts {
        lassign $p t v
        if {$prev ne ""} {
            lassign $prev tp vp
            if {($vp-$lv)*($v-$lv) < 0 || ($v == $lv && $vp != $lv)} {
                set tc [expr {$v == $vp ? $t : $tp + ($t-$tp)*($lv-$vp)/($v-$vp)}]
                lappend out [list $tc [expr {$v > $vp ? "r" : "f"}]]
            }
        }
        set prev $p
    }
    return $out
}
proc seq::edges {pts lv dir} {
    set out {}
    foreach c [cross $pts $lv] { if {[lindex $c 1] eq $dir} { lappend out [lindex $c 0] } }
    return $out
}
# Value at time t (linear).
proc seq::at {pts t} {
    set prev {}
    foreach p $pts {
        lassign $p tt v
        if {$tt >= $t} {
            if {$prev eq ""} { return $v }
            lassign $prev tp vp
            if {$tt == $tp} { return $v }
            return [expr {$vp + ($v-$vp)*($t-$tp)/($tt-$tp)}]
        }
        set prev $p
    }
    return [lindex $prev 1]
}
# First time in the list after t (or "").
proc seq::after {lst t {before ""}} {
    foreach x $lst { if {$x > $t && ($before eq "" || $x < $before)} { return $x } }
    return ""
}

# --- netlist helpers ------------------------------------------------------
# Internal latch nodes of the extracted flip-flop, found from its output
# inverter: the NMOS gated by Q with a terminal on Q_N reaches OXR, whose
# other NMOS is gated by QL (and symmetrically for QLN).
proc seq::latchnodes {pex} {
    set devs {}
    foreach line [split [shd::slurp $pex] \n] {
        if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_nmos} $line -> d g s]} { lappend devs [list $d $g $s] }
    }
    set out {}
    foreach {q qn} {Q Q_N Q_N Q} {
        set mid ""
        foreach dv $devs {
            lassign $dv d g s
            if {$g eq $q && ($d eq $qn || $s eq $qn)} { set mid [expr {$d eq $qn ? $s : $d}] }
        }
        set lat ""
        foreach dv $devs {
            lassign $dv d g s
            if {($d eq $mid || $s eq $mid) && $g ne $q} { set lat $g }
        }
        if {$mid eq "" || $lat eq ""} { shd::die "$pex: cannot find the latch node behind $qn (not the shd_tdpl_dff_x1 output inverter?)" }
        lappend out $lat
    }
    return $out   ;# {QL QLN}
}

# Deck: mode align|main|sweep; cyc: list of per-cycle data specs (main and
# sweep); returns the deck text.  t0: start of cycle 0 (a CK edge that
# starts pre-charge); off: dict of phase edge offsets within a cycle.
proc seq::deck {mode corner dff cyc t0 off stop dir} {
    variable PG; variable TCK; variable CK0; variable CPHASE; variable T
    set cd [sim::corner $corner]
    set vdd [dict get $cd vdd]
    set L {}
    lappend L "* seq.tcl $mode $corner $dff -- generated"
    lappend L ".lib cornerMOSlv.lib [dict get $cd lib]"
    set incs [list [sim::pex $PG] [sim::pex $dff] [sim::pex shd_inv_x1]]
    if {$mode eq "main"} { lappend incs [sim::pex shd_tdpl_inv_x1] }
    foreach f [lsort -unique $incs] { lappend L ".include $f" }
    if {$mode eq "main"} {
        lappend L ".include [file join [shd::kit] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    }
    lappend L ".temp [dict get $cd temp]"
    lappend L "VDD vdd 0 $vdd" "VPG vpg 0 $vdd" "VDUT vddd 0 $vdd" "VFF vff 0 $vdd"
    set hi [expr {$TCK/2 - 0.05}]
    lappend L "VCK ck 0 PULSE(0 $vdd ${CK0}n 0.05n 0.05n ${hi}n ${TCK}n)"
    lappend L [sim::inst PG [sim::pex $PG] {CK ck PRE_N pre_n EVAL eval DIS dis VDD vpg VSS 0}]
    dict for {n c} $CPHASE { lappend L "CP$n $n 0 ${c}f" }
    # data: pts for the two driver rails, built per cycle
    set e [expr {0.05}]
    switch -- $mode {
        align {
            lappend L "VID ri 0 $vdd" "VIDN rin 0 $vdd"
        }
        main {
            # ideal rails into the TDPL driver: the value's rail rises 0.1 ns
            # after EVAL rises and falls 0.1 ns after DIS rises
            foreach rail {1 0} node {i_d i_dn} {
                set pts {0 0}
                set k 0
                foreach v $cyc {
                    set c0 [expr {$t0 + $k*$T}]
                    if {$v == $rail} {
                        set tr [expr {$c0 + [dict get $off eval_r] + 0.1}]
                        set tf [expr {$c0 + [dict get $off dis_r] + 0.1}]
                        lappend pts $tr 0 [expr {$tr+$e}] $vdd $tf $vdd [expr {$tf+$e}] 0
                    }
                    incr k
                }
                lappend L "V$node $node 0 [sim::pwl $pts]"
            }
            lappend L [sim::inst DRV [sim::pex shd_tdpl_inv_x1] {A i_d A_N i_dn PRE_N pre_n EVAL eval DIS dis Y dd Y_N ddn VDD vdd VSS 0}]
            lappend L [sim::inst I1 [sim::pex shd_inv_x1] {A dd Y d VDD vdd VSS 0}]
            lappend L [sim::inst I2 [sim::pex shd_inv_x1] {A ddn Y dn VDD vdd VSS 0}]
            # sg13g2_dfrbp_1: D(k) applied 1 ns into cycle k-1's evaluate, so
            # the EVAL edge of cycle k stores D(k) (the TDPL flip-flop shows
            # D(k) in cycle k+1: the same data, one cycle earlier)
            set v0 [expr {[lindex $cyc 0] ? 0 : $vdd}]
            set pts [list 0 $v0]
            for {set k 0} {$k < [llength $cyc]-1} {incr k} {
                set tc [expr {$t0 + $k*$T + [dict get $off eval_r] + 1.0}]
                set lv [lindex $pts end]
                set v [expr {[lindex $cyc [expr {$k+1}]] ? 0 : $vdd}]
                lappend pts $tc $lv [expr {$tc+$e}] $v
            }
            lappend L "VFFD ffdi 0 [sim::pwl $pts]"
            lappend L [sim::inst I3 [sim::pex shd_inv_x1] {A ffdi Y ffd VDD vdd VSS 0}]
            lappend L "XFF ffq ffqn eval ffd vff vff 0 sg13g2_dfrbp_1"
            lappend L [string map {CL CF} [sim::loads case ffq ffqn]]
        }
        sweep {
            # ideal "driver rails" (pre-charged high) into the inverter pair:
            # the value's rail falls at the cycle's arrival time, both fall
            # 0.15 ns after DIS rises (the driver's discharge), both rise
            # again 0.15 ns after the next PRE_N fall
            foreach rail {1 0} node {ri rin} {
                set pts [list 0 $vdd]
                set k 0
                foreach c $cyc {
                    lassign $c v arr
                    set c0 [expr {$t0 + $k*$T}]
                    set tdis [expr {$c0 + [dict get $off dis_r] + 0.15}]
                    set tf [expr {$v == $rail ? min($arr, $tdis) : $tdis}]
                    set tr [expr {$c0 + $T + [dict get $off pre_f] + 0.15}]
                    lappend pts $tf $vdd [expr {$tf+$e}] 0 $tr 0 [expr {$tr+$e}] $vdd
                    incr k
                }
                lappend L "V$node $node 0 [sim::pwl $pts]"
            }
            lappend L [sim::inst I1 [sim::pex shd_inv_x1] {A ri Y d VDD vdd VSS 0}]
            lappend L [sim::inst I2 [sim::pex shd_inv_x1] {A rin Y dn VDD vdd VSS 0}]
        }
    }
    if {$mode eq "align"} {
        lappend L [sim::inst I1 [sim::pex shd_inv_x1] {A ri Y d VDD vdd VSS 0}]
        lappend L [sim::inst I2 [sim::pex shd_inv_x1] {A rin Y dn VDD vdd VSS 0}]
    }
    lappend L [sim::inst DUT [sim::pex $dff] {D d D_N dn PRE_N pre_n EVAL eval DIS dis Q q Q_N qn VDD vddd VSS 0}]
    lappend L [sim::loads case q qn]
    # uic: every node starts at 0 V instead of a DC solution.  The
    # generator's two flip-flops are bistable at DC, and which state the
    # solver picked depended on whatever else was in the deck (the align,
    # main and sweep decks differ), so the generator started on different CK
    # edges in different decks.  Powering up from 0 V, its state follows
    # from its own devices alone; the warm-up cycles absorb the start.
    lappend L ".tran 10p ${stop}n uic"
    lappend L ".control" "run"
    set wr {v(ck) v(pre_n) v(eval) v(dis) v(d) v(dn) v(q) v(qn)}
    if {$mode ne "align"} {
        lassign [latchnodes [sim::pex $dff]] ql qln
        lappend wr "v(xdut.$ql)" "v(xdut.$qln)"
    }
    if {$mode eq "main"} {
        lappend wr v(ffq) v(ffqn)
        lappend L "let pdut = -v(vddd)*i(vdut)" "let ppg = -v(vpg)*i(vpg)" "let pff = -v(vff)*i(vff)"
        for {set k 0} {$k < [llength $cyc]} {incr k} {
            set a [expr {$t0 + $k*$T}]; set b [expr {$a + $T}]
            foreach p {dut pg ff} { lappend L "meas tran e${p}$k integ p$p from=${a}n to=${b}n" }
        }
    }
    lappend L "set wr_singlescale" "linearize" "wrdata [file join $dir wave.txt] $wr"
    lappend L "quit" ".endc" ".end"
    return [join $L \n]
}

proc seq::ngspice {dir deck} {
    set sp [file join $dir bench.sp]
    shd::spit $sp "$deck\n"
    sim::spiceinit $dir
    global env
    set env(PDK) ihp-sg13g2
    # one thread per simulation: make -j runs several at once, and ngspice's
    # OpenMP threads spinning on shared cores slowed a 2-core run ten-fold
    if {![info exists env(OMP_NUM_THREADS)]} { set env(OMP_NUM_THREADS) 1 }
    set here [pwd]; cd $dir
    catch {exec ngspice -b bench.sp >& ngspice.log}
    cd $here
    set log [shd::slurp [file join $dir ngspice.log]]
    if {![file exists [file join $dir wave.txt]]} { shd::die "$sp: ngspice wrote no waves, see [file join $dir ngspice.log]" }
    set meas {}
    foreach line [split $log \n] {
        if {[regexp {^(e\S+)\s+=\s+(\S+)} $line -> k v]} { dict set meas $k $v }
    }
    return $meas
}

# --- the Verilog models -----------------------------------------------------
# Generator and flip-flop models, the generator's state preset so that its
# pre-charge starts on the same CK edge as the circuit's.  The data rails
# follow the circuit's driver: the value's rail rises 0.2 ns after EVAL,
# both rise 0.3 ns after DIS (the driver discharged), both fall 0.3 ns after
# PRE_N falls.  The flip-flop sees the phases 0.05 ns late, so sampling on
# the undelayed edges reads its outputs just before each edge.
# Returns dict cycle -> phase (pre eval dis) -> {PRE_N EVAL DIS Q Q_N}.
proc seq::verilog {dff dir cyc j0 t0} {
    variable PG; variable TCK; variable CK0
    set vpg [file join [shd::celldir $PG] $PG.v]
    set vff [file join [shd::celldir $dff] $dff.v]
    foreach v [list $vpg $vff] { if {![file exists $v]} { shd::die "$v: no Verilog model" } }
    # state before the first edge: after j0+1 edges the state is 00
    set seqs {{0 0} {0 1} {1 1}}
    lassign [lindex $seqs [expr {(-1 - $j0) % 3}]] a b
    set n [llength $cyc]
    set tb {}
    lappend tb "`timescale 1ns/1ps" "module tb;"
    lappend tb "  reg CK, D, D_N; wire PRE_N, EVAL, DIS, Q, Q_N; wire #0.05 P2 = PRE_N, E2 = EVAL, S2 = DIS;"
    lappend tb "  reg \[0:[expr {$n-1}]\] vals; integer cyc;"
    lappend tb "  $PG pg(.CK(CK), .PRE_N(PRE_N), .EVAL(EVAL), .DIS(DIS));"
    lappend tb "  $dff ff(.D(D), .D_N(D_N), .PRE_N(P2), .EVAL(E2), .DIS(S2), .Q(Q), .Q_N(Q_N));"
    set bits [join [lmap v $cyc {expr {$v}}] ""]
    lappend tb "  initial begin vals = ${n}'b$bits; cyc = -1; D = 0; D_N = 0; CK = 0; pg.A = 1'b$a; pg.B = 1'b$b; end"
    lappend tb "  always begin #[expr {$CK0}] forever begin CK = 1; #[expr {$TCK/2}] CK = 0; #[expr {$TCK/2}]; end end"
    # a cycle starts where pre-charge starts
    lappend tb "  always @(negedge PRE_N) begin if (\$realtime > [expr {$t0 - 0.5}]) cyc = cyc + 1; #0.3 begin D = 0; D_N = 0; end end"
    lappend tb "  always @(posedge EVAL) if (cyc >= 0 && cyc < $n) #0.2 if (vals\[cyc\]) D = 1; else D_N = 1;"
    lappend tb "  always @(posedge DIS) #0.3 begin D = 1; D_N = 1; end"
    lappend tb "  always @(posedge PRE_N) if (cyc >= 0) \$display(\"s %0d pre %b %b %b %b %b\", cyc, P2, E2, S2, Q, Q_N);"
    lappend tb "  always @(posedge DIS) if (cyc >= 0) \$display(\"s %0d eval %b %b %b %b %b\", cyc, P2, E2, S2, Q, Q_N);"
    lappend tb "  always @(negedge DIS) if (cyc >= 0) \$display(\"s %0d dis %b %b %b %b %b\", cyc, P2, E2, S2, Q, Q_N);"
    lappend tb "  initial begin #[expr {$CK0 + 3*$TCK*($n + 2) + 2}] \$finish; end"
    lappend tb "endmodule"
    set tbf [file join $dir tb.v]
    shd::spit $tbf "[join $tb \n]\n"
    set vvp [file join $dir tb.vvp]
    shd::run [file join $dir iverilog.log] iverilog -o $vvp $tbf $vpg $vff
    set res {}
    foreach line [split [exec vvp -n $vvp] \n] {
        if {[regexp {^s (\d+) (\w+) (\S) (\S) (\S) (\S) (\S)} $line -> c ph p e d q qn]} {
            dict set res $c $ph [list $p $e $d $q $qn]
        }
    }
    return $res
}

# --- one corner -------------------------------------------------------------
proc seq::run {corner dff mode} {
    variable T; variable TCK; variable CK0; variable SEQ; variable TRANS; variable PG
    set cd [sim::corner $corner]
    set vdd [dict get $cd vdd]
    set half [expr {$vdd/2.0}]
    set base [shd::builddir seq $dff $corner]
    file delete -force $base
    set fail {}

    # align: which CK edge starts pre-charge, and the phase edges in a cycle
    set dir [file join $base align]; file mkdir $dir
    ngspice $dir [deck align $corner $dff {} 0 {} 20 $dir]
    set w [wave [file join $dir wave.txt] {ck pre_n eval dis d dn q qn}]
    set ckr [edges [dict get $w ck] $half r]
    set pf [edges [dict get $w pre_n] $half f]
    set t0 ""
    foreach c $ckr {
        if {$c < 3.9} continue
        set p [after $pf $c [expr {$c+$TCK}]]
        if {$p ne ""} { set t0 $c; break }
    }
    if {$t0 eq ""} { shd::die "$dir: no pre-charge after a CK edge in the first 20 ns (phase generator not running?)" }
    set j0 [expr {round(($t0 - $CK0)/$TCK)}]
    set off {}
    foreach {n sig dirn} {pre_f pre_n f pre_r pre_n r eval_r eval r eval_f eval f dis_r dis r dis_f dis f} {
        set t [after [edges [dict get $w $sig] $half $dirn] [expr {$t0 + ($n eq "pre_f" ? 0 : 0.01)}]]
        if {$t eq ""} { shd::die "$dir: no $n edge after the pre-charge edge at $t0 ns" }
        dict set off $n [expr {$t - $t0}]
    }
    # the discharge edges follow the next CK edges: keep them in this cycle
    foreach n {eval_f dis_f} { if {[dict get $off $n] < [dict get $off dis_r]} { dict set off $n [expr {[dict get $off $n] + $T}] } }

    # main
    set dir [file join $base main]; file mkdir $dir
    set ncyc [llength $SEQ]
    set stop [expr {$t0 + $ncyc*$T + $TCK + 0.5}]
    set meas [ngspice $dir [deck main $corner $dff $SEQ $t0 $off $stop $dir]]
    set names {ck pre_n eval dis d dn q qn ql qln ffq ffqn}
    set w [wave [file join $dir wave.txt] $names]
    set E {}
    foreach n {ck pre_n eval dis q qn ql qln ffq ffqn d dn} {
        foreach dd {r f} { dict set E $n $dd [edges [dict get $w $n] $half $dd] }
    }
    set model [verilog $dff $dir $SEQ $j0 $t0]
    # per cycle: phase edges and samples
    set compared 0
    set cycles {}
    for {set k 0} {$k < $ncyc} {incr k} {
        set c0 [expr {$t0 + $k*$T}]
        set pf [after [dict get $E pre_n f] [expr {$c0 - 0.01}] [expr {$c0 + $TCK}]]
        set pr [after [dict get $E pre_n r] $c0 [expr {$c0 + 2*$TCK}]]
        set er [after [dict get $E eval r] $c0 [expr {$c0 + 2*$TCK}]]
        set dr [after [dict get $E dis r] $c0 [expr {$c0 + 3*$TCK}]]
        set df [after [dict get $E dis f] $dr [expr {$c0 + $T + $TCK}]]
        set ef [after [dict get $E eval f] $dr [expr {$c0 + $T + $TCK}]]
        set pfn [after [dict get $E pre_n f] $dr [expr {$c0 + $T + $TCK}]]
        set missing 0
        foreach {nm v} [list PRE_N-fall $pf PRE_N-rise $pr EVAL-rise $er DIS-rise $dr DIS-fall $df EVAL-fall $ef next-PRE_N-fall $pfn] {
            if {$v eq ""} { lappend fail "cycle $k: no $nm edge where the phase generator should make one"; set missing 1 }
        }
        if {$missing} break
        set ckS1 [expr {$c0 + $TCK}]
        dict set cycles $k [dict create pf $pf pr $pr er $er dr $dr df $df ef $ef pfn $pfn ck1 $ckS1]
        # samples 0.3 ns before PRE_N rises, DIS rises and DIS falls (clear of
        # the heavily loaded lines' edges)
        foreach {ph ts} [list pre [expr {$pr-0.3}] eval [expr {$dr-0.3}] dis [expr {$df-0.3}]] {
            set got {}
            foreach n {pre_n eval dis q qn} {
                set v [at [dict get $w $n] $ts]
                lappend got [expr {$v > 0.8*$vdd ? 1 : ($v < 0.2*$vdd ? 0 : "x")}]
                dict set cycles $k v_${ph}_$n $v
            }
            if {![dict exists $model $k $ph]} { lappend fail "cycle $k $ph: the Verilog model gives no sample"; continue }
            set want [dict get $model $k $ph]
            foreach n {PRE_N EVAL DIS Q Q_N} g $got m $want {
                if {$m eq "x" || $m eq "z"} continue
                incr compared
                if {$g ne $m} { lappend fail "cycle $k $ph: $n = $g (circuit), $m (model)" }
            }
            if {$ph eq "dis"} {
                foreach n {q qn} {
                    set v [dict get $cycles $k v_dis_$n]
                    if {$v > 0.1*$vdd} { lappend fail "cycle $k after discharge: [string toupper $n] = [f $v] V, above 10% of VDD" }
                }
            }
        }
    }
    if {$compared < 3*5*($ncyc-2)} { lappend fail "only $compared samples compared with the models (the flip-flop's output stayed unknown)" }
    # phases: widths and gaps (mean over the cycles after the warm-up)
    set ph {pre_low {} eval_high {} dis_high {} eval_only {} gap_pre_eval {} gap_dis_eval {} gap_eval_pre {} ck_eval {} ck_pre {} ck_dis {}}
    dict for {k c} $cycles {
        if {$k < 1} continue
        dict with c {
            dict lappend ph pre_low [expr {$pr-$pf}]
            dict lappend ph eval_high [expr {$ef-$er}]
            dict lappend ph dis_high [expr {$df-$dr}]
            dict lappend ph eval_only [expr {$dr-$er}]
            dict lappend ph gap_pre_eval [expr {$er-$pr}]
            dict lappend ph gap_dis_eval [expr {$ef-$df}]
            dict lappend ph gap_eval_pre [expr {$pfn-$ef}]
            dict lappend ph ck_eval [expr {$er-$ck1}]
            dict lappend ph ck_pre [expr {$pf-($ck1-$TCK)}]
            dict lappend ph ck_dis [expr {$dr-($ck1+$TCK)}]
        }
    }
    set phases {}
    dict for {n l} $ph {
        if {$l eq ""} continue
        dict set phases $n [list [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l]]
    }
    foreach {n what} {gap_pre_eval "PRE_N rises before EVAL" gap_dis_eval "DIS falls before EVAL" gap_eval_pre "EVAL falls before PRE_N"} {
        if {[dict exists $phases $n] && [lindex [dict get $phases $n] 0] <= 0} { lappend fail "phases: $what is violated (gap [f [lindex [dict get $phases $n] 0]] ns)" }
    }
    # clock-to-Q: EVAL rising (and the CK edge that starts evaluate) to the
    # falling output rail, cycles 2.. (the latch holds a known value)
    set ckq {}; set ckq_ck {}
    dict for {k c} $cycles {
        if {$k < 2} continue
        set er [dict get $c er]
        set tq [lindex [lsort -real [lmap x [concat [dict get $E q f] [dict get $E qn f]] {expr {$x > $er && $x < [dict get $c dr] ? $x : 1e9}}]] 0]
        if {$tq >= 1e9} { lappend fail "cycle $k: no output rail fell during evaluate"; continue }
        lappend ckq [expr {($tq-$er)*1000}]
        lappend ckq_ck [expr {($tq-[dict get $c ck1])*1000}]
    }
    # kit flip-flop: CLK (EVAL) rising to Q/Q_N crossing, cycles where Q changes
    set ffckq {}; set ffckq_ck {}
    dict for {k c} $cycles {
        if {$k < 2} continue
        set er [dict get $c er]
        set tq [lindex [lsort -real [lmap x [concat [dict get $E ffq r] [dict get $E ffq f]] {expr {$x > $er && $x < $er+3 ? $x : 1e9}}]] 0]
        if {$tq < 1e9} { lappend ffckq [expr {($tq-$er)*1000}]; lappend ffckq_ck [expr {($tq-[dict get $c ck1])*1000}] }
        # its stored value must be the data of this cycle
        set qv [at [dict get $w ffq] [dict get $c dr]]
        set want [lindex $SEQ $k]
        if {($qv > $half) != $want} { lappend fail "cycle $k: sg13g2_dfrbp_1 Q = [f $qv] V, expected $want (bench error)" }
    }
    # energy (fJ): per cycle and per transition
    set en {}
    foreach p {dut pg ff} {
        set tr {}
        foreach k $TRANS {
            if {![dict exists $meas e$p$k]} { shd::die "$dir: no energy measurement e$p$k" }
            lappend tr "[lindex $SEQ [expr {$k-1}]]>[lindex $SEQ $k]" [expr {[dict get $meas e$p$k]*1e15}]
        }
        set es [dict values $tr]
        set mean [expr {[tcl::mathop::+ {*}$es]/double([llength $es])}]
        set var 0.0; foreach x $es { set var [expr {$var + ($x-$mean)**2}] }
        set emax [tcl::mathfunc::max {*}$es]; set emin [tcl::mathfunc::min {*}$es]
        dict set en $p [dict create transitions $tr emean $mean emin $emin emax $emax de [expr {$emax-$emin}] \
            ned [expr {($emax-$emin)/$emax}] nsd [expr {sqrt($var/[llength $es])/$mean}]]
    }
    set res [dict create corner $corner dff $dff vdd $vdd t0 $t0 j0 $j0 offsets $off phases $phases \
        ckq $ckq ckq_ck $ckq_ck ffckq $ffckq ffckq_ck $ffckq_ck energy $en compared $compared]

    # sweep: D arrival moved late (setup) and early (race-through / hold)
    if {$mode eq "full"} {
        set pts {}
        # {value arrival} per cycle: warm-up 0, 1; then per test a test cycle
        # with the opposite value and a normal cycle
        set norm 0.25
        set tests {}
        foreach dl {-0.30 -0.15 -0.05 0.00 0.05 0.10} { lappend tests [list setup $dl] }
        foreach dl {pre eval} { lappend tests [list hold $dl] }
        set cyc {}
        set k 0
        set c0 $t0
        lappend cyc [list 0 [expr {$t0 + [dict get $off eval_r] + $norm}]]
        lappend cyc [list 1 [expr {$t0 + $T + [dict get $off eval_r] + $norm}]]
        set k 2; set v 1
        set tinfo {}
        foreach t $tests {
            lassign $t kind dl
            set c0 [expr {$t0 + $k*$T}]
            set nv [expr {!$v}]
            switch -- $kind {
                setup { set arr [expr {$c0 + [dict get $off dis_r] + $dl}] }
                hold  { set arr [expr {$c0 + ($dl eq "pre" ? [dict get $off pre_r] + 0.05 : [dict get $off eval_r] - 0.05)}] }
            }
            lappend cyc [list $nv $arr]
            dict set tinfo $k [list $kind $dl $nv $v]
            incr k
            lappend cyc [list $v [expr {$t0 + $k*$T + [dict get $off eval_r] + $norm}]]
            incr k
        }
        set dir [file join $base sweep]; file mkdir $dir
        set stop [expr {$t0 + ([llength $cyc]+1)*$T}]
        ngspice $dir [deck sweep $corner $dff $cyc $t0 $off $stop $dir]
        set w [wave [file join $dir wave.txt] {ck pre_n eval dis d dn q qn ql qln}]
        set E {}
        foreach n {pre_n eval dis q qn ql qln d dn} { foreach dd {r f} { dict set E $n $dd [edges [dict get $w $n] $half $dd] } }
        set setup {}; set hold {}
        dict for {k ti} $tinfo {
            lassign $ti kind dl nv ov
            set c0 [expr {$t0 + $k*$T}]
            set er [after [dict get $E eval r] $c0 [expr {$c0+2*$TCK}]]
            set dr [after [dict get $E dis r] $c0 [expr {$c0+3*$TCK}]]
            set darr [after [dict get $E [expr {$nv ? "d" : "dn"}] r] [expr {$c0 - 0.5}] [expr {$dr + 1.0}]]
            # the value shown in the next cycle (sampled before its DIS)
            set c1 [expr {$c0 + $T}]
            set dr1 [after [dict get $E dis r] $c1 [expr {$c1+3*$TCK}]]
            set qn1 [at [dict get $w q] [expr {$dr1-0.1}]]; set qnn1 [at [dict get $w qn] [expr {$dr1-0.1}]]
            set cap [expr {$qn1 > 0.8*$vdd && $qnn1 < 0.2*$vdd ? 1 : ($qnn1 > 0.8*$vdd && $qn1 < 0.2*$vdd ? 0 : "x")}]
            set ok [expr {$cap eq $nv}]
            if {$kind eq "setup"} {
                lappend setup [list $dl [expr {$darr eq "" ? "" : $dr - $darr}] $ok]
            } else {
                # same cycle: the output must still show the old value
                set q0 [at [dict get $w q] [expr {$dr-0.1}]]; set qn0 [at [dict get $w qn] [expr {$dr-0.1}]]
                set same [expr {$q0 > 0.8*$vdd && $qn0 < 0.2*$vdd ? 1 : ($qn0 > 0.8*$vdd && $q0 < 0.2*$vdd ? 0 : "x")}]
                # margin: output rail 50 % fall to the latch node's 50 % crossing
                set tq [lindex [lsort -real [lmap x [concat [dict get $E q f] [dict get $E qn f]] {expr {$x > $er && $x < $dr ? $x : 1e9}}]] 0]
                set tl [lindex [lsort -real [lmap x [concat [dict get $E ql r] [dict get $E ql f] [dict get $E qln r] [dict get $E qln f]] {expr {$x > $er-0.5 && $x < $dr ? $x : 1e9}}]] 0]
                set margin [expr {$tq < 1e9 && $tl < 1e9 ? ($tl-$tq)*1000 : ""}]
                lappend hold [list $dl [expr {$darr eq "" ? "" : $darr - $er}] $same $ok $margin]
                if {$same ne $ov} { lappend fail "hold: D arriving [expr {$dl eq "pre" ? "as PRE_N rises" : "just before EVAL"}] reached Q in the same cycle (race-through)" }
                if {!$ok} { lappend fail "hold: D arriving [expr {$dl eq "pre" ? "as PRE_N rises" : "just before EVAL"}] was not captured" }
                if {$margin eq "" || $margin <= 0} { lappend fail "hold: the latch changed before the output inverter decided (margin $margin ps)" }
            }
        }
        # the setup sweep must capture at least its earliest (normal-ish) point
        if {![lindex [lindex $setup 0] 2]} { lappend fail "setup: D arriving 0.3 ns before DIS was not captured" }
        dict set res setup $setup
        dict set res hold $hold
    }
    dict set res failures $fail
    shd::spit [file join $base.res] "$res\n"
    return $res
}

# The files verdict.tcl and the energy report read for the library's cells.
proc seq::caseres {res} {
    variable PG; variable SEQ; variable T
    set corner [dict get $res corner]
    set fail [dict get $res failures]
    foreach {cell p dl} [list shd_tdpl_dff_x1 dut ckq $PG pg ckq_ck] {
        set en [dict get $res energy $p]
        set d [dict get $res $dl]
        set delay [expr {$d eq "" ? 0 : [tcl::mathop::+ {*}$d]/double([llength $d])}]
        if {$cell eq $PG} {
            set delay [expr {[lindex [dict get $res phases ck_eval] 1]*1000}]
        }
        set r [dict create cell $cell corner $corner loads case family tdpl vdd [dict get $res vdd] period $T seq $SEQ \
            transitions [dict get $en transitions] emean [dict get $en emean] emin [dict get $en emin] emax [dict get $en emax] \
            de [dict get $en de] ned [dict get $en ned] nsd [dict get $en nsd] delay $delay \
            compared [dict get $res compared] failures $fail bench scripts/sim/seq.tcl]
        shd::spit [shd::builddir sim $cell ${corner}_case.res] "$r\n"
    }
}

# --- report -------------------------------------------------------------------
proc seq::report {} {
    variable PG; variable CPHASE; variable TCK; variable T
    set f [file join $shd::root reports sequential.md]
    set t "# Sequential cells: TDPL flip-flop and phase generator\n\n"
    append t "Generated by `tclsh scripts/sim/seq.tcl report` from the benches of scripts/sim/seq.tcl\n"
    append t "(extracted netlists; typ = mos_tt 1.20 V 25 C, slow = mos_ss 1.08 V 125 C).\n"
    append t "Base clock CK ${TCK} ns (50 %), TDPL cycle 3 CK periods = [f $T 1] ns. The generator's outputs drive the\n"
    append t "flip-flop, a TDPL inverter (the data driver) and [join [lmap {n c} $CPHASE {format "%s fF on %s" $c [string toupper $n]}] {, }]\n"
    append t "(about 32 TDPL gates each). Q/Q_N: asserted rail 4 fF to VDD + 1.5 fF to VSS, negated 0.5 fF + 1 fF.\n"
    append t "sg13g2_dfrbp_1: the kit's schematic netlist (no layout parasitics), CLK = EVAL, same loads.\n\n"
    set R {}
    foreach c {typ slow} {
        set rf [shd::builddir seq shd_tdpl_dff_x1 $c.res]
        if {[file exists $rf]} { dict set R $c [string trim [shd::slurp $rf]] }
    }
    if {$R eq ""} { shd::die "no results in [shd::builddir seq shd_tdpl_dff_x1] (run seq.tcl run typ|slow first)" }
    # areas from the cells' bounding boxes
    append t "## Area\n\n| cell | width um | area um2 |\n|---|---|---|\n"
    foreach c [list shd_tdpl_dff_x1 $PG] {
        set mag [shd::slurp [file join [shd::celldir $c] $c.mag]]
        regexp {string FIXED_BBOX 0 0 (\d+) (\d+)} $mag -> w h
        append t "| $c | [f [expr {$w/200.0}] 2] | [f [expr {$w*$h/40000.0}] 2] |\n"
    }
    set kl [shd::slurp [file join [shd::kit] libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]]
    set i [string first "MACRO sg13g2_dfrbp_1\n" $kl]
    if {$i < 0 || ![regexp {SIZE ([0-9.]+) BY ([0-9.]+)} [string range $kl $i [expr {$i+400}]] -> kw kh]} { shd::die "kit LEF: no size of sg13g2_dfrbp_1" }
    append t "| sg13g2_dfrbp_1 (kit) | [f $kw 2] | [f [expr {$kw*$kh}] 2] |\n\n"
    append t "## Verdicts\n\n| corner | samples compared with the models | failures |\n|---|---|---|\n"
    dict for {c r} $R {
        set fl [dict get $r failures]
        append t "| $c | [dict get $r compared] | [expr {[llength $fl] ? [join $fl {; }] : "none"}] |\n"
    }
    append t "\n## Phases (ns, min-max over the cycles)\n\n"
    append t "| corner | PRE_N low | EVAL high | DIS high | EVAL before DIS | gap PRE_N^ to EVAL^ | gap DISv to EVALv | gap EVALv to PRE_Nv | CK^ to EVAL^ |\n"
    append t "|---|---|---|---|---|---|---|---|---|\n"
    dict for {c r} $R {
        set p [dict get $r phases]
        append t "| $c |"
        foreach n {pre_low eval_high dis_high eval_only gap_pre_eval gap_dis_eval gap_eval_pre ck_eval} {
            lassign [dict get $p $n] a b
            append t " [f $a 3]-[f $b 3] |"
        }
        append t "\n"
    }
    append t "\n## Timing (ps)\n\n"
    append t "Clock-to-Q: to the falling output rail (TDPL) or the Q crossing (kit), 50 %; from EVAL rising and from\n"
    append t "the CK edge that starts evaluate. Setup: DIS rising minus the latest captured D arrival (D rail at the\n"
    append t "flip-flop's input, 50 %); a negative value means D may arrive after DIS rises. Hold: D arriving early\n"
    append t "(as PRE_N rises, or just before EVAL) must not reach Q in the same cycle; margin = latch change minus\n"
    append t "output rail fall (internal nodes).\n\n"
    append t "| corner | TDPL CK-to-Q from EVAL | from CK | dfrbp CK-to-Q from EVAL (its CLK) | from CK | setup | first failing (DIS^ - D) | hold (race-through) | hold margin |\n"
    append t "|---|---|---|---|---|---|---|---|---|\n"
    proc mm {l} { if {$l eq ""} { return "-" }; format "%.0f-%.0f" [tcl::mathfunc::min {*}$l] [tcl::mathfunc::max {*}$l] }
    dict for {c r} $R {
        append t "| $c | [mm [dict get $r ckq]] | [mm [dict get $r ckq_ck]] | [mm [dict get $r ffckq]] | [mm [dict get $r ffckq_ck]] |"
        if {[dict exists $r setup]} {
            set ok {}; set bad {}
            foreach s [dict get $r setup] { lassign $s dl m okk; if {$m eq ""} continue; if {$okk} { lappend ok $m } else { lappend bad $m } }
            set su [expr {$ok eq "" ? "-" : [format %.0f [expr {[tcl::mathfunc::min {*}$ok]*1000}]]}]
            set fb [expr {$bad eq "" ? "none (all arrivals up to the driver's discharge captured)" : [format "%.0f" [expr {[tcl::mathfunc::max {*}$bad]*1000}]]}]
            set hd {}; set mg {}
            foreach h [dict get $r hold] { lassign $h dl arr same okk margin; lappend hd "[expr {$dl eq "pre" ? "at PRE_N^" : "before EVAL^"}]: [expr {$okk ? "ok" : "FAIL"}]"; if {$margin ne ""} { lappend mg $margin } }
            append t " $su | $fb | [join $hd {, }] | [mm $mg] |\n"
        } else { append t " - | - | - | - |\n" }
    }
    append t "\n## Energy per cycle (fJ) per data transition\n\n"
    append t "Transition D(k-1)>D(k) of the cycle in which D(k) is captured (TDPL) or stored (kit).\n"
    append t "NED = (Emax-Emin)/Emax, NSD = sigma/mean, dE = Emax-Emin.\n\n"
    append t "| corner | cell | 0>0 | 0>1 | 1>1 | 1>0 | mean | dE | NED % | NSD % |\n|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {c r} $R {
        foreach {p nm} {dut shd_tdpl_dff_x1 ff sg13g2_dfrbp_1 pg shd_tdpl_phgen_x1} {
            set e [dict get $r energy $p]
            append t "| $c | $nm |"
            foreach tr {0>0 0>1 1>1 1>0} { append t " [f [dict get $e transitions $tr] 2] |" }
            append t " [f [dict get $e emean] 2] | [f [dict get $e de] 3] | [f [expr {100*[dict get $e ned]}] 2] | [f [expr {100*[dict get $e nsd]}] 2] |\n"
        }
    }
    append t "\nThe generator's energy is per TDPL cycle including its phase-line loads; it is shared by every gate\nand register on those lines.\n"
    # planted faults
    set sf [shd::builddir faults summary.res]
    append t "\n## Planted faults (scripts/faults/faults.tcl)\n\n"
    if {[file exists $sf]} {
        set s [string trim [shd::slurp $sf]]
        append t "| fault | copy | KLayout LVS | netgen LVS | simulation vs model | rails low after discharge | caught |\n|---|---|---|---|---|---|---|\n"
        foreach fl $s {
            dict with fl {
                append t "| $what | $copy | $klayout | $netgen | $model | $rails | [expr {$caught ? "yes" : "NO"}] |\n"
            }
        }
    } else { append t "not run\n" }
    shd::spit $f $t
    puts "report written: reports/sequential.md"
}

# --- main -----------------------------------------------------------------------
lassign $argv cmd a1 a2 a3
switch -- $cmd {
    run {
        if {$a1 eq ""} { shd::die "usage: seq.tcl run CORNER [DFF] [full|quick]" }
        set dff [expr {$a2 eq "" ? "shd_tdpl_dff_x1" : $a2}]
        set mode [expr {$a3 eq "" ? "full" : $a3}]
        if {$mode ni {full quick}} { shd::die "seq.tcl: mode '$mode' (expected full or quick)" }
        set res [seq::run $a1 $dff $mode]
        if {$dff eq "shd_tdpl_dff_x1" && $mode eq "full"} { seq::caseres $res }
        set fl [dict get $res failures]
        if {[llength $fl]} {
            puts "FAIL seq $dff $a1: [llength $fl] check(s) failed, see [shd::builddir seq $dff $a1.res]"
            foreach x [lrange $fl 0 9] { puts "  $x" }
        } else {
            puts "seq $dff $a1: [dict get $res compared] samples match the models"
        }
    }
    report { seq::report }
    default { shd::die "usage: seq.tcl run CORNER [DFF] [full|quick] | seq.tcl report" }
}
