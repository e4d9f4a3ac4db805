# charlib.tcl -- Shadrail characteriser (shdchar): NLDM tables, pin
# capacitances, internal energy and leakage of one cell at one corner, from
# ngspice runs on the cell's extracted netlist (build/cells/<c>/ext/
# ctx_<c>.pex.spice, the cell between two taps, parasitic C from Magic).
# Sourced after scripts/lib/common.tcl and scripts/sim/simlib.tcl (corners).
#
# Method
# - Index points: the kit's own 7x7 (input transition x output load), read from
#   the TIMING_DELAY_7x7ds1 template of the kit's sg13g2_stdcell Liberty of the
#   same corner.  Transition = 20-80 % time, delay = 50 % to 50 %, as the kit.
# - Every table point is one ngspice deck (all arcs of the cell at that slew
#   and load): the cell with its own supply (for its energy, read from a charge
#   meter, char::run), ideal ramp sources on every input (full ramp = slew /
#   0.6), the load C on every output (to VSS).  Time steps, windows and their
#   measured accuracy: phases.md "Time steps and windows".
# - Dual-rail cells run a sequence of characterisation cycles, each with the
#   phases of the family (TDPL: pre-charge PRE_N=0, evaluate EVAL=1, discharge
#   DIS=1 with EVAL held; SABL: CLK=0 pre-charge, CLK=1 evaluate), windows long
#   enough for the point (char::windows, checked by char::inwindow).  The
#   sequential cells (flip-flop, phase generator) are in seqlib.tcl.  A cycle either applies the data before the
#   evaluate edge (an EVAL/CLK -> rail arc) or one data rail after it (a data
#   rail -> rail arc).  Which rail of which value makes which output fall is
#   read from the cell's Verilog model (model_table below), so a new cell
#   needs no edit here.
# - Internal energy = energy from the cell's own supply in the window of the
#   event minus C*V^2 for every load charged from it (Liberty's switching
#   power, 0.5*C*V^2 per toggle, accounts for that).  Leakage: mean supply
#   power in quiet windows (pre-charged and evaluated states).
# - Pin capacitance: charge delivered by the ideal source over the pin's
#   rising ramp, divided by VDD (instance of the smallest slew and load).
namespace eval char {
    variable tool "shdchar (scripts/char, Shadrail's Tcl-driven ngspice characteriser)"
    # windows (ns) and largest time step of the deck being built: char::windows
    variable Rm 4.5
    variable W 20.0
    variable tmax 100p
    # Integration (measured against a reference run with 2 ps steps and
    # reltol 1e-4, phases.md "Time steps"): Gear (trapezoidal rings on the
    # femtofarad nodes; one deck aborted with "timestep too small"), the
    # strict truncation-error factor, and chgtol far below the default
    # 1e-14 C: the nodes here hold a few fC, so the default leaves their
    # local truncation error unchecked and the steps across a 20 ps edge
    # too long (transitions 5-20 % off).  The largest step bounds the long
    # quiet windows, where the energy integrals pick up the slow settling of
    # the floating rails: 100 ps keeps them within 0.5 fJ.
    variable opts ".options method=gear trtol=1 chgtol=1e-16"
    variable tmax0 100.0
    variable tmaxk 0.0
    # window terms of the cell being characterised (ns, ns/pF), char::windows
    variable wx 0.0
    variable kc 10.0
    variable inpoint 0
    # flip-flop setup guard (ns), see char::seq_constraints
    variable SGUARD 0.05
    # starting brackets (ns from the edge) of the flip-flop's searches,
    # char::seq_constraints: they hold the boundaries measured at both corners
    # (setup -0.22..+0.03, hold -0.06..-0.03, reset +0.25..+0.59) with room
    variable SBRACKET {setup {-0.375 0.125} reset {0.125 0.625} hold {-0.25 0.25}}
}

# Windows of a deck (one table point): W (ns) for an event at the point's
# load after an input ramp, Rm for a ramp to finish, and the largest time
# step.  W = ramp + 1 ns + wx + kc * load; wx and kc belong to the cell
# being characterised and only grow: they start small (no cell is faster
# than 10 ns/pF) and char::point raises them when an event does not end
# inside its window (char::inwindow), so a slow cell (shd_sabl_xor2_x1 needs
# ~70 ns/pF at the slow corner) gets long windows and a fast one (the phase
# generator's drivers) short ones: idle steps cost as much as busy ones.
proc char::windows {corner load slew} {
    variable W; variable Rm; variable tmax; variable tmax0; variable tmaxk; variable wx; variable kc
    set tr [expr {$slew/0.6}]
    set W [format %.3f [expr {$tr + 1.0 + $wx + $kc*$load}]]
    set Rm [format %.3f [expr {$tr + 0.5}]]
    set tmax [format %.0fp [expr {$tmax0 + $tmaxk*$load}]]
}

# One table point: PROC (a *_deck proc) at slew s, load c.  An event beyond
# its window widens the cell's windows (wx at the smallest loads, kc above)
# and reruns the point; a point still too slow after four widenings fails.
proc char::point {proc cell corner s c dir} {
    variable wx; variable kc; variable inpoint
    for {set try 0} {1} {incr try} {
        windows $corner $c $s
        set inpoint 1
        set rc [catch {$proc $cell $corner [list [list $s $c]] $dir} ae opt]
        set inpoint 0
        if {!$rc} { return $ae }
        set ec [dict get $opt -errorcode]
        if {[lindex $ec 0] ne "CHAR" || $try >= 4} { shd::die $ae }
        # a measurement that failed outright: an event cut off by its
        # window, or a real failure (which fails again, wider, and dies)
        set over [expr {[lindex $ec 1] eq "WINDOW" ? [lindex $ec 2] + 0.5 : 1.0 + ($c < 0.01 ? $wx : $kc*$c)}]
        if {$c < 0.01} {
            set wx [format %.1f [expr {$wx + ceil(2*$over)/2}]]
        } else {
            set kc [format %.0f [expr {$kc + ceil($over/$c/5)*5}]]
        }
        shd::progress "$cell $corner: windows widened to $wx ns + $kc ns/pF ($ae)"
    }
}

# Windows of the constraint benches (bisections): fixed, as those benches
# define their search range (-2..+4 ns from the edge) and the arrival of the
# other rails (Rm + 1 = 5.5 ns after the evaluate edge) by them.
proc char::fixed_windows {corner load slew} {
    variable W; variable Rm
    windows $corner $load $slew
    set k [expr {$corner eq "slow" ? 60.0 : 40.0}]
    set W [format %.3f [expr {5.5 + $k*$load}]]
    set Rm 4.5
}

