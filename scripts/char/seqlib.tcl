# seqlib.tcl -- shdchar for the sequential TDPL cells: the flip-flop (kind
# seq: data pair D/D_N, outputs Q/Q_N, controls PRE_N EVAL DIS) and the
# phase generator (kind phgen: one clock input, the three phase lines as
# outputs).  Sourced by charlib.tcl; same conventions (kit 7x7 index points,
# one deck per output load with one instance per input slew, ideal ramps,
# 50 % delays, 20-80 % transitions, energy from each instance's own supply).
# What is measured and why is in phases.md; everything about a cell is read
# from its schematic (pins, PININFO) and its Verilog model.

# Output pins of a cell, from PININFO, in .SUBCKT order
proc char::outs {c} {
    set d [pininfo $c]
    set out {}
    foreach p [shd::cdlpins $c] { if {[dict exists $d $p] && [dict get $d $p] eq "O"} { lappend out $p } }
    return $out
}

# ---------------------------------------------------------------------------
# Flip-flop
# ---------------------------------------------------------------------------
# One testbench cycle: pre-charge, evaluate (SHOW: print the outputs; the
# rail ARRIVE rises), discharge with both data rails high (their drivers are
# discharged), DIS falls before EVAL.
proc char::seq_tbcycle {p qa qb arrive show} {
    set s "    DIS=0; EVAL=0; PRE_N=0; $p=0; ${p}_N=0; #1 PRE_N=1; #1 EVAL=1; #1"
    if {$show ne ""} { append s " \$display(\"m $show %b %b\", $qa, $qb);" }
    if {$arrive ne ""} { append s " $arrive=1;" }
    append s " #1 DIS=1; #1 $p=1; ${p}_N=1; #1 DIS=0; #1 EVAL=0; #1"
    return $s
}

# From the Verilog model: which output rail falls on the evaluate edge for a
# stored 0 and a stored 1, and a proof that the capture window closes at the
# discharge edge (a rail rising only during discharge is not stored).
# Returns dict {fall {0 RAIL 1 RAIL} outs {Q Q_N} pair D}.
proc char::seq_model {c dir} {
    set pairs [sim::pairs $c]
    set outs [outs $c]
    if {[llength $pairs] != 1 || [llength $outs] != 2} { shd::die "$c: a flip-flop needs one data pair and two output rails (pins [shd::cdlpins $c])" }
    set p [lindex $pairs 0]
    lassign $outs qa qb
    set rail [dict create 1 $p 0 ${p}_N]
    set tb {}
    lappend tb "`timescale 1ns/1ps" "module tb;"
    lappend tb "  reg $p, ${p}_N, PRE_N, EVAL, DIS; wire $qa, $qb;"
    lappend tb "  $c dut(.$p\($p\), .${p}_N\(${p}_N\), .PRE_N(PRE_N), .EVAL(EVAL), .DIS(DIS), .$qa\($qa\), .$qb\($qb\));"
    lappend tb "  initial begin"
    # store 0; show it, store 1; show it, no rail in evaluate (both rise in
    # every discharge): the next cycle must still show 1
    lappend tb [seq_tbcycle $p $qa $qb [dict get $rail 0] ""] [seq_tbcycle $p $qa $qb [dict get $rail 1] s0] \
        [seq_tbcycle $p $qa $qb "" s1] [seq_tbcycle $p $qa $qb "" late]
    lappend tb "    \$finish;" "  end" "endmodule"
    file mkdir $dir
    set tbf [file join $dir seq_tb.v]
    shd::spit $tbf "[join $tb \n]\n"
    set vvp [file join $dir seq_tb.vvp]
    shd::run [file join $dir iverilog.log] iverilog -o $vvp $tbf [file join [shd::celldir $c] $c.v]
    set got {}
    foreach line [split [exec vvp -n $vvp] \n] {
        if {[regexp {^m (\S+) (\S) (\S)} $line -> k a b]} { dict set got $k [list $a $b] }
    }
    set fall {}
    foreach {k v} {s0 0 s1 1} {
        if {![dict exists $got $k]} { shd::die "$c: Verilog model printed no evaluate result (see $dir)" }
        lassign [dict get $got $k] a b
        if {"$a$b" eq "01"} { dict set fall $v $qa } elseif {"$a$b" eq "10"} { dict set fall $v $qb } else {
            shd::die "$c: Verilog model shows $qa=$a $qb=$b in the evaluate after storing $v (expected one rail low; see $dir)"
        }
    }
    if {[dict get $fall 0] eq [dict get $fall 1]} { shd::die "$c: Verilog model makes the same rail fall for 0 and 1 (see $dir)" }
    if {![dict exists $got late] || [dict get $got late] ne [dict get $got s1]} {
        shd::die "$c: Verilog model stores a data rail that rises only during discharge (expected the capture to close at DIS rising; see $dir)"
    }
    return [dict create fall $fall outs $outs pair $p]
}

