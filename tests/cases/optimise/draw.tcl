# ============================================================================
# draw.tcl : stand-in for the macro level's drawing worker
# ============================================================================
# The task's record is a dict of stand-in figures: the netlist written
# carries pae and slope as parameters, and fail = 1 fails the drawing.
source [file join [file dirname [file normalize [info script]]] .. .. .. sizer workers.tcl]

set task [::classe::workers::task [lindex $argv 0]]
set record [dict get $task record]
if {[dict get $record fail]} {
    puts stderr "stand-in: layout step failed"
    exit 1
}
set path [file join [dict get $task folder] classe_pa.spice]
set handle [open $path w]
puts $handle "* stand-in extraction"
puts $handle ".param pae_stand = [dict get $record pae]"
puts $handle ".param slope = [dict get $record slope]"
puts $handle ".subckt load a b"
puts $handle "R1 a b [dict get $record pae]k"
puts $handle ".ends"
close $handle
puts [list netlist $path area_um2 [dict get $record area] seconds 0]