# An event (delay d from the input's 50 %, 20-80 % transition t, seconds)
# must end inside the window of its deck (W, from the ramp's start), with
# its tail: 50 % + two 20-80 % transitions is ~97 % of the swing, so the energy
# of the event stays in its own window.  If not, the caller (char::point)
# reruns the point with wider windows.
proc char::inwindow {what pt d t dir {win ""}} {
    variable W
    if {$win eq ""} { set win $W }
    lassign $pt s c
    set end [expr {$s/0.6/2 + ($d + 2*$t)*1e9}]
    if {$end > $win} {
        return -code error -errorcode [list CHAR WINDOW [expr {$end - $win}]] \
            "$what at point $pt ends [format %.2f $end] ns after its input ramp starts, beyond the [format %.2f $win] ns window (char::windows; see $dir)"
    }
}

# The .tran line of a deck: tmax from char::windows
proc char::tran {tstop} {
    variable tmax
    return ".tran 2p [format %.3f $tstop]n 0 $tmax"
}

proc char::kitlib {corner} {
    set f [dict get {typ sg13g2_stdcell_typ_1p20V_25C.lib slow sg13g2_stdcell_slow_1p08V_125C.lib} $corner]
    return [file join [shd::kit] libs.ref sg13g2_stdcell lib $f]
}
# The kit's 7x7 index points: {slews loads}
proc char::index {corner} {
    set txt [shd::slurp [kitlib $corner]]
    if {![regexp {lu_table_template \(TIMING_DELAY_7x7ds1\) \{[^\}]*index_1 \("([^"]+)"\);\s*index_2 \("([^"]+)"\);} $txt -> i1 i2]} {
        shd::die "[kitlib $corner]: no TIMING_DELAY_7x7ds1 template with index_1/index_2"
    }
    set s [lmap x [split $i1 ,] {string trim $x}]
    set c [lmap x [split $i2 ,] {string trim $x}]
    if {[llength $s] != 7 || [llength $c] != 7} { shd::die "[kitlib $corner]: template is not 7x7" }
    return [list $s $c]
}

# --- simulated table points and the interpolated rest ------------------------
# Not every one of the 49 points is simulated (phases.md "Table points"): a
# dict {load index -> slew indices} per kind of cell, chosen against the full
# 49-point tables of every cell at both corners (scripts/char/fit_error.tcl:
# every arc, delay, transition and energy):
# - the smallest load at every slew: there the output follows the input ramp
#   and bends where the ramp stops dominating (slew index 1-3); the
#   flip-flop's capture energy (a 1-D table at this load) and the worst dip
#   of the kept rail are there too;
# - loads 1, 3, 5, 6 at slews that put the bend between the slew-dominated
#   and the load-dominated region (it moves to larger slews as the load
#   grows) between simulated points on both axes: with loads 1, 4, 6 only
#   (17 points) transitions were up to 7 % off, with these 22 within 3.3 %;
# - the phase generator: its outputs are driven by its own buffers and the
#   CK slew only reaches them through its input stage: 3 x 3 is within 2 %;
# - the static inverters: all 49 (a point costs 0.2 s, and their bend is
#   the sharpest: 11 % off with the 22 points).
# SHD_CHAR_ALLPOINTS set in the environment simulates all 49 points of every
# cell (the reference fit_error.tcl measures against).
proc char::allpoints {} {
    set all {0 1 2 3 4 5 6}
    return [dict create 0 $all 1 $all 2 $all 3 $all 4 $all 5 $all 6 $all]
}
proc char::simpoints {kind} {
    global env
    if {$kind eq "static" || [info exists env(SHD_CHAR_ALLPOINTS)]} { return [allpoints] }
    if {$kind eq "phgen"} { return {0 {0 3 6} 3 {0 3 6} 6 {0 3 6}} }
    return {0 {0 1 2 3 4 5 6} 1 {0 2 4 5 6} 3 {0 3 5 6} 5 {0 3 6} 6 {0 3 6}}
}

# Simulated points as the Liberty header states them (tests/arc_check.tcl
# reads them back with char::ptsparse): "load K slew J,J,..; ..."
proc char::ptstext {pts} {
    set n 0
    dict for {k si} $pts { incr n [llength $si] }
    if {$n == 49} { return "all 49 points" }
    return [join [lmap k [lsort -integer [dict keys $pts]] {format "load %d slew %s" $k [join [dict get $pts $k] ,]}] "; "]
}
proc char::ptsparse {txt} {
    if {$txt eq "all 49 points"} { return [allpoints] }
    set pts {}
    foreach {- k si} [regexp -all -inline {load (\d+) slew ([\d,]+)} $txt] { dict set pts $k [split $si ,] }
    return $pts
}

# Monotone piecewise cubic (Fritsch-Carlson, end slopes as Matlab's pchip)
# through the points (X, Y): the values at XS.  Monotone data stay
# monotone and a bend does not overshoot (a plain cubic spline rings
# around the bend of a transition table, linear interpolation cuts it).
proc char::pchip {X Y xs} {
    set n [llength $X]
    if {$n < 2} { error "pchip: needs two points" }
    set h {}; set del {}
    for {set i 0} {$i < $n-1} {incr i} {
        lappend h [expr {double([lindex $X $i+1]-[lindex $X $i])}]
        lappend del [expr {([lindex $Y $i+1]-[lindex $Y $i])/[lindex $h end]}]
    }
    set d {}
    for {set i 0} {$i < $n} {incr i} {
        if {$n == 2} { lappend d [lindex $del 0]; continue }
        if {$i == 0 || $i == $n-1} {
            # one-sided three-point slope, kept to the sign of the data
            if {$i == 0} { lassign [list [lindex $h 0] [lindex $h 1] [lindex $del 0] [lindex $del 1]] h0 h1 d0 d1 } else {
                lassign [list [lindex $h end] [lindex $h end-1] [lindex $del end] [lindex $del end-1]] h0 h1 d0 d1 }
            set s [expr {((2*$h0+$h1)*$d0 - $h0*$d1)/($h0+$h1)}]
            if {$s*$d0 <= 0} { set s 0.0 } elseif {$d0*$d1 < 0 && abs($s) > abs(3*$d0)} { set s [expr {3*$d0}] }
            lappend d $s
            continue
        }
        set d0 [lindex $del $i-1]; set d1 [lindex $del $i]
        if {$d0*$d1 <= 0} { lappend d 0.0; continue }
        set w1 [expr {2*[lindex $h $i]+[lindex $h $i-1]}]; set w2 [expr {[lindex $h $i]+2*[lindex $h $i-1]}]
        lappend d [expr {($w1+$w2)/($w1/$d0+$w2/$d1)}]
    }
    set out {}
    foreach x $xs {
        for {set j 0} {$j < $n-2} {incr j} { if {$x <= [lindex $X $j+1]} break }
        set hh [lindex $h $j]; set t [expr {($x-[lindex $X $j])/$hh}]
        set t2 [expr {$t*$t}]; set t3 [expr {$t2*$t}]
        lappend out [expr {(2*$t3-3*$t2+1)*[lindex $Y $j] + ($t3-2*$t2+$t)*$hh*[lindex $d $j] +
                           (-2*$t3+3*$t2)*[lindex $Y $j+1] + ($t3-$t2)*$hh*[lindex $d $j+1]}]
    }
    return $out
}

