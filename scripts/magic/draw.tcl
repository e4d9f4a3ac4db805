# draw.tcl -- run one cell's drawing script and save its .mag.
# Run: SCRIPT=cells/<cell>/<cell>.tcl OUTDIR=<dir> magic -dnull -noconsole -rcfile <kit rc> draw.tcl
source [file join [file dirname [info script]] shd_layout.tcl]
source [file join [file dirname [info script]] shd_channel.tcl]
set script $env(SCRIPT)
if {![file readable $script]} { puts stderr "error: $script: no such drawing script"; exit 1 }
# shd::finish saves into the script's folder unless OUTDIR redirects it.
proc shd::outdir {d} { global env; expr {[info exists env(OUTDIR)] ? $env(OUTDIR) : $d} }
if {[catch {source $script} err]} {
    puts stderr "error: $script: $err"; exit 1
}
quit -noprompt
