# views.tcl -- the layout views of one cell from its committed .mag:
# <cell>.gds (kit GDS layers via Magic's cifoutput) and <cell>.lef (pins on
# their labelled shapes only, the rest as OBS).
# Run: CELL=<name> MAG=<path.mag> OUT=<dir> magic -dnull -noconsole -rcfile <kit rc> views.tcl
set cell $env(CELL)
set mag  [file normalize $env(MAG)]
set out  [file normalize $env(OUT)]
proc die {msg} { puts stderr "error: $msg"; exit 1 }
if {![file readable $mag]} { die "$mag: no such .mag file" }
# Magic loads what it can of a damaged file and carries on; refuse it first.
set fh [open $mag r]; set lines [split [read $fh] \n]; close $fh
if {[lindex $lines 0] ne "magic"} { die "$mag: line 1: not a Magic layout" }
set n 0
foreach line $lines {
    incr n
    if {$line eq "" || [regexp {^(magic|<< [a-z0-9_]+ >>|tech \S+|magscale \d+ \d+|timestamp \d+|rect -?\d+ -?\d+ -?\d+ -?\d+|rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ -?\d+ \S+|port \d+ \S+( \S+)*|string \S+ .*)$} $line]} continue
    die "$mag: line $n: malformed ($line)"
}
file mkdir $out
cd $out
if {[catch {load [file rootname $mag]} err]} { die "$mag: $err" }
if {[cellname list self] ne $cell} { die "$mag: top cell is '[cellname list self]', expected '$cell'" }
if {[catch {property FIXED_BBOX} bb] || $bb eq ""} { die "$mag: no FIXED_BBOX property (malformed or not a Shadrail cell)" }
select top cell
# Magic's own DRC count is informative only; the kit deck judges.
drc check; drc catchup
puts "magic-drc $cell [drc list count total]"
gds write $cell.gds.tmp
file rename -force $cell.gds.tmp $cell.gds
lef write $cell.lef -pinonly
puts "views $cell done"
quit -noprompt