# The full table from the simulated points: ARCS {point -> {KEY {delay
# trans energy}}} (point = slew index * 7 + load index, as char.tcl keeps
# them) at the points of PTS (char::simpoints).  Each simulated load: along
# the slews (pchip in the slew values); then each slew: along the simulated
# loads (pchip in the load values).  A simulated point keeps its own value.
proc char::fill {arcs pts slews loads} {
    set nl [llength $loads]
    set li [lsort -integer [dict keys $pts]]
    set keys [dict keys [dict get $arcs [expr {[lindex [dict get $pts [lindex $li 0]] 0]*$nl + [lindex $li 0]}]]]
    set full {}
    foreach key $keys {
        foreach q {0 1 2} {
            # columns: every slew at each simulated load
            set col {}
            foreach k $li {
                set si [dict get $pts $k]
                set X [lmap i $si {lindex $slews $i}]
                set Y [lmap i $si {lindex [dict get $arcs [expr {$i*$nl+$k}] $key] $q}]
                dict set col $k [pchip $X $Y $slews]
            }
            for {set j 0} {$j < [llength $slews]} {incr j} {
                set row [pchip [lmap k $li {lindex $loads $k}] [lmap k $li {lindex [dict get $col $k] $j}] $loads]
                for {set k 0} {$k < $nl} {incr k} { dict set full [expr {$j*$nl+$k}] $key $q [lindex $row $k] }
            }
        }
    }
    # in point order; simulated points as simulated
    set out {}
    for {set p 0} {$p < [llength $slews]*$nl} {incr p} {
        if {[dict exists $arcs $p]} { dict set out $p [dict get $arcs $p]; continue }
        set a {}
        foreach key $keys { dict set a $key [lmap q {0 1 2} {dict get $full $p $key $q}] }
        dict set out $p $a
    }
    return $out
}

# Pin directions from the schematic's *.PININFO
proc char::pininfo {c} {
    set cdl [file join [shd::celldir $c] $c.cdl]
    set d {}
    foreach line [split [shd::slurp $cdl] \n] {
        if {[regexp -nocase {^\*\.PININFO\s+(.*)$} $line -> l]} {
            foreach pd $l { lassign [split $pd :] p dir; dict set d $p $dir }
        }
    }
    return $d
}

# Kind of a cell: physical (tap/fill), static, dual (combinational dual-rail),
# seq (outputs Q/Q_N), phgen (drives PRE_N, EVAL, DIS), or unsupported.
proc char::kind {c} {
    if {$c eq "shd_tap" || [string match shd_fill_* $c]} { return physical }
    set fam [sim::family $c]
    set pins [shd::cdlpins $c]
    if {$fam eq "static"} { return static }
    if {$fam in {tdpl sabl} && "Y" in $pins && "Y_N" in $pins && [sim::pairs $c] ne ""} { return dual }
    if {$fam in {tdpl sabl} && "Q" in $pins && "Q_N" in $pins} { return seq }
    # a cell that drives the family's phase lines generates them
    set o [lmap {p d} [pininfo $c] {expr {$d eq "O" ? $p : [continue]}}]
    if {$fam eq "tdpl" && "PRE_N" in $o && "EVAL" in $o && "DIS" in $o} { return phgen }
    return unsupported
}

# Cell area from our LEF view (um^2)
proc char::area {c} {
    set f [shd::builddir cells $c $c.lef]
    if {![regexp {SIZE (\S+) BY (\S+) ;} [shd::slurp $f] -> w h]} { shd::die "$f: no SIZE" }
    return [format %.4f [expr {$w*$h}]]
}

# --- which data rail makes which output rail fall: from the Verilog model --
# Returns dict: values -> list of {value rails_high out}, where out maps each
# output rail to 0/1 after evaluate with those rails high.
proc char::model_table {c dir} {
    set fam [sim::family $c]
    set pairs [sim::pairs $c]
    set n [llength $pairs]
    set outs {Y Y_N}
    set vecs {}
    for {set v 0} {$v < (1<<$n)} {incr v} {
        set rails {}
        for {set j 0} {$j < $n} {incr j} {
            set p [lindex $pairs $j]
            lappend rails [expr {[sim::bit $v $j $n] ? $p : "${p}_N"}]
        }
        lappend vecs [list $v $rails]
        foreach r $rails { lappend vecs [list $v [lsearch -all -inline -not -exact $rails $r]] }
    }
    set tb {}
    lappend tb "`timescale 1ns/1ps" "module tb;"
    set regs {}
    foreach p $pairs { lappend regs $p ${p}_N }
    set conn [lmap p $regs {format ".%s(%s)" $p $p}]
    if {$fam eq "tdpl"} { lappend regs PRE_N EVAL DIS; lappend conn .PRE_N(PRE_N) .EVAL(EVAL) .DIS(DIS) } else { lappend regs CLK; lappend conn .CLK(CLK) }
    lappend conn .Y(Y) .Y_N(Y_N)
    lappend tb "  reg [join $regs ,];" "  wire Y, Y_N;" "  $c dut([join $conn ,]);" "  initial begin"
    set allz [join [lmap p $pairs {format "%s=0; %s_N=0;" $p $p}] " "]
    set i 0
    foreach vr $vecs {
        lassign $vr v rails
        set set [join [lmap r $rails {format "%s=1;" $r}] " "]
        if {$fam eq "tdpl"} {
            lappend tb "    DIS=0; EVAL=0; PRE_N=0; #1 $allz #1 PRE_N=1; #1 EVAL=1; #1 $set #1 \$display(\"m $i %b %b\", Y, Y_N);"
        } else {
            lappend tb "    CLK=0; #1 $allz #1 CLK=1; #1 $set #1 \$display(\"m $i %b %b\", Y, Y_N);"
        }
        incr i
    }
    lappend tb "    \$finish;" "  end" "endmodule"
    file mkdir $dir
    set tbf [file join $dir model_tb.v]
    shd::spit $tbf "[join $tb \n]\n"
    set vvp [file join $dir model_tb.vvp]
    shd::run [file join $dir iverilog.log] iverilog -o $vvp $tbf [file join [shd::celldir $c] $c.v]
    set res {}
    foreach line [split [exec vvp -n $vvp] \n] {
        if {[regexp {^m (\d+) (\S) (\S)} $line -> k y yn]} {
            lassign [lindex $vecs $k] v rails
            lappend res [list $v $rails [dict create Y $y Y_N $yn]]
        }
    }
    if {[llength $res] != [llength $vecs]} { shd::die "$c: Verilog model gave [llength $res] of [llength $vecs] answers (see $dir)" }
    return $res
}