# Plan of a flip-flop deck: cycles storing VALUES in turn (cycle i shows
# value i-1 on its evaluate edge).  Per cycle: c0 pre-charge (PRE_N, EVAL,
# DIS and the data rails fall together, as in the combinational decks), PRE_N
# rises at c0+W, EVAL at te, the value's rail at tl (after the output has
# evaluated: the latch only opens then), DIS at td, both rails at ta (their
# drivers discharged), end at tend.
proc char::seq_plan {values p vdd} {
    variable Rm; variable W
    set t 1.0
    set steps [dict create PRE_N {} EVAL {} DIS {} $p {} ${p}_N {}]
    set plan {}
    foreach v $values {
        set c0 $t
        set te [expr {$c0 + $W + $Rm + 0.5}]
        set tl [expr {$te + $W}]
        set td [expr {$tl + $W}]
        set ta [expr {$td + $W}]
        set tend [expr {$ta + $Rm + 1.0}]
        set r [expr {$v ? $p : "${p}_N"}]
        dict lappend steps PRE_N $c0 0 [expr {$c0+$W}] $vdd
        dict lappend steps EVAL $c0 0 $te $vdd
        dict lappend steps DIS $c0 0 $td $vdd
        foreach q [list $p ${p}_N] {
            dict lappend steps $q $c0 0
            if {$q eq $r} { dict lappend steps $q $tl $vdd }
            dict lappend steps $q $ta $vdd
        }
        lappend plan [dict create val $v rail $r c0 $c0 te $te tl $tl td $td ta $ta tend $tend]
        set t $tend
    }
    foreach q [list PRE_N EVAL DIS $p ${p}_N] { dict lappend steps $q $t 0 }
    return [list $plan $steps [expr {$t + $Rm + 1.0}]]
}

