# simlib.tcl -- ngspice benches on extracted netlists and the Verilog
# comparison, shared by bench.tcl and the characterisation scripts.
namespace eval sim {
    # corner name -> model section, supply, temperature
    variable corners {
        typ  {lib mos_tt vdd 1.20 temp 25}
        slow {lib mos_ss vdd 1.08 temp 125}
    }
    # dual-rail cycle: 9 ns, three 3 ns phases (see README "Phases")
    variable T 9.0
    variable edge 0.05
}

# The kit's .spiceinit (OSDI models, source path) beside a deck, with ngspice
# kept to one thread: make already runs one job per core, and two model
# threads per job cost 50 % more CPU for 20 % less wall time (measured).
proc sim::spiceinit {dir} {
    set src [file join [shd::kit] libs.tech ngspice .spiceinit]
    shd::spit [file join $dir .spiceinit] "[shd::slurp $src]\nset num_threads=1\n"
}

proc sim::corner {name} {
    variable corners
    if {![dict exists $corners $name]} { shd::die "unknown corner '$name' (expected: [dict keys $corners])" }
    dict get $corners $name
}

# Family of a cell from its name.
proc sim::family {cell} {
    if {[string match shd_tdpl_* $cell]} { return tdpl }
    if {[string match shd_sabl_* $cell]} { return sabl }
    if {[string match shd_inv_* $cell]}  { return static }
    return other
}

# Data input pairs (true rail names) of a dual-rail cell, from its schematic.
proc sim::pairs {cell} {
    set pins [shd::cdlpins $cell]
    set out {}
    foreach p $pins {
        if {[regexp {^[A-D]$} $p] && "${p}_N" in $pins} { lappend out $p }
    }
    return $out
}

# Linear de Bruijn sequence over k symbols, order 2: every ordered pair
# (previous, next) appears exactly once; length k*k+1.
proc sim::debruijn {k} {
    if {$k == 1} { return {0 0} }
    set a [lrepeat [expr {2*$k}] 0]
    set seq {}
    proc db {t p k} {
        upvar a a seq seq
        if {$t > 2} {
            if {2 % $p == 0} { for {set j 1} {$j <= $p} {incr j} { lappend seq [lindex $a $j] } }
        } else {
            lset a $t [lindex $a [expr {$t-$p}]]
            db [expr {$t+1}] $p $k
            for {set j [expr {[lindex $a [expr {$t-$p}]]+1}]} {$j < $k} {incr j} {
                lset a $t $j
                db [expr {$t+1}] $t $k
            }
        }
    }
    db 1 1 $k
    lappend seq [lindex $seq 0]
    return $seq
}

proc sim::pex {cell} {
    set f [shd::builddir cells $cell ext ctx_$cell.pex.spice]
    if {![file exists $f]} { shd::die "$f: no extracted netlist (run the extract step for $cell)" }
    return $f
}

# Ports of the first .subckt in an extracted netlist.
proc sim::ports {file} {
    foreach line [split [shd::slurp $file] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} { return [list $name $ports] }
    }
    shd::die "$file: no .subckt line"
}

# Instance line: pin names mapped to bench nodes (pins absent from map -> error).
proc sim::inst {iname file map} {
    lassign [ports $file] sub ports
    set nodes {}
    foreach p $ports {
        if {![dict exists $map $p]} { shd::die "$file: pin $p of $sub has no connection in the bench" }
        lappend nodes [dict get $map $p]
    }
    return "X$iname $nodes $sub"
}

proc sim::pwl {points} {
    set s "PWL("
    foreach {t v} $points { append s "[format %.6g $t]n [format %.6g $v] " }
    return "[string trimright $s])"
}