# Scenarios (one characterisation cycle each) of a dual-rail cell:
#   {eval RAILS OUT}        all RAILS high before evaluate; OUT falls on EVAL/CLK
#   {data RAILS LATE OUT}   RAILS minus LATE before evaluate, LATE after; OUT falls on LATE
# plus the output that stays high (falls on DIS) for each.
proc char::scenarios {c dir} {
    set tab [model_table $c $dir]
    set full {}
    foreach r $tab { lassign $r v rails out; if {![dict exists $full $v]} { dict set full $v [list $rails $out] } }
    set sc {}
    # evaluate-edge arcs: the first value that makes each output rail fall
    foreach o {Y Y_N} {
        dict for {v ro} $full {
            lassign $ro rails out
            if {[dict get $out $o] eq "0"} {
                set other [expr {$o eq "Y" ? "Y_N" : "Y"}]
                if {[dict get $out $other] ne "1"} { shd::die "$c: model gives $o=0 and $other=[dict get $out $other] for value $v (expected one rail low)" }
                lappend sc [list eval $rails {} $o $other]
                break
            }
        }
    }
    # data arcs: rail p alone completes the pull-down of output o
    set seen {}
    foreach r $tab {
        lassign $r v rails out
        lassign [dict get $full $v] frails fout
        if {[llength $rails] == [llength $frails]} continue
        set late [lindex [lmap x $frails {expr {$x in $rails ? [continue] : $x}}] 0]
        foreach o {Y Y_N} {
            if {[dict get $fout $o] eq "0" && [dict get $out $o] eq "1" && ![dict exists $seen $late,$o]} {
                dict set seen $late,$o 1
                lappend sc [list data $frails $late $o [expr {$o eq "Y" ? "Y_N" : "Y"}]]
            }
        }
    }
    if {[llength $sc] < 2} { shd::die "$c: the Verilog model makes no output rail fall (no arcs)" }
    return $sc
}

# --- the rail that stays high -----------------------------------------------
# While one output rail evaluates the other must stay high, but it floats (the
# pre-charge device is off, its keeper is gated by the falling rail) and dips:
# the falling rail pulls it through their coupling capacitance, and charge
# flows from it into the pull-down nodes under it through the NMOS gated by
# the falling rail until that rail is low enough (shd_tdpl_xor2_x1: down to
# 75 % of VDD, below 80 % for ~150 ps at 1 fF, see phases.md).  What follows every dual-rail
# output is a static shd_inv_x1, so the dip is harmless as long as that
# inverter reads it as a 1: the kept rail must never fall below the
# inverter's VIH (its upper unity-gain point, measured below at the same
# corner), and must be back above 80 % VDD 0.1 ns before the evaluate phase
# ends (DIS rises / CLK falls), where the benches sample it.
proc char::vih {corner dir} {
    variable vihs
    if {[info exists vihs($corner)]} { return $vihs($corner) }
    set cd [sim::corner $corner]
    set vdd [dict get $cd vdd]
    set deck [corner_header shd_inv_x1 $corner]
    lappend deck "VDD vdd 0 $vdd" "VA a 0 0" [sim::inst I [sim::pex shd_inv_x1] {VDD vdd VSS 0 A a Y y}]
    lappend deck ".dc VA 0 $vdd 0.001" ".control" "run" "let g = deriv(v(y))" \
        "meas dc m_vil when g=-1 cross=1" "meas dc m_vih when g=-1 cross=2" "quit" ".endc" ".end"
    set m [run $dir $deck {m_vil m_vih}]
    set v [format %.4f [dict get $m m_vih]]
    if {$v <= [dict get $m m_vil] || $v >= $vdd} { shd::die "$dir: shd_inv_x1 unity-gain points [dict get $m m_vil] / $v V make no sense" }
    set vihs($corner) $v
    return $v
}

# Judge the kept rail of one evaluation (vmin over the evaluate phase, vend
# where it is read); dies on a failure, keeps the worst dip in extra(dip).
proc char::keep_check {var cell corner pt ci rail o vmin vend dir} {
    upvar $var extra
    set vdd [dict get [sim::corner $corner] vdd]
    set vih [vih $corner [file join $dir vih]]
    set at "$cell $corner point $pt cycle $ci"
    if {$vmin < $vih} { shd::die "$at: rail $rail dipped to [format %.3f $vmin] V while $o evaluated, below VIH [format %.3f $vih] V of shd_inv_x1 (see $dir)" }
    if {$vend < 0.8*$vdd} { shd::die "$at: rail $rail at [format %.3f $vend] V when read (0.1 ns before the end of evaluate), below 80 % VDD (see $dir)" }
    lassign $pt s c
    if {![dict exists $extra dip] || $vmin < [dict get $extra dip min]} {
        dict set extra dip [dict create min [format %.4f $vmin] slew $s load $c rail $rail evaluating $o cycle $ci vih $vih]
    }
    if {![dict exists $extra dip_read] || $vend < [dict get $extra dip_read]} { dict set extra dip_read [format %.4f $vend] }
}

# --- deck building ----------------------------------------------------------
# A PWL source from a list of {time level} steps, ramp tr (ns), start level.
proc char::pwl {start steps tr} {
    set pts [list 0 $start]
    set cur $start
    foreach {t l} $steps {
        if {$l == $cur} continue
        lappend pts $t $cur [expr {$t+$tr}] $l
        set cur $l
    }
    set s "PWL("
    # times to 0.1 ps (a %g format would merge the ends of a fast ramp late
    # in a long deck)
    foreach {t v} $pts { append s "[format %.4f $t]n [format %.5g $v] " }
    return "[string trimright $s])"
}

proc char::corner_header {cell corner} {
    set cd [sim::corner $corner]
    return [list "* $cell $corner -- generated by scripts/char ($char::tool)" \
        ".lib cornerMOSlv.lib [dict get $cd lib]" ".temp [dict get $cd temp]" \
        ".include [sim::pex $cell]"]
}