# NLDM deck of a flip-flop: points {slew load}.  Arcs per point:
#   RAIL,EVAL,rising_edge    the rail of the stored value falls (output inverter)
#   RAIL,DIS,rising_edge     the other rail is discharged
#   RAIL,PRE_N|DIS,falling_edge  both rails pre-charge (PRE_N, DIS fall together)
#   DRAIL,-,capture          energy of capturing a data rail (input pin power)
proc char::seq_deck {cell corner points dir} {
    set vdd [dict get [sim::corner $corner] vdd]
    set sm [seq_model $cell $dir]
    set p [dict get $sm pair]
    lassign [dict get $sm outs] qa qb
    set fall [dict get $sm fall]
    # warm-up stores 0; then 1 (shows 0), then 0 (shows 1)
    lassign [seq_plan {0 1 0} $p $vdd] plan steps tstop
    set ctl {PRE_N EVAL DIS}
    set deck [corner_header $cell $corner]
    set meas {}; set names {}
    set h [expr {$vdd/2}]; set lo [expr {0.2*$vdd}]; set hi [expr {0.8*$vdd}]
    set k 0
    foreach pt $points {
        lassign $pt s cl
        set tr [expr {$s/0.6}]
        lappend deck "VDD$k vdd$k 0 $vdd"
        set node [dict create $qa [string tolower $qa]$k $qb [string tolower $qb]$k]
        set map [dict merge [dict create VDD vdd$k VSS 0] $node]
        foreach q [concat $ctl $p ${p}_N] {
            set n [string tolower $q]$k
            lappend deck "V$n $n 0 [pwl $vdd [dict get $steps $q] $tr]"
            dict set map $q $n
        }
        lappend deck [sim::inst D$k [sim::pex $cell] $map]
        dict for {q n} $node { lappend deck "CL$n $n 0 ${cl}p" }
        for {set ci 1} {$ci < [llength $plan]} {incr ci} {
            set cy [lindex $plan $ci]; dict with cy {}
            set o [dict get $fall [dict get [lindex $plan [expr {$ci-1}]] val]]
            set other [expr {$o eq $qa ? $qb : $qa}]
            set no [dict get $node $o]; set nh [dict get $node $other]
            set b m${k}_$ci
            foreach q [list $qa $qb] {
                set nq [dict get $node $q]
                lappend meas "meas tran ${b}_pd_$q trig v(pre_n$k) val=$h fall=1 td=[expr {$c0-0.01}]n targ v($nq) val=$h rise=1 td=${c0}n"
                lappend meas "meas tran ${b}_pt_$q trig v($nq) val=$lo rise=1 td=${c0}n targ v($nq) val=$hi rise=1 td=${c0}n"
                lappend names ${b}_pd_$q ${b}_pt_$q
            }
            lappend meas "meas tran ${b}_pe integ i(vdd$k) from=${c0}n to=[expr {$te-0.5}]n" \
                "meas tran ${b}_ee integ i(vdd$k) from=[expr {$te-0.5}]n to=[expr {$tl-0.5}]n" \
                "meas tran ${b}_ce integ i(vdd$k) from=[expr {$tl-0.5}]n to=${td}n" \
                "meas tran ${b}_de integ i(vdd$k) from=${td}n to=${tend}n" \
                "meas tran ${b}_ed trig v(eval$k) val=$h rise=1 td=[expr {$te-0.01}]n targ v($no) val=$h fall=1 td=${te}n" \
                "meas tran ${b}_et trig v($no) val=$hi fall=1 td=${te}n targ v($no) val=$lo fall=1 td=${te}n" \
                "meas tran ${b}_hold min v($nh) from=${te}n to=${td}n" \
                "meas tran ${b}_kept find v($nh) at=[expr {$td-0.1}]n" \
                "meas tran ${b}_dd trig v(dis$k) val=$h rise=1 td=[expr {$td-0.01}]n targ v($nh) val=$h fall=1 td=${td}n" \
                "meas tran ${b}_dt trig v($nh) val=$hi fall=1 td=${td}n targ v($nh) val=$lo fall=1 td=${td}n"
            lappend names ${b}_pe ${b}_ee ${b}_ce ${b}_de ${b}_ed ${b}_et ${b}_hold ${b}_kept ${b}_dd ${b}_dt
            if {$k == 0} {
                if {$ci == 1} {
                    foreach q $ctl {
                        set tp [dict get [dict create PRE_N [expr {$c0+$char::W-0.1}] EVAL [expr {$te-0.1}] DIS [expr {$td-0.1}]] $q]
                        lappend meas "meas tran ${b}_q_$q integ i(v[string tolower $q]$k) from=${tp}n to=[expr {$tp+$tr+1.0}]n"
                        lappend names ${b}_q_$q
                    }
                }
                lappend meas "meas tran ${b}_q_$rail integ i(v[string tolower $rail]$k) from=[expr {$tl-0.1}]n to=[expr {$tl+$tr+1.0}]n"
                lappend names ${b}_q_$rail
            }
        }
        incr k
    }
    lappend deck $char::opts [tran $tstop] ".control" "run" {*}$meas "quit" ".endc" ".end"
    set m [run $dir $deck $names]
    set res {}
    set extra [dict create cap {} fall $fall]
    set k 0
    foreach pt $points {
        lassign $pt s cl
        set cv2 [expr {$cl*1e-12*$vdd*$vdd}]
        set arcs {}
        for {set ci 1} {$ci < [llength $plan]} {incr ci} {
            set cy [lindex $plan $ci]; dict with cy {}
            set o [dict get $fall [dict get [lindex $plan [expr {$ci-1}]] val]]
            set other [expr {$o eq $qa ? $qb : $qa}]
            set b m${k}_$ci
            keep_check extra $cell $corner $pt $ci $other $o [dict get $m ${b}_hold] [dict get $m ${b}_kept] $dir
            set pe [expr {-[dict get $m ${b}_pe]*$vdd - 2*$cv2}]
            foreach q [list $qa $qb] {
                foreach rp {PRE_N DIS} {
                    if {![dict exists $arcs $q,$rp,falling_edge]} {
                        dict set arcs $q,$rp,falling_edge [list [dict get $m ${b}_pd_$q] [dict get $m ${b}_pt_$q] [expr {$pe/2}]]
                    }
                }
            }
            dict set arcs $o,EVAL,rising_edge [list [dict get $m ${b}_ed] [dict get $m ${b}_et] [expr {-[dict get $m ${b}_ee]*$vdd}]]
            dict set arcs $other,DIS,rising_edge [list [dict get $m ${b}_dd] [dict get $m ${b}_dt] [expr {-[dict get $m ${b}_de]*$vdd}]]
            dict set arcs $rail,-,capture [list 0 0 [expr {-[dict get $m ${b}_ce]*$vdd}]]
            if {$k == 0} {
                if {$ci == 1} { foreach q $ctl { dict set extra cap $q [expr {abs([dict get $m ${b}_q_$q])/$vdd}] } }
                dict set extra cap $rail [expr {abs([dict get $m ${b}_q_$rail])/$vdd}]
            }
        }
        dict for {key v} $arcs { if {[lindex [split $key ,] 2] ne "capture"} { inwindow "$cell $corner $key" $pt [lindex $v 0] [lindex $v 1] $dir } }
        dict set res $k $arcs
        incr k
    }
    return [list $res $extra]
}