# Load capacitors on a dual-rail output pair.
proc sim::loads {kind y yn} {
    # asserted rail (Y): 4 fF to VDD, 1.5 fF to VSS; negated (Y_N): 0.5 fF, 1 fF
    set ca {4 1.5}; set cn {0.5 1}
    switch -- $kind {
        case   {}
        swap   { lassign [list $cn $ca] ca cn }
        double { set ca {8 3}; set cn {1 2} }
        default { shd::die "unknown load set '$kind' (expected case, swap or double)" }
    }
    return [join [list \
        "CL1 $y vdd [lindex $ca 0]f" "CL2 $y 0 [lindex $ca 1]f" \
        "CL3 $yn vdd [lindex $cn 0]f" "CL4 $yn 0 [lindex $cn 1]f"] \n]
}

# Control sources of a family, cycle T (ns).
proc sim::controls {family vdd} {
    variable T; variable edge
    set e ${edge}n
    switch -- $family {
        tdpl {
            # pre-charge 0.1-2.9, evaluate 3.1-8.9, discharge 6.1-8.9 (EVAL held)
            return [join [list \
                "VPRE pre_n 0 PULSE($vdd 0 0.1n $e $e 2.75n ${T}n)" \
                "VEVAL eval 0 PULSE(0 $vdd 3.1n $e $e 5.75n ${T}n)" \
                "VDIS dis 0 PULSE(0 $vdd 6.1n $e $e 2.75n ${T}n)"] \n]
        }
        sabl {
            # pre-charge while CLK=0 (0-3.1), evaluate while CLK=1 (3.1-8.9)
            return "VCLK clk 0 PULSE(0 $vdd 3.1n $e $e 5.75n ${T}n)"
        }
    }
}

# Sample times within a cycle (ns after cycle start), by family.
proc sim::samples {family} {
    switch -- $family {
        tdpl    { return {pre 2.8 eval 6.0 dis 8.8} }
        sabl    { return {pre 2.8 eval 8.8} }
        static  { return {out 1.9} }
    }
}

# Bit j of value v for input pair index j (pair 0 is the most significant).
proc sim::bit {v j n} { expr {($v >> ($n-1-$j)) & 1} }

