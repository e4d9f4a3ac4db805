#!/usr/bin/env tclsh
# cdl2spice.tcl -- the same hand-written schematic, in the dialect netgen
# compares against Magic's extraction: M-lines (KLayout's deck needs them)
# become X-calls of the kit's sg13_lv_* subcircuits, and .INCLUDEs are
# inlined.  Usage: tclsh cdl2spice.tcl in.cdl out.spice
proc convert {path} {
    if {[catch {open $path r} fh]} { puts stderr "cdl2spice: $path: cannot read"; exit 1 }
    set out ""
    foreach line [split [read $fh] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> inc]} {
            set inc [string trim $inc {"'}]
            if {[file pathtype $inc] ne "absolute"} { set inc [file join [file dirname $path] $inc] }
            append out [convert $inc]
        } elseif {[regexp -nocase {^(M\S*)\s+(.*)$} $line -> name rest]} {
            append out "X$name $rest\n"
        } else {
            append out "$line\n"
        }
    }
    close $fh
    return $out
}
lassign $argv in outp
set txt [convert $in]
set fh [open $outp.tmp w]; puts -nonewline $fh $txt; close $fh
file rename -force $outp.tmp $outp