# Constraints of a flip-flop's data rails, by bisection (one deck per try,
# all searches of a step in turn), at kit index 2 slew on every pin and the smallest load
# on Q/Q_N (the discharge of the smallest load closes the capture window
# soonest: the most demanding case).  Offsets are 50 % to 50 %.
# Each search starts from a 0.5 ns bracket (SBRACKET) and halves it four
# times to 1/32 ns (31 ps); an end of the bracket no halving moved is then
# tried, and if it is on the wrong side the bracket moves 0.5 ns that way
# (within -1..+1 ns of the edge, else the cell fails).  The brackets are on
# the 1/32 ns grid of the former -1..+1 ns search, so a monotone boundary
# gives the same value, in 4-5 decks instead of 8.
#   setup (setup_rising, DIS): the latest the value's rail may arrive (the
#         other rail rising only with the discharge of its driver, W after
#         DIS), less a guard of SGUARD: at the very boundary the input stage
#         resolves arbitrarily slowly (metastable), which no hold can cover.
#         The capture window closes after DIS rises, so setup is negative
#         when the rail may come after the edge.
#   hold  (hold_rising, DIS): the rail of the other value rises after DIS,
#         as a driver's discharge makes it; with the value's rail at the
#         setup limit, the earliest that rise may come.  Setup and hold
#         together guarantee the capture.
#   reset (setup_rising, EVAL, fall_constraint): a rail left high from the
#         previous cycle must have fallen before the evaluate edge, or the
#         input stage captures it (as for the combinational cells).
# Returns dict {setup {RAIL s} hold {RAIL h} reset {RAIL r}} (ns).
proc char::seq_constraints {cell corner dir} {
    variable SGUARD
    set vdd [dict get [sim::corner $corner] vdd]
    set sm [seq_model $cell $dir]
    set p [dict get $sm pair]
    lassign [index $corner] slews loads
    set s [lindex $slews 2]; set cl [lindex $loads 0]
    # the cell's own windows (as widened by its tables), at least 2 ns: a
    # search may go from -1 to +1 ns around the edge
    variable W
    windows $corner $cl $s
    set W [expr {max($W, 2.0)}]
    set rails [list $p ${p}_N]
    set res [dict create setup {} hold {} reset {}]
    variable SBRACKET
    foreach phase {{setup reset} {hold}} {
        set cases {}
        foreach kind $phase { foreach r $rails { lappend cases [list $kind $r] } }
        # per case: bracket lo..hi, and whether each end was seen to be on
        # its side (setup/reset pass at lo, hold at hi)
        set st {}
        foreach cs $cases {
            lassign [dict get $SBRACKET [lindex $cs 0]] a z
            dict set st $cs [dict create lo $a hi $z lok 0 hok 0]
        }
        for {set it 0} {1} {incr it} {
            # next offset of each open case: halve the bracket down to
            # 1/32 ns (31 ps), then try an end no halving has confirmed
            set todo {}; set offs {}
            foreach cs $cases {
                dict with st $cs {}
                if {$hi - $lo > 1/32.0 + 1e-9} { set x [expr {($lo+$hi)/2.0}] } elseif {!$lok} { set x $lo } elseif {!$hok} { set x $hi } else continue
                lappend todo $cs; lappend offs $x
            }
            if {![llength $todo]} break
            set g [seq_try $cell $corner $sm $dir/[lindex $phase 0]_$it $todo $offs $s $cl $res]
            foreach cs $todo x $offs ok $g {
                dict with st $cs {}
                set good [expr {$ok == ([lindex $cs 0] ne "hold")}]   ;# on the lo side
                if {$x == $lo && $x != $hi && $hi - $lo <= 1/32.0 + 1e-9} {
                    # lo end: on its side, or the boundary lies below the bracket
                    if {$good} { set lok 1 } else { set hi $lo; set hok 1; set lo [expr {$lo - 0.5}]; set lok 0 }
                } elseif {$x == $hi && $hi - $lo <= 1/32.0 + 1e-9} {
                    if {!$good} { set hok 1 } else { set lo $hi; set lok 1; set hi [expr {$hi + 0.5}]; set hok 0 }
                } elseif {$good} { set lo $x; set lok 1 } else { set hi $x; set hok 1 }
                if {$lo < -1.0 || $hi > 1.0} {
                    lassign $cs kind r
                    shd::die "$cell $corner: $kind of $r: no boundary between -1 and +1 ns from the edge (the capture is [expr {$ok ? "right" : "wrong"}] at [format %.4f $x] ns; see $dir)"
                }
                dict set st $cs [dict create lo $lo hi $hi lok $lok hok $hok]
            }
        }
        set lo {}; set hi {}
        foreach cs $cases { dict set lo $cs [dict get $st $cs lo]; dict set hi $cs [dict get $st $cs hi] }
        foreach cs $cases {
            lassign $cs kind r
            switch -- $kind {
                setup { dict set res setup $r [format %.4f [expr {$SGUARD - [dict get $lo $cs]}]] }
                reset { dict set res reset $r [format %.4f [expr {-[dict get $lo $cs]}]] }
                hold  { dict set res hold $r [format %.4f [dict get $hi $cs]] }
            }
        }
    }
    return $res
}