# Build, run and judge the bench.  Returns a dict (see bench.tcl).
proc sim::bench {cell corner loadset} {
    variable T; variable edge
    set per $T
    set cd [corner $corner]
    set vdd [dict get $cd vdd]
    set fam [family $cell]
    set dir [shd::builddir sim $cell ${corner}_$loadset]
    file delete -force $dir
    file mkdir $dir
    set kit [shd::kit]
    spiceinit $dir
    set deck {}
    lappend deck "* $cell $corner $loadset -- generated by scripts/sim/bench.tcl"
    lappend deck ".lib cornerMOSlv.lib [dict get $cd lib]"
    lappend deck ".temp [dict get $cd temp]"
    lappend deck "VDD vdd 0 $vdd" "VDUT vddd 0 $vdd"
    set incs [list [pex $cell]]
    switch -- $fam {
        tdpl - sabl {
            set pairs [pairs $cell]
            set n [llength $pairs]
            set seq [debruijn [expr {1 << $n}]]
            set seq [linsert $seq 0 [lindex $seq 0]]   ;# warm-up cycle
            set drv shd_${fam}_inv_x1
            set inv shd_inv_x1
            lappend incs [pex $drv] [pex $inv]
            lappend deck [controls $fam $vdd]
            set ctl [expr {$fam eq "tdpl" ? {PRE_N pre_n EVAL eval DIS dis} : {CLK clk}}]
            set j 0
            foreach p $pairs {
                set lp [string tolower $p]
                # ideal inputs of the driver: the rail of the value rises 0.1 ns
                # into evaluate and falls when the driver would return to zero
                foreach rail {1 0} node [list i_$lp i_${lp}_n] {
                    set pts {0 0}
                    for {set c 0} {$c < [llength $seq]} {incr c} {
                        set t0 [expr {$c*$per}]
                        if {[bit [lindex $seq $c] $j $n] == $rail} {
                            set tr [expr {$t0+3.2}]
                            set tf [expr {$t0 + ($fam eq "tdpl" ? 6.2 : 8.95)}]
                            lappend pts $tr 0 [expr {$tr+$edge}] $vdd $tf $vdd [expr {$tf+$edge}] 0
                        }
                    }
                    lappend deck "VI$node $node 0 [pwl $pts]"
                }
                set m [dict merge $ctl [list A i_$lp A_N i_${lp}_n Y d_$lp Y_N d_${lp}_n VDD vdd VSS 0]]
                lappend deck [inst D$lp [pex $drv] $m]
                # DUT.A = inv(drv.Y), DUT.A_N = inv(drv.Y_N): the DUT sees the value
                lappend deck [inst I$lp [pex $inv] [list A d_$lp Y $lp VDD vdd VSS 0]]
                lappend deck [inst I${lp}n [pex $inv] [list A d_${lp}_n Y ${lp}_n VDD vdd VSS 0]]
                incr j
            }
            set m [dict merge $ctl [list Y y Y_N y_n VDD vddd VSS 0]]
            foreach p $pairs { dict set m $p [string tolower $p]; dict set m ${p}_N [string tolower $p]_n }
            lappend deck [inst DUT [pex $cell] $m]
            lappend deck [loads $loadset y y_n]
            set outs {Y y Y_N y_n}
            set ins {}
            foreach p $pairs { lappend ins [string tolower $p] [string tolower $p]_n }
        }
        static {
            set seq {0 0 1 1 0}
            set seq [linsert $seq 0 0]
            set per 2.0
            set pts {0 0}
            for {set c 0} {$c < [llength $seq]} {incr c} {
                set v [expr {[lindex $seq $c] ? 0 : $vdd}]
                lappend pts [expr {$c*$per+0.1}] [lindex $pts end] [expr {$c*$per+0.1+$edge}] $v
            }
            lappend deck "VIN i_a 0 [pwl $pts]"
            lappend incs [pex shd_inv_x1]
            lappend deck [inst DRV [pex shd_inv_x1] [list A i_a Y a VDD vdd VSS 0]]
            lappend deck [inst DUT [pex $cell] [list A a Y y VDD vddd VSS 0]]
            lappend deck "CL1 y 0 2f"
            set outs {Y y}
            set ins {a}
            set pairs {A}
        }
        default { shd::die "$cell: no combinational bench for family '$fam'" }
    }
    set incs [lsort -unique $incs]
    set deck [linsert $deck 2 {*}[lmap f $incs {format ".include %s" $f}]]
    set ncyc [llength $seq]
    set stop [expr {$ncyc*$per}]
    lappend deck ".tran 5p ${stop}n"
    lappend deck ".control" "run" "let p = -v(vddd)*i(vdut)"
    set smp [samples $fam]
    for {set c 0} {$c < $ncyc} {incr c} {
        set t0 [expr {$c*$per}]
        lappend deck "meas tran e$c integ p from=${t0}n to=[expr {$t0+$per}]n"
        foreach {ph ts} $smp {
            foreach {o node} $outs {
                lappend deck "meas tran s_${c}_${ph}_$node find v($node) at=[expr {$t0+$ts}]n"
            }
        }
    }
    set wr [lmap nd [concat [dict values $outs] $ins] {format "v(%s)" $nd}]
    if {$fam ne "static"} { lappend wr "v(eval)" }
    if {$fam eq "sabl"} { set wr [lreplace $wr end end "v(clk)"] }
    lappend deck "set wr_singlescale" "linearize" "wrdata [file join $dir wave.txt] $wr"
    lappend deck "quit" ".endc" ".end"
    set sp [file join $dir bench.sp]
    shd::spit $sp "[join $deck \n]\n"
    set log [file join $dir ngspice.log]
    global env
    set env(PDK) ihp-sg13g2
    set here [pwd]; cd $dir
    set rc [catch {exec ngspice -b bench.sp >& $log}]
    cd $here
    set txt [shd::slurp $log]
    set meas {}
    foreach line [split $txt \n] {
        if {[regexp {^(e\d+|s_\S+)\s+=\s+(\S+)} $line -> k v]} { dict set meas $k $v }
    }
    if {![dict exists $meas e0]} { shd::die "$sp: ngspice gave no measurements, see $log" }

    # --- Verilog model, same sequence ------------------------------------
    set model [verilog $cell $fam $pairs $seq $dir]

    # --- judge --------------------------------------------------------------
    set fail {}
    set compared 0
    set lo [expr {0.2*$vdd}]; set hi [expr {0.8*$vdd}]
    for {set c 0} {$c < $ncyc} {incr c} {
        foreach {ph ts} $smp {
            foreach {o node} $outs {
                set v [dict get $meas s_${c}_${ph}_$node]
                set got [expr {$v > $hi ? 1 : ($v < $lo ? 0 : "x")}]
                set want [dict get $model $c $ph $o]
                incr compared
                if {$got ne $want} { lappend fail "cycle $c $ph: $o = [format %.3f $v] V ($got), model says $want" }
                if {$fam eq "tdpl" && $ph eq "dis" && $v > 0.1*$vdd} {
                    lappend fail "cycle $c after discharge: $o = [format %.3f $v] V, above 10% of VDD"
                }
            }
        }
    }
    # energy per transition; cycle 0 is the warm-up and cycle 1 repeats its
    # value, so the de Bruijn pairs are cycles 2..end, each exactly once
    set trans {}
    for {set c 2} {$c < $ncyc} {incr c} {
        lappend trans "[lindex $seq [expr {$c-1}]]>[lindex $seq $c]" [expr {[dict get $meas e$c]*1e15}]
    }
    set es [dict values $trans]
    set emin [tcl::mathfunc::min {*}$es]; set emax [tcl::mathfunc::max {*}$es]
    set mean [expr {[tcl::mathop::+ {*}$es]/double([llength $es])}]
    set var 0.0
    foreach e $es { set var [expr {$var + ($e-$mean)**2}] }
    set sd [expr {sqrt($var/[llength $es])}]
    set delay [delays $dir $fam $outs $ins $per $ncyc $vdd]
    return [dict create cell $cell corner $corner loads $loadset family $fam \
        vdd $vdd period $per seq $seq transitions $trans emean $mean emin $emin emax $emax \
        de [expr {$emax-$emin}] ned [expr {$emax > 0 ? ($emax-$emin)/$emax : 0}] \
        nsd [expr {$mean > 0 ? $sd/$mean : 0}] delay $delay compared $compared failures $fail]
}