# Run a deck in dir; returns dict of measurements (name -> value), dies on
# ngspice failure or a missing measurement.
# Supply charge: "meas tran NAME integ i(vddK) from=A to=B" is not run as
# written (meas integ sums the Gear-integrated current with the trapezoid
# rule, which loses charge over long steps: 2 fJ of a 2.5 fJ evaluation at
# 1 ns steps).  Each supply used so gets a charge meter instead, a current-
# controlled source into 1 pF that the simulator integrates with its own
# method (charge-conserving at any step), and NAME = C*(v(B) - v(A)), the
# same sign as the integral of i(vddK).
proc char::run {dir deck names} {
    set integ {}
    set d2 {}
    set meters {}
    foreach line $deck {
        if {[regexp {^meas tran (\S+) integ i\((vdd\d+)\) from=(\S+) to=(\S+)$} $line -> n src a b]} {
            lappend d2 "meas tran ${n}_qa find v(q_$src) at=$a" "meas tran ${n}_qb find v(q_$src) at=$b"
            dict set integ $n $src
            if {$src ni $meters} { lappend meters $src }
            continue
        }
        lappend d2 $line
    }
    set deck {}
    foreach line $d2 {
        if {[string match ".options*" $line]} {
            # the meter starts at 0 V (.ic holds it there for the operating
            # point, which may draw microamps: the flip-flop's all-high
            # start does); meas prints 7 digits, so 0.1 aC resolution
            foreach src $meters { lappend deck "Fq_$src 0 q_$src $src 1" "Cq_$src q_$src 0 1p" ".ic v(q_$src)=0" }
        }
        lappend deck $line
    }
    set want {}
    foreach n $names { if {[dict exists $integ $n]} { lappend want ${n}_qa ${n}_qb } else { lappend want $n } }
    set names $want
    file mkdir $dir
    sim::spiceinit $dir
    set sp [file join $dir char.sp]
    shd::spit $sp "[join $deck \n]\n"
    global env
    set env(PDK) ihp-sg13g2
    set here [pwd]; cd $dir
    set rc [catch {exec ngspice -b char.sp >& ngspice.log}]
    cd $here
    set log [file join $dir ngspice.log]
    set meas {}
    foreach line [split [shd::slurp $log] \n] {
        if {[regexp {^(m\S+)\s+=\s+(\S+)} $line -> k v]} { dict set meas $k $v }
    }
    # ngspice prints measurement names in lower case
    set miss {}
    set out {}
    foreach n $names {
        set l [string tolower $n]
        if {![dict exists $meas $l] || ![string is double -strict [dict get $meas $l]]} { lappend miss $n } else { dict set out $n [dict get $meas $l] }
    }
    if {$miss ne ""} {
        set msg "$sp: [llength $miss] measurement(s) failed, e.g. [lrange $miss 0 4] (see $log)"
        # inside char::point an event cut off by its window is retried wider
        if {$char::inpoint} { return -code error -errorcode {CHAR MEAS} $msg }
        shd::die $msg
    }
    if {[regexp -nocase {non-increasing PWL} [shd::slurp $log]]} { shd::die "$sp: a PWL source has non-increasing time points (see $log)" }
    dict for {n src} $integ {
        dict set out $n [expr {1e-12*([dict get $out ${n}_qb] - [dict get $out ${n}_qa])}]
        dict unset out ${n}_qa; dict unset out ${n}_qb
    }
    return $out
}

# Points: list of {slew load} (ns, pF).  Returns per point dict of arcs.
# --- static single-input inverting cell -------------------------------------
proc char::static_deck {cell corner points dir} {
    variable W
    set vdd [dict get [sim::corner $corner] vdd]
    set ports [lindex [sim::ports [sim::pex $cell]] 1]
    set deck [corner_header $cell $corner]
    set names {}
    set meas {}
    # each state is held 5 ns beyond its window: leakage is read in the
    # quiet end (2 to 4 ns after the window)
    set t1 2.0; set t2 [expr {$t1+$W+5}]; set tend [expr {$t2+$W+5}]
    set k 0
    foreach pt $points {
        lassign $pt s cl
        set tr [expr {$s/0.6}]
        lappend deck "VDD$k vdd$k 0 $vdd" "VA$k a$k 0 [pwl 0 [list $t1 $vdd $t2 0] $tr]"
        set map [dict create VDD vdd$k VSS 0 A a$k Y y$k]
        lappend deck [sim::inst D$k [sim::pex $cell] $map] "CL$k y$k 0 ${cl}p"
        set h [expr {$vdd/2}]; set lo [expr {0.2*$vdd}]; set hi [expr {0.8*$vdd}]
        # A rise -> Y fall
        lappend meas "meas tran m${k}_df trig v(a$k) val=$h rise=1 td=[expr {$t1-0.01}]n targ v(y$k) val=$h fall=1 td=${t1}n"
        lappend meas "meas tran m${k}_tf trig v(y$k) val=$hi fall=1 td=${t1}n targ v(y$k) val=$lo fall=1 td=${t1}n"
        lappend meas "meas tran m${k}_ef integ i(vdd$k) from=[expr {$t1-0.5}]n to=[expr {$t2-0.5}]n"
        # A fall -> Y rise
        lappend meas "meas tran m${k}_dr trig v(a$k) val=$h fall=1 td=[expr {$t2-0.01}]n targ v(y$k) val=$h rise=1 td=${t2}n"
        lappend meas "meas tran m${k}_tr trig v(y$k) val=$lo rise=1 td=${t2}n targ v(y$k) val=$hi rise=1 td=${t2}n"
        lappend meas "meas tran m${k}_er integ i(vdd$k) from=[expr {$t2-0.5}]n to=[expr {$tend-0.5}]n"
        lappend names m${k}_df m${k}_tf m${k}_ef m${k}_dr m${k}_tr m${k}_er
        if {$k == 0} {
            lappend meas "meas tran m0_qa integ i(va0) from=${t1}n to=[expr {$t1+$tr+1.0}]n"
            lappend meas "meas tran m0_l1 avg i(vdd0) from=[expr {$t2-3}]n to=[expr {$t2-1}]n"
            lappend meas "meas tran m0_l0 avg i(vdd0) from=[expr {$tend-3}]n to=[expr {$tend-1}]n"
            lappend names m0_qa m0_l1 m0_l0
        }
        incr k
    }
    lappend deck $char::opts [tran $tend] ".control" "run" {*}$meas "quit" ".endc" ".end"
    set m [run $dir $deck $names]
    set res {}
    set k 0
    foreach pt $points {
        lassign $pt s cl
        set cv2 [expr {$cl*1e-12*$vdd*$vdd}]
        # meas integ gives charge (A*s): ngspice time is in seconds
        set ef [expr {-[dict get $m m${k}_ef]*$vdd}]
        set er [expr {-[dict get $m m${k}_er]*$vdd - $cv2}]
        dict set res $k [dict create \
            Y,A,fall [list [dict get $m m${k}_df] [expr {[dict get $m m${k}_tf]}] $ef] \
            Y,A,rise [list [dict get $m m${k}_dr] [expr {[dict get $m m${k}_tr]}] $er]]
        dict for {key v} [dict get $res $k] { inwindow "$cell $corner $key" $pt [lindex $v 0] [lindex $v 1] $dir }
        incr k
    }
    set extra [dict create \
        cap [dict create A [expr {abs([dict get $m m0_qa])/$vdd}]] \
        leak [expr {-$vdd*([dict get $m m0_l1]+[dict get $m m0_l0])/2.0}]]
    return [list $res $extra]
}