# One constraint deck: instance i runs case i (mod the case count) at offset
# offs(i).  Two cycles per instance: the first stores the opposite value, the
# second is the test; a third shows what was stored.  Returns 1/0 per
# instance (the value of the test cycle was stored and nothing else).
proc char::seq_try {cell corner sm dir cases offs s cl res} {
    set vdd [dict get [sim::corner $corner] vdd]
    set p [dict get $sm pair]
    lassign [dict get $sm outs] qa qb
    set fall [dict get $sm fall]
    set tr [expr {$s/0.6}]
    set out {}
    set i 0
    foreach off $offs {
        # one deck per try: instances sharing a deck share every time step
        set deck [corner_header $cell $corner]
        set meas {}; set names {}
        set k 0
        lassign [lindex $cases [expr {$i % [llength $cases]}]] kind r
        set v [expr {$r eq $p}]
        set opp [expr {$v ? "${p}_N" : $p}]
        # cycles: store !v, test (store v), show
        lassign [seq_plan [list [expr {!$v}] $v [expr {!$v}]] $p $vdd] plan steps tstop
        set cy [lindex $plan 1]; dict with cy {}
        # ramps are centred (50 %) on the times below
        # (a ramp starting at td + off has its 50 % at DIS's 50 % + off)
        switch -- $kind {
            setup {
                set rs [list $r [list $c0 0 [expr {$td + $off}] $vdd] $opp [list $c0 0 $ta $vdd]]
            }
            hold {
                set tv [expr {$td - [dict get $res setup $r]}]
                set rs [list $r [list $c0 0 $tv $vdd] $opp [list $c0 0 [expr {$td + $off}] $vdd]]
            }
            reset {
                # the rail r stays high from the previous discharge and falls
                # at EVAL + off; the value stored is the opposite one, whose
                # rail arrives at tl
                set rs [list $r [list [expr {$te + $off}] 0 $ta $vdd] $opp [list $c0 0 $tl $vdd $ta $vdd]]
                set v [expr {!$v}]
                set plan [lreplace $plan 1 1 [dict replace [lindex $plan 1] val $v]]
            }
        }
        # test cycle rails replace the plan's; the other cycles keep theirs
        foreach q [list $p ${p}_N] {
            set st {}
            foreach {t l} [dict get $steps $q] {
                if {$t >= $c0 && $t < $tend} continue
                lappend st $t $l
            }
            set ins [dict get $rs $q]
            # keep time order: before the test cycle, the test's own steps, after
            set before {}; set after {}
            foreach {t l} $st { if {$t < $c0} { lappend before $t $l } else { lappend after $t $l } }
            dict set steps $q [concat $before $ins $after]
        }
        lappend deck "VDD$k vdd$k 0 $vdd"
        set node [dict create $qa [string tolower $qa]$k $qb [string tolower $qb]$k]
        set map [dict merge [dict create VDD vdd$k VSS 0] $node]
        foreach q [list PRE_N EVAL DIS $p ${p}_N] {
            set n [string tolower $q]$k
            lappend deck "V$n $n 0 [pwl $vdd [dict get $steps $q] $tr]"
            dict set map $q $n
        }
        lappend deck [sim::inst D$k [sim::pex $cell] $map]
        dict for {q n} $node { lappend deck "CL$n $n 0 ${cl}p" }
        # the third cycle shows the stored value: its rail falls, the other
        # stays (read at the end of its window after the evaluate edge; the
        # deck ends there)
        set c3 [lindex $plan 2]
        set o [dict get $fall $v]
        set other [expr {$o eq $qa ? $qb : $qa}]
        set at [expr {[dict get $c3 tl] - 0.1}]
        set tstop [expr {[dict get $c3 tl] + 0.1}]
        lappend meas "meas tran m${k}_fall find v([dict get $node $o]) at=${at}n" "meas tran m${k}_keep find v([dict get $node $other]) at=${at}n"
        lappend names m${k}_fall m${k}_keep
        lappend deck $char::opts [tran $tstop] ".control" "run" {*}$meas "quit" ".endc" ".end"
        set m [run [file join $dir $i] $deck $names]
        lappend out [expr {[dict get $m m0_keep] > 0.8*$vdd && [dict get $m m0_fall] < 0.2*$vdd}]
        incr i
    }
    return $out
}