# Run the cell's Verilog model in Icarus over the same cycles; returns
# dict cycle -> phase -> output -> 0/1/x.
proc sim::verilog {cell fam pairs seq dir} {
    set v [file join [shd::celldir $cell] $cell.v]
    if {![file exists $v]} { shd::die "$v: no Verilog model" }
    set n [llength $pairs]
    set tb {}
    lappend tb "`timescale 1ns/1ps" "module tb;"
    set regs {}
    foreach p $pairs { lappend regs $p ${p}_N }
    set conn {}
    foreach p $regs { lappend conn ".$p\($p\)" }
    switch -- $fam {
        tdpl   { lappend regs PRE_N EVAL DIS; lappend conn .PRE_N(PRE_N) .EVAL(EVAL) .DIS(DIS) .Y(Y) .Y_N(Y_N) }
        sabl   { lappend regs CLK; lappend conn .CLK(CLK) .Y(Y) .Y_N(Y_N) }
        static { set regs A; set conn {.A(A) .Y(Y)} }
    }
    lappend tb "  reg [join $regs ,];" "  wire Y, Y_N;" "  $cell dut([join $conn ,]);"
    lappend tb "  initial begin"
    set c 0
    foreach val $seq {
        set ones {}; set zero {}
        for {set j 0} {$j < $n} {incr j} {
            set p [lindex $pairs $j]
            if {[bit $val $j $n]} { lappend ones "$p=1;"; lappend zero "$p=0;" } else { lappend ones "${p}_N=1;"; lappend zero "${p}_N=0;" }
        }
        set allz [join [lmap p $pairs {format "%s=0; %s_N=0;" $p $p}] " "]
        set allh [join [lmap p $pairs {format "%s=1; %s_N=1;" $p $p}] " "]
        switch -- $fam {
            tdpl {
                lappend tb "    PRE_N=0; EVAL=0; DIS=0; #1 $allz #1 \$display(\"s $c pre %b %b\", Y, Y_N);"
                lappend tb "    PRE_N=1; #1 EVAL=1; #1 [join $ones { }] #1 \$display(\"s $c eval %b %b\", Y, Y_N);"
                lappend tb "    DIS=1; #1 $allh #1 \$display(\"s $c dis %b %b\", Y, Y_N); EVAL=0; DIS=0; #1;"
            }
            sabl {
                lappend tb "    CLK=0; #1 $allz #1 \$display(\"s $c pre %b %b\", Y, Y_N);"
                lappend tb "    CLK=1; #1 [join $ones { }] #1 \$display(\"s $c eval %b %b\", Y, Y_N);"
            }
            static {
                lappend tb "    A=$val; #1 \$display(\"s $c out %b\", Y);"
            }
        }
        incr c
    }
    lappend tb "    \$finish;" "  end" "endmodule"
    set tbf [file join $dir tb.v]
    shd::spit $tbf "[join $tb \n]\n"
    set vvp [file join $dir tb.vvp]
    shd::run [file join $dir iverilog.log] iverilog -o $vvp $tbf $v
    set out [exec vvp -n $vvp]
    set res {}
    foreach line [split $out \n] {
        if {[regexp {^s (\d+) (\w+) (\S+)(?: (\S+))?} $line -> cy ph y yn]} {
            dict set res $cy $ph Y $y
            if {$yn ne ""} { dict set res $cy $ph Y_N $yn }
        }
    }
    return $res
}

