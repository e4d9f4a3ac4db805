# cell_lef.tcl -- the LEF view of one cell for the library LEF (Magic).
# Run: CELL=<name> MAG=<path.mag> OUT=<file.lef> magic -dnull -noconsole -rcfile <kit rc> cell_lef.tcl
# Unlike `lef write -pinonly` (scripts/magic/views.tcl), a pin here carries
# every Metal1/Metal2 shape connected to its label (Magic's connectivity):
# an output rail's Metal2 strap is part of the pin, not an obstruction the
# router must keep 0.21 um away from (which left some output pins with no
# legal Via1, see reports/block.md).  scripts/lef/merge.tcl moves the GatPoly
# pin shapes Magic adds into OBS.
set cell $env(CELL)
set mag [file normalize $env(MAG)]
set out [file normalize $env(OUT)]
proc die {msg} { puts stderr "cell_lef.tcl: $msg"; quit -noprompt; exit 1 }
if {![file readable $mag]} { die "$mag: no such .mag file" }
file mkdir [file dirname $out]
cd [file dirname $out]
if {[catch {load [file rootname $mag]} err]} { die "$mag: $err" }
if {[cellname list self] ne $cell} { die "$mag: top cell is '[cellname list self]', expected '$cell'" }
select top cell
lef write [file rootname $out]
puts "cell_lef $cell done"
quit -noprompt