# ---------------------------------------------------------------------------
# Phase generator
# ---------------------------------------------------------------------------
# From the Verilog model (its state registers preset to 0, the state it
# starts from whatever the circuit powers up in): the clock pin (the one
# its always block is edge-triggered on), the number of clock periods per
# output cycle, and for each output and direction the clock edge that makes
# it (rising/falling) and its place in the cycle, as the edges of a
# generated clock (Liberty/SDC numbering: master edge 1 = the first rising
# edge at which an output rises).
proc char::pg_model {c dir} {
    set vf [file join [shd::celldir $c] $c.v]
    set src [shd::slurp $vf]
    if {![regexp {always\s*@\s*\(\s*(posedge|negedge)\s+(\w+)\s*\)} $src -> edge ck]} { shd::die "$vf: no edge-triggered always block (the clock of a phase generator)" }
    set outs [outs $c]
    if {[dict get [pininfo $c] $ck] ne "I"} { shd::die "$vf: clock $ck is not an input of the schematic" }
    set regs {}
    foreach {all l} [regexp -all -inline {(?n)^\s*reg\s+([^;]+);} $src] { foreach r [split $l ,] { lappend regs [string trim $r] } }
    set tb {}
    lappend tb "`timescale 1ns/1ps" "module tb;" "  reg $ck; wire [join $outs ,];"
    lappend tb "  $c dut(.$ck\($ck\), [join [lmap o $outs {format ".%s(%s)" $o $o}] ,]);"
    set n 12
    # preset after time 0 (the model's own initial block sets X at time 0)
    lappend tb "  initial begin $ck = 0; #1 [join [lmap r $regs {format "dut.%s = 0;" $r}] " "] #4;"
    for {set i 0} {$i < $n} {incr i} {
        lappend tb "    $ck = 1; #5 \$display(\"e $i r [join [lmap o $outs {string cat %b}] " "]\", [join $outs ,]); $ck = 0; #5 \$display(\"e $i f [join [lmap o $outs {string cat %b}] " "]\", [join $outs ,]);"
    }
    lappend tb "    \$finish;" "  end" "endmodule"
    file mkdir $dir
    set tbf [file join $dir pg_tb.v]
    shd::spit $tbf "[join $tb \n]\n"
    set vvp [file join $dir pg_tb.vvp]
    shd::run [file join $dir iverilog.log] iverilog -o $vvp $tbf $vf
    # edge list: {index r|f values}
    set ev {}
    foreach line [split [exec vvp -n $vvp] \n] {
        if {[regexp {^e (\d+) ([rf]) (.*)$} $line -> i d vals]} { lappend ev [list $i $d $vals] }
    }
    if {[llength $ev] != 2*$n} { shd::die "$c: Verilog model printed [llength $ev] of [expr {2*$n}] states (see $dir)" }
    # changes after the first half (the state has settled into its cycle)
    set prev [lindex $ev [expr {$n-1}] 2]
    set changes {}
    for {set j $n} {$j < 2*$n} {incr j} {
        lassign [lindex $ev $j] i d vals
        foreach o $outs a $prev b $vals {
            if {$a ni {0 1} || $b ni {0 1}} { shd::die "$c: Verilog model gives $o = $b after clock edge $j (state not settled; see $dir)" }
            if {$a ne $b} { lappend changes [list $j $o [expr {$b ? "rise" : "fall"}] $d] }
        }
        set prev $vals
    }
    # the cycle length (in edges): each output's rise repeats
    set per {}
    foreach o $outs {
        set rs [lmap ch $changes {expr {[lindex $ch 1] eq $o && [lindex $ch 2] eq "rise" ? [lindex $ch 0] : [continue]}}]
        if {[llength $rs] < 2} { shd::die "$c: output $o does not toggle twice in [expr {$n/2}] model clock periods (see $dir)" }
        lappend per [expr {[lindex $rs 1]-[lindex $rs 0]}]
    }
    if {[llength [lsort -unique $per]] != 1 || [lindex $per 0] % 2} { shd::die "$c: outputs of the Verilog model repeat after $per clock edges (expected one common whole number of periods; see $dir)" }
    set per [lindex $per 0]
    set first [lindex [lsort -integer [lmap ch $changes {expr {[lindex $ch 2] eq "rise" ? [lindex $ch 0] : [continue]}}]] 0]
    set arcs {}; set edges {}
    foreach o $outs {
        set e {}
        foreach dir2 {rise fall} {
            set ch [lsearch -inline -index 1 -all $changes $o]
            set ch [lsearch -inline -index 2 $ch $dir2]
            set d [lindex $ch 3]
            dict set arcs $o $dir2 [expr {$d eq "r" ? "rising_edge" : "falling_edge"}]
        }
        # generated-clock edges: first rise at or after `first`, then fall, rise
        set rs [lsort -integer [lmap ch $changes {expr {[lindex $ch 1] eq $o && [lindex $ch 2] eq "rise" && [lindex $ch 0] >= $first ? [lindex $ch 0] : [continue]}}]]
        set r1 [lindex $rs 0]
        set f1 [lindex [lsort -integer [lmap ch $changes {expr {[lindex $ch 1] eq $o && [lindex $ch 2] eq "fall" && [lindex $ch 0] > $r1 ? [lindex $ch 0] : [continue]}}]] 0]
        if {$f1 eq ""} { set f1 [expr {[lindex [lsort -integer [lmap ch $changes {expr {[lindex $ch 1] eq $o && [lindex $ch 2] eq "fall" ? [lindex $ch 0] : [continue]}}]] 0] + $per}] }
        # master edges numbered from 1 at `first`
        dict set edges $o [list [expr {$r1-$first+1}] [expr {$f1-$first+1}] [expr {$r1-$first+1+$per}]]
    }
    return [dict create clock $ck outs $outs periods [expr {$per/2}] arcs $arcs edges $edges]
}