# --- dual-rail combinational cell -----------------------------------------
# Cycle plan: list of dicts {start, steps per pin, windows} for the scenarios.
proc char::dual_plan {cell sc vdd} {
    variable Rm; variable W
    set fam [sim::family $cell]
    set pairs [sim::pairs $cell]
    set rails {}
    foreach p $pairs { lappend rails $p ${p}_N }
    # warm-up cycle: the first scenario again
    set cycles [concat [list [lindex $sc 0]] $sc]
    set t 1.0
    set steps {}
    foreach r $rails { dict set steps $r {} }
    set plan {}
    foreach s $cycles {
        lassign $s type on late o other
        set early [expr {$type eq "eval" ? $on : [lsearch -all -inline -not -exact $on $late]}]
        set c0 $t
        set te [expr {$c0 + $W + $Rm + 0.5}]
        set tl [expr {$te + $Rm + 1.0}]
        set td [expr {$tl + $W}]
        if {$fam eq "tdpl"} {
            # c0: the previous discharge ends: EVAL, DIS fall with PRE_N (the
            # rails start rising through the headers as soon as DIS falls, so
            # the pre-charge edge is DIS and PRE_N together); data rails reset
            set ta [expr {$td + $W}]
            set tend [expr {$ta + $Rm + 1.0}]
            dict lappend steps PRE_N $c0 0 [expr {$c0+$W}] $vdd
            dict lappend steps EVAL $c0 0 $te $vdd
            dict lappend steps DIS $c0 0 $td $vdd
            foreach r $rails {
                dict lappend steps $r $c0 0
                if {$r in $early} { dict lappend steps $r [expr {$c0+$Rm+1.0}] $vdd }
                if {$r eq $late} { dict lappend steps $r $tl $vdd }
                dict lappend steps $r $ta $vdd
            }
        } else {
            # SABL: CLK falls at c0 (pre-charge), rises at te (evaluate); the
            # rails fall with CLK
            set tend [expr {$td}]
            dict lappend steps CLK $c0 0 $te $vdd
            foreach r $rails {
                dict lappend steps $r $c0 0
                if {$r in $early} { dict lappend steps $r [expr {$c0+$Rm+1.0}] $vdd }
                if {$r eq $late} { dict lappend steps $r $tl $vdd }
            }
        }
        lappend plan [dict create type $type on $on late $late o $o other $other c0 $c0 te $te tl $tl td $td tend $tend]
        set t $tend
    }
    # one more pre-charge edge closes the last cycle
    if {$fam eq "sabl"} {
        dict lappend steps CLK $t 0
    } else {
        foreach p {PRE_N EVAL DIS} { dict lappend steps $p $t 0 }
    }
    foreach r $rails { dict lappend steps $r $t 0 }
    set t [expr {$t + $Rm + 1.0}]
    return [list $plan $steps $t $rails]
}

