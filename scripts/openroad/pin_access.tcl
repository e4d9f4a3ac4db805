# pin_access.tcl -- can a router reach every signal pin of one cell?
# Run: openroad -exit -no_init scripts/openroad/pin_access.tcl
# (driven by tests/pin_access.tcl, which writes the netlist and reads the log)
# Environment:
#   PA_LEF   our library LEF (defines CoreSite)
#   PA_V     Verilog of pa_top: four instances u0..u3 of PA_CELL, every
#            signal pin of each on its own top-level port
#   PA_CELL  the cell;  PA_DIR  output folder
# The four instances take the four orientations a placer may give a cell
# (R0, MY in an R0 row; MX, R180 in a flipped row): TritonRoute computes
# access points per master and orientation.  Then the block's own router
# settings (Metal2-Metal5) route every pin to its port.  TritonRoute stops
# with DRT-0073 on a pin without an access point; we also write what it
# leaves unrouted and its DRC count, so a pin it reaches only illegally fails.
set dir $env(PA_DIR)
file mkdir $dir
set kit $env(PDK_ROOT)/ihp-sg13g2
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $env(PA_LEF)
read_verilog $env(PA_V)
link_design pa_top

set db [ord::get_db]
set m [$db findMaster $env(PA_CELL)]
if {$m eq "NULL"} { error "pin_access.tcl: no master $env(PA_CELL) in $env(PA_LEF)" }
set u [[ord::get_db_block] getDbUnitsPerMicron]
set w [expr {[$m getWidth]/double($u)}]
# two cells per row, 4.8 um apart and from the core edge (room for the
# router around them, as in a block at 35% use), in rows 1 (MX) and 2 (R0)
# of four
set gap 4.80
set cw [expr {ceil((2*$w + 3*$gap)/0.48)*0.48}]
set ch [expr {4*3.78}]
set x0 10.08; set y0 11.34
initialize_floorplan -site CoreSite \
    -die_area [list 0 0 [expr {2*$x0+$cw}] [expr {2*$y0+$ch}]] \
    -core_area [list $x0 $y0 [expr {$x0+$cw}] [expr {$y0+$ch}]]
foreach l {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $l -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
# row 0 of initialize_floorplan is R0, row 1 MX, and so on
set xa [expr {$x0 + $gap}]
set xb [expr {$x0 + 2*$gap + ceil($w/0.48)*0.48}]
foreach {i x row o} [list 0 $xa 2 R0 1 $xb 2 MY 2 $xa 1 MX 3 $xb 1 R180] {
    place_inst -name u$i -location [list $x [expr {$y0 + $row*3.78}]] -orientation $o -status FIRM
}
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 1.0
set_routing_layers -signal Metal2-Metal5
global_route -allow_congestion
detailed_route -output_drc $dir/drt.rpt -droute_end_iter 64

# after the route: every net has wires, and the DRC count
set fh [open $dir/result.txt w]
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[$net getWire] eq "NULL"} { puts $fh "unrouted [$net getName]" }
}
set drc 0
if {[file exists $dir/drt.rpt]} {
    set f [open $dir/drt.rpt]; set t [read $f]; close $f
    set drc [regexp -all -line {^\s*violation type:} $t]
}
puts $fh "route_drc $drc"
puts $fh "done"
close $fh