# NLDM deck of a phase generator: every output loaded with the point's load
# (one table per output, indexed by its own load; the outputs wait for one
# another, so each table holds for equally loaded lines -- phases.md).  The
# clock: half periods of Rm + W, one output cycle measured from the first
# clock edge; the clock edge of every output edge must be the one the
# model gives (edge type and place in the cycle).  Arcs per point:
#   OUT,CK,rise / OUT,CK,fall   delay from the clock edge's 50 % (the edge
#                               the model names), transition, energy
#   CK,CK,rise|fall             energy of clock edges that switch no output
proc char::pg_deck {cell corner points dir} {
    variable Rm; variable W
    set vdd [dict get [sim::corner $corner] vdd]
    set pm [pg_model $cell $dir]
    set ck [dict get $pm clock]
    set outs [dict get $pm outs]
    set np [dict get $pm periods]
    set H [expr {$W + $Rm}]
    # no warm-up: the measured cycle starts at the first clock edge after the
    # operating point (every output edge is then checked against the model;
    # a warm-up period moved the delays by 0.2 % at most, measured)
    set nw 0
    set ncy [expr {$nw + $np}]
    set t0 1.0
    # clock edge start times (ramp begins), r/f
    set ckedges {}
    for {set i 0} {$i < $ncy} {incr i} {
        lappend ckedges [list [expr {$t0 + 2*$i*$H}] r] [list [expr {$t0 + (2*$i+1)*$H}] f]
    }
    set T0 [expr {$t0 + 2*$nw*$H - 0.01}]
    set tstop [expr {$t0 + 2*$ncy*$H + 0.5}]
    set deck [corner_header $cell $corner]
    set meas {}; set names {}
    set h [expr {$vdd/2}]; set lo [expr {0.2*$vdd}]; set hi [expr {0.8*$vdd}]
    set k 0
    foreach pt $points {
        lassign $pt s cl
        set tr [expr {$s/0.6}]
        set steps {}
        foreach e $ckedges { lassign $e t d; lappend steps $t [expr {$d eq "r" ? $vdd : 0}] }
        lappend deck "VDD$k vdd$k 0 $vdd" "Vck$k ck$k 0 [pwl 0 $steps $tr]"
        set map [dict create VDD vdd$k VSS 0 $ck ck$k]
        foreach o $outs { dict set map $o [string tolower $o]$k; lappend deck "CL[string tolower $o]$k [string tolower $o]$k 0 ${cl}p" }
        lappend deck [sim::inst D$k [sim::pex $cell] $map]
        foreach o $outs {
            set n [string tolower $o]$k
            lappend meas "meas tran m${k}_${o}_tr when v($n)=$h rise=1 td=${T0}n" \
                "meas tran m${k}_${o}_tf when v($n)=$h fall=1 td=${T0}n" \
                "meas tran m${k}_${o}_sr trig v($n) val=$lo rise=1 td=${T0}n targ v($n) val=$hi rise=1 td=${T0}n" \
                "meas tran m${k}_${o}_sf trig v($n) val=$hi fall=1 td=${T0}n targ v($n) val=$lo fall=1 td=${T0}n"
            lappend names m${k}_${o}_tr m${k}_${o}_tf m${k}_${o}_sr m${k}_${o}_sf
        }
        set j 0
        foreach e $ckedges {
            lassign $e t d
            if {$t < $T0} continue
            lappend meas "meas tran m${k}_e$j integ i(vdd$k) from=${t}n to=[expr {$t+$H}]n"
            lappend names m${k}_e$j
            incr j
        }
        if {$k == 0} {
            set t [expr {$T0 + 0.01 - 0.1}]
            lappend meas "meas tran m0_q integ i(vck0) from=${t}n to=[expr {$t+$tr+1.0}]n"
            lappend names m0_q
        }
        incr k
    }
    lappend deck $char::opts [tran $tstop] ".control" "run" {*}$meas "quit" ".endc" ".end"
    set m [run $dir $deck $names]
    set meas_edges [lmap e $ckedges {expr {[lindex $e 0] >= $T0 ? $e : [continue]}}]
    set res {}
    set k 0
    foreach pt $points {
        lassign $pt s cl
        set tr [expr {$s/0.6}]
        set cv2 [expr {$cl*1e-12*$vdd*$vdd}]
        set arcs {}
        set sw {}; set ej {}
        foreach o $outs {
            foreach d {rise fall} x {tr tf} sl {sr sf} {
                set t [expr {[dict get $m m${k}_${o}_$x]*1e9}]
                # the last clock edge of the model's kind before it (50 % of
                # the ideal ramp); the event must end before the next edge
                set want [dict get $pm arcs $o $d]
                set j -1; set jj 0
                foreach e $meas_edges {
                    if {[lindex $e 0] + $tr/2 <= $t && ([lindex $e 1] eq "r") == ($want eq "rising_edge")} { set j $jj }
                    incr jj
                }
                if {$j < 0} { shd::die "$cell $corner point $pt: $o ${d}s before the first measured clock edge (see $dir)" }
                set te [lindex $meas_edges $j 0]
                set dl [expr {$t - $te - $tr/2}]
                inwindow "$cell $corner $o $d" $pt [expr {$dl*1e-9}] [dict get $m m${k}_${o}_$sl] $dir $H
                dict lappend sw $j [list $o $d]
                dict set ej $o,$d $j
                dict set arcs $o,$ck,$d [list [expr {$dl*1e-9}] [dict get $m m${k}_${o}_$sl] 0]
            }
        }
        # every output edge on the model's clock edge, relative to the first
        # output's rise
        set n2 [expr {2*$np}]
        set ref [lindex $outs 0]
        set jr [dict get $ej $ref,rise]
        foreach o $outs {
            foreach d {rise fall} i {0 1} {
                set got [expr {([dict get $ej $o,$d] - $jr) % $n2}]
                set want [expr {([lindex [dict get $pm edges $o] $i] - [lindex [dict get $pm edges $ref] 0]) % $n2}]
                if {$got != $want} { shd::die "$cell $corner point $pt: $o ${d}s on clock edge $got of the cycle (counted from the $ref rise), the Verilog model on edge $want (see $dir)" }
            }
        }
        # energy of each clock edge's window, shared by the outputs it switches
        set ck_e {r {} f {}}
        for {set j 0} {$j < [llength $meas_edges]} {incr j} {
            set e [expr {-[dict get $m m${k}_e$j]*$vdd}]
            if {![dict exists $sw $j]} { dict lappend ck_e [lindex $meas_edges $j 1] $e; continue }
            set l [dict get $sw $j]
            foreach od $l {
                lassign $od o d
                set eo [expr {$e/[llength $l] - ($d eq "rise" ? $cv2 : 0)}]
                dict set arcs $o,$ck,$d [lreplace [dict get $arcs $o,$ck,$d] 2 2 $eo]
            }
        }
        foreach d {r f} dd {rise fall} {
            set l [dict get $ck_e $d]
            dict set arcs $ck,$ck,$dd [list 0 0 [expr {[llength $l] ? [tcl::mathop::+ {*}$l]/[llength $l] : 0.0}]]
        }
        dict set res $k $arcs
        incr k
    }
    set extra [dict create cap [dict create $ck [expr {abs([dict get $m m0_q])/$vdd}]] pg $pm]
    return [list $res $extra]
}