proc char::dual_deck {cell corner points dir} {
    set vdd [dict get [sim::corner $corner] vdd]
    set fam [sim::family $cell]
    set sc [scenarios $cell $dir]
    lassign [dual_plan $cell $sc $vdd] plan steps tstop rails
    set ctl [expr {$fam eq "tdpl" ? {PRE_N EVAL DIS} : {CLK}}]
    set init [dict create PRE_N $vdd EVAL $vdd DIS $vdd CLK $vdd]
    set deck [corner_header $cell $corner]
    set meas {}; set names {}
    set h [expr {$vdd/2}]; set lo [expr {0.2*$vdd}]; set hi [expr {0.8*$vdd}]
    set k 0
    foreach pt $points {
        lassign $pt s cl
        set tr [expr {$s/0.6}]
        lappend deck "VDD$k vdd$k 0 $vdd"
        set map [dict create VDD vdd$k VSS 0 Y y$k Y_N yn$k]
        foreach p [concat $ctl $rails] {
            set n [string tolower $p]$k
            set st [expr {[dict exists $init $p] ? [dict get $init $p] : ($fam eq "tdpl" ? $vdd : 0)}]
            lappend deck "V$n $n 0 [pwl $st [dict get $steps $p] $tr]"
            dict set map $p $n
        }
        lappend deck [sim::inst D$k [sim::pex $cell] $map] "CLY$k y$k 0 ${cl}p" "CLYN$k yn$k 0 ${cl}p"
        set ci 0
        foreach cy $plan {
            if {$ci == 0} { incr ci; continue }   ;# warm-up
            dict with cy {}
            set node [dict create Y y$k Y_N yn$k]
            set no [dict get $node $o]; set nh [dict get $node $other]
            set pre [expr {$fam eq "tdpl" ? "pre_n$k" : "clk$k"}]
            set ev [expr {$fam eq "tdpl" ? "eval$k" : "clk$k"}]
            set base m${k}_$ci
            # pre-charge: PRE_N (CLK) fall -> each rail that was low rises
            set rising [expr {$fam eq "tdpl" ? {Y Y_N} : [list [dict get [lindex $plan [expr {$ci-1}]] o]]}]
            foreach r $rising {
                set nr [dict get $node $r]
                lappend meas "meas tran ${base}_pd_$r trig v($pre) val=$h fall=1 td=[expr {$c0-0.01}]n targ v($nr) val=$h rise=1 td=${c0}n"
                lappend meas "meas tran ${base}_pt_$r trig v($nr) val=$lo rise=1 td=${c0}n targ v($nr) val=$hi rise=1 td=${c0}n"
                lappend names ${base}_pd_$r ${base}_pt_$r
            }
            lappend meas "meas tran ${base}_pe integ i(vdd$k) from=${c0}n to=[expr {$te-0.5}]n"
            lappend meas "meas tran ${base}_ee integ i(vdd$k) from=[expr {$te-0.5}]n to=${td}n"
            lappend names ${base}_pe ${base}_ee
            # evaluate: EVAL (CLK) rise or the late rail's rise -> o falls
            set trig [expr {$type eq "eval" ? $ev : "[string tolower $late]$k"}]
            set tt [expr {$type eq "eval" ? $te : $tl}]
            lappend meas "meas tran ${base}_ed trig v($trig) val=$h rise=1 td=[expr {$tt-0.01}]n targ v($no) val=$h fall=1 td=${tt}n"
            lappend meas "meas tran ${base}_et trig v($no) val=$hi fall=1 td=${tt}n targ v($no) val=$lo fall=1 td=${tt}n"
            # the kept rail over the whole evaluate phase (early rails, the
            # evaluate edge, the late rail), and where the next stage reads it
            lappend meas "meas tran ${base}_hold min v($nh) from=${te}n to=${td}n"
            lappend meas "meas tran ${base}_kept find v($nh) at=[expr {$td-0.1}]n"
            lappend names ${base}_ed ${base}_et ${base}_hold ${base}_kept
            if {$fam eq "tdpl"} {
                lappend meas "meas tran ${base}_dd trig v(dis$k) val=$h rise=1 td=[expr {$td-0.01}]n targ v($nh) val=$h fall=1 td=${td}n"
                lappend meas "meas tran ${base}_dt trig v($nh) val=$hi fall=1 td=${td}n targ v($nh) val=$lo fall=1 td=${td}n"
                lappend meas "meas tran ${base}_de integ i(vdd$k) from=${td}n to=${tend}n"
                lappend names ${base}_dd ${base}_dt ${base}_de
            }
            if {$k == 0} {
                # input charge over each pin's rising ramp in this cycle
                if {$ci == 1} {
                    foreach p $ctl {
                        set tp [dict get [dict create PRE_N [expr {$te-$char::Rm-0.5}] EVAL [expr {$te-0.1}] DIS [expr {$td-0.1}] CLK [expr {$te-0.1}]] $p]
                        lappend meas "meas tran ${base}_q_$p integ i(v[string tolower $p]$k) from=${tp}n to=[expr {$tp+$tr+1.0}]n"
                        lappend names ${base}_q_$p
                    }
                }
                if {$type eq "data"} {
                    lappend meas "meas tran ${base}_q_$late integ i(v[string tolower $late]$k) from=${tl}n to=[expr {$tl+$tr+1.0}]n"
                    lappend names ${base}_q_$late
                }
            }
            incr ci
        }
        incr k
    }
    lappend deck $char::opts [tran $tstop] ".control" "run" {*}$meas "quit" ".endc" ".end"
    set m [run $dir $deck $names]
    # --- reduce to arcs ------------------------------------------------------
    # arcs: key "OUT,RELATED,TYPE" -> per point {delay trans energy}
    set res {}
    set extra [dict create cap {} leak 0 scen $sc checks {}]
    set k 0
    foreach pt $points {
        lassign $pt s cl
        set cv2 [expr {$cl*1e-12*$vdd*$vdd}]
        set ci 0
        set arcs {}
        foreach cy $plan {
            if {$ci == 0} { incr ci; continue }
            dict with cy {}
            set base m${k}_$ci
            # the rail that stays high (keep_check: VIH of the next stage's
            # inverter, 80 % VDD when it is read)
            keep_check extra $cell $corner $pt $ci $other $o [dict get $m ${base}_hold] [dict get $m ${base}_kept] $dir
            set rising [expr {$fam eq "tdpl" ? {Y Y_N} : [list [dict get [lindex $plan [expr {$ci-1}]] o]]}]
            set pe [expr {-[dict get $m ${base}_pe]*$vdd - [llength $rising]*$cv2}]
            foreach r $rising {
                # TDPL: PRE_N and DIS fall together; the same table serves both
                foreach rp [expr {$fam eq "tdpl" ? {PRE_N DIS} : {CLK}}] {
                    set key $r,$rp,falling_edge
                    if {![dict exists $arcs $key]} {
                        dict set arcs $key [list [dict get $m ${base}_pd_$r] [dict get $m ${base}_pt_$r] [expr {$pe/[llength $rising]}]]
                    }
                }
            }
            set ee [expr {-[dict get $m ${base}_ee]*$vdd}]
            set rel [expr {$type eq "eval" ? ($fam eq "tdpl" ? "EVAL" : "CLK") : $late}]
            set tt [expr {$type eq "eval" ? "rising_edge" : "combinational"}]
            set key $o,$rel,$tt
            if {![dict exists $arcs $key]} { dict set arcs $key [list [dict get $m ${base}_ed] [dict get $m ${base}_et] $ee] }
            if {$fam eq "tdpl"} {
                set de [expr {-[dict get $m ${base}_de]*$vdd}]
                set key $other,DIS,rising_edge
                if {![dict exists $arcs $key]} { dict set arcs $key [list [dict get $m ${base}_dd] [dict get $m ${base}_dt] $de] }
            }
            if {$k == 0} {
                if {$ci == 1} { foreach p $ctl { dict set extra cap $p [expr {abs([dict get $m ${base}_q_$p])/$vdd}] } }
                if {$type eq "data" && ![dict exists $extra cap $late]} { dict set extra cap $late [expr {abs([dict get $m ${base}_q_$late])/$vdd}] }
            }
            incr ci
        }
        dict for {key v} $arcs { inwindow "$cell $corner $key" $pt [lindex $v 0] [lindex $v 1] $dir }
        dict set res $k $arcs
        incr k
    }
    foreach r $rails { if {![dict exists $extra cap $r]} { dict set extra cap $r 0.0 } }
    return [list $res $extra]
}

# Leakage of a dual-rail cell: mean supply power in two states held 150 ns
# (internal nodes charge through sub-threshold devices for tens of ns, which
# is not leakage): pre-charge (PRE_N=0 / CLK=0) and evaluated with RAILS high.
# (The idle gap PRE_N=1, EVAL=0 leaves the rails floating above VDD, kicked
# by PRE_N; they bleed back into the supply, which is no leakage either.)
proc char::leak_deck {cell corner rails dir} {
    set vdd [dict get [sim::corner $corner] vdd]
    set fam [sim::family $cell]
    set all {}; foreach q [sim::pairs $cell] { lappend all $q ${q}_N }
    set deck [corner_header $cell $corner]
    set tr 0.05
    lappend deck "VDD0 vdd0 0 $vdd"
    set map [dict create VDD vdd0 VSS 0]
    dict for {p d} [pininfo $cell] { if {$d eq "O"} { dict set map $p [string tolower $p]0 } }
    if {$fam eq "tdpl"} {
        set steps [dict create PRE_N {1 0 200 $vdd} EVAL {200 $vdd} DIS {}]
        set init [dict create PRE_N $vdd EVAL 0 DIS 0]
    } else {
        set steps [dict create CLK {200 $vdd}]
        set init [dict create CLK 0]
    }
    foreach q $all { dict set steps $q [expr {$q in $rails ? {201 $vdd} : {}}]; dict set init $q 0 }
    dict for {q st} $steps {
        set n [string tolower $q]0
        lappend deck "V$n $n 0 [pwl [dict get $init $q] [subst $st] $tr]"
        dict set map $q $n
    }
    lappend deck [sim::inst D0 [sim::pex $cell] $map]
    lappend deck $char::opts ".tran 2p 400n 0 1n" ".control" "run" \
        "meas tran m_l0 avg i(vdd0) from=150n to=199n" "meas tran m_l1 avg i(vdd0) from=350n to=399n" "quit" ".endc" ".end"
    set m [run $dir $deck {m_l0 m_l1}]
    return [expr {-$vdd*([dict get $m m_l0]+[dict get $m m_l1])/2.0}]
}