# Mean data-to-output delay (ps): from the latest DUT input rail rising
# through VDD/2 before an output rail falls through VDD/2, to that fall.
proc sim::delays {dir fam outs ins T ncyc vdd} {
    set f [file join $dir wave.txt]
    if {![file exists $f]} { return 0 }
    set cols [concat [dict values $outs] $ins]
    set half [expr {$vdd/2.0}]
    set prev {}
    set cross {}
    foreach line [split [shd::slurp $f] \n] {
        if {[llength $line] < 2} continue
        set t [lindex $line 0]
        set vals [lrange $line 1 end]
        if {$prev ne ""} {
            lassign $prev tp vp
            for {set i 0} {$i < [llength $cols]} {incr i} {
                set a [lindex $vp $i]; set b [lindex $vals $i]
                if {($a - $half)*($b - $half) < 0} {
                    set tc [expr {$tp + ($t-$tp)*($half-$a)/($b-$a)}]
                    lappend cross [list [lindex $cols $i] [expr {$b > $a ? "r" : "f"}] $tc]
                }
            }
        }
        set prev [list $t $vals]
    }
    set ds {}
    set outnodes [dict values $outs]
    foreach x $cross {
        lassign $x node dirn tc
        if {$node ni $outnodes || $dirn ne "f"} continue
        set ref ""
        foreach y $cross {
            lassign $y n2 d2 t2
            if {$n2 in $ins && $d2 eq "r" && $t2 < $tc && $t2 > $tc - 2e-9} { set ref $t2 }
        }
        if {$ref ne "" && $fam ne "static"} { lappend ds [expr {($tc-$ref)*1e12}] }
    }
    if {$fam eq "static"} {
        foreach x $cross {
            lassign $x node dirn tc
            if {$node ne "y"} continue
            foreach y $cross { lassign $y n2 d2 t2; if {$n2 eq "a" && $t2 < $tc && $t2 > $tc-1e-9} { set ref $t2 } }
            if {[info exists ref]} { lappend ds [expr {($tc-$ref)*1e12}] }
        }
    }
    if {$ds eq ""} { return 0 }
    return [expr {[tcl::mathop::+ {*}$ds]/double([llength $ds])}]
}