# Leakage of a phase generator: mean supply power over the quiet end of each
# half period of a slow clock (every state, clock high and low).
proc char::pg_leak {cell corner dir} {
    set vdd [dict get [sim::corner $corner] vdd]
    set pm [pg_model $cell $dir]
    set ck [dict get $pm clock]
    set np [dict get $pm periods]
    set H 60.0
    set steps {}
    set ms {}; set names {}
    for {set i 0} {$i < 2*$np} {incr i} {
        set t [expr {1.0 + 2*$i*$H}]
        lappend steps $t $vdd [expr {$t+$H}] 0
        if {$i >= $np} {
            foreach x [list $t [expr {$t+$H}]] {
                set n m_l[llength $names]
                lappend ms "meas tran $n avg i(vdd0) from=[expr {$x+$H-20}]n to=[expr {$x+$H-1}]n"
                lappend names $n
            }
        }
    }
    set deck [corner_header $cell $corner]
    set map [dict create VDD vdd0 VSS 0 $ck ck0]
    foreach o [dict get $pm outs] { dict set map $o [string tolower $o]0 }
    lappend deck "VDD0 vdd0 0 $vdd" "Vck0 ck0 0 [pwl 0 $steps 0.05]" [sim::inst D0 [sim::pex $cell] $map]
    lappend deck $char::opts ".tran 2p [expr {1.0 + 4*$np*$H}]n 0 1n" ".control" "run" {*}$ms "quit" ".endc" ".end"
    set m [run $dir $deck $names]
    set sum 0.0
    foreach n $names { set sum [expr {$sum + [dict get $m $n]}] }
    return [expr {-$vdd*$sum/[llength $names]}]
}