# Setup of a data rail's reset (fall) against the evaluate edge: a rail left
# high from the previous cycle must fall before EVAL (CLK) rises, or it pulls
# down the output rail it feeds.  For each data rail p, a scenario whose value
# does NOT let o fall, with p lingering: its 50 % fall swept against the
# evaluate edge's 50 % in steps of STEP ns; setup = the latest lingering fall
# (relative to the edge, negative = before it) at which the rail o still ends
# evaluate above 80 % VDD and the output that should fall still falls.
# Mid slew (kit index 3) on all pins, mid load.
proc char::setup_deck {cell corner dir} {
    variable Rm; variable W
    set vdd [dict get [sim::corner $corner] vdd]
    set fam [sim::family $cell]
    set tab [model_table $cell $dir]
    lassign [index $corner] slews loads
    set s [lindex $slews 2]; set cl [lindex $loads 2]
    set tr [expr {$s/0.6}]
    fixed_windows $corner $cl $s
    set ctl [expr {$fam eq "tdpl" ? {PRE_N EVAL DIS} : {CLK}}]
    set pairs [sim::pairs $cell]
    set rails {}; foreach p $pairs { lappend rails $p ${p}_N }
    # per rail p: a full value whose output rail o stays high, but where
    # (value's rails + p) makes o fall
    set full {}
    foreach r $tab { lassign $r v rl out; if {![dict exists $full $v]} { dict set full $v [list $rl $out] } }
    set cases {}
    foreach p $rails {
        dict for {v ro} $full {
            lassign $ro rl out
            if {$p in $rl} continue
            foreach o {Y Y_N} {
                if {[dict get $out $o] ne "1"} continue
                # with p lingering high: does p alone plus the others pull o?
                foreach r2 $tab {
                    lassign $r2 v2 rl2 out2
                    if {[llength $rl2] == [llength $pairs] && $p in $rl2 && [dict get $out2 $o] eq "0"} {
                        # p's pair replaced: the rails of rl2 other than p must be in rl
                        set ok 1
                        foreach x $rl2 { if {$x ne $p && $x ni $rl} { set ok 0 } }
                        if {$ok && ![dict exists $cases $p]} { dict set cases $p [list $rl $o [expr {$o eq "Y" ? "Y_N" : "Y"}]] }
                    }
                }
            }
        }
    }
    if {$cases eq ""} { return {} }
    # bisection, all rails in one deck per step: offset lo must pass, hi fail
    set lo {}; set hi {}
    dict for {p cs} $cases { dict set lo $p -2.0; dict set hi $p 4.0 }
    set g [setup_try $cell $corner $dir/ends $cases [concat [dict values $lo] [dict values $hi]] $tr $cl]
    set np [dict size $cases]
    set i 0
    set res {}
    dict for {p cs} $cases {
        if {![lindex $g $i]} { shd::die "$cell $corner: the output is wrong even when rail $p falls 2 ns before the evaluate edge (see $dir/ends)" }
        if {[lindex $g [expr {$i+$np}]]} { dict set res $p [expr {-[dict get $hi $p]}] ; dict unset cases $p }
        incr i
    }
    for {set it 0} {$it < 8 && [dict size $cases]} {incr it} {
        set mids {}
        dict for {p cs} $cases { lappend mids [expr {([dict get $lo $p]+[dict get $hi $p])/2.0}] }
        set g [setup_try $cell $corner $dir/bisect$it $cases $mids $tr $cl]
        set i 0
        dict for {p cs} $cases {
            if {[lindex $g $i]} { dict set lo $p [lindex $mids $i] } else { dict set hi $p [lindex $mids $i] }
            incr i
        }
    }
    # setup = how long before the evaluate edge the rail must have fallen
    # (the last passing offset, rounded to the bisection's 23 ps)
    dict for {p cs} $cases { dict set res $p [format %.4f [expr {-[dict get $lo $p]}]] }
    return $res
}

# One deck: for each offset (cases repeated in order, so 2N offsets run each
# case twice), the lingering rail's 50 % fall at EVAL's 50 % + offset.
# Returns a list of 1 (correct evaluation) / 0.
proc char::setup_try {cell corner dir cases offs tr cl} {
    variable Rm; variable W
    set vdd [dict get [sim::corner $corner] vdd]
    set fam [sim::family $cell]
    set ctl [expr {$fam eq "tdpl" ? {PRE_N EVAL DIS} : {CLK}}]
    set rails {}; foreach q [sim::pairs $cell] { lappend rails $q ${q}_N }
    set deck [corner_header $cell $corner]
    set meas {}; set names {}
    set c0 1.0
    set te [expr {$c0 + $W + $Rm + 0.5}]
    set tl [expr {$te + $Rm + 1.0}]
    set td [expr {$tl + $W}]
    set keys [dict keys $cases]
    set k 0
    set want {}
    foreach off $offs {
        set p [lindex $keys [expr {$k % [llength $keys]}]]
        lassign [dict get $cases $p] rl o other
        # ramps centred (50 %) on their times: EVAL/CLK at te, p at te+off
        set steps {}
        if {$fam eq "tdpl"} {
            dict set steps PRE_N [list $c0 0 [expr {$c0+$W}] $vdd]
            dict set steps EVAL [list [expr {$te-$tr/2}] $vdd]
            dict set steps DIS [list $td $vdd]
        } else {
            dict set steps CLK [list $c0 0 [expr {$te-$tr/2}] $vdd]
        }
        foreach r $rails {
            set st {}
            if {$r eq $p} { set st [list [expr {$te+$off-$tr/2}] 0] }
            if {$r in $rl} { lappend st $tl $vdd }
            dict set steps $r $st
        }
        lappend deck "VDD$k vdd$k 0 $vdd"
        set map [dict create VDD vdd$k VSS 0 Y y$k Y_N yn$k]
        foreach q [concat $ctl $rails] {
            set n [string tolower $q]$k
            set st [expr {$q eq $p || $q in {PRE_N CLK} ? $vdd : 0}]
            lappend deck "V$n $n 0 [pwl $st [dict get $steps $q] $tr]"
            dict set map $q $n
        }
        lappend deck [sim::inst D$k [sim::pex $cell] $map] "CLY$k y$k 0 ${cl}p" "CLYN$k yn$k 0 ${cl}p"
        set node [dict create Y y$k Y_N yn$k]
        lappend meas "meas tran m${k}_keep find v([dict get $node $o]) at=[expr {$td-0.5}]n"
        lappend meas "meas tran m${k}_fall find v([dict get $node $other]) at=[expr {$td-0.5}]n"
        lappend names m${k}_keep m${k}_fall
        incr k
    }
    lappend deck $char::opts [tran [expr {$td+1}]] ".control" "run" {*}$meas "quit" ".endc" ".end"
    set m [run $dir $deck $names]
    set out {}
    for {set i 0} {$i < $k} {incr i} {
        lappend out [expr {[dict get $m m${i}_keep] > 0.8*$vdd && [dict get $m m${i}_fall] < 0.2*$vdd}]
    }
    return $out
}

source [file join [file dirname [info script]] seqlib.tcl]
