# ============================================================================
# worker.tcl : stand-in worker for the pool tests
# ============================================================================
# The task gives the reply, the exit status and its message, an optional
# pause in ms, and an optional shared folder in which running workers leave
# a marker, so that the reply can say how many ran at once.

set handle [open [lindex $argv 0] r]
set task [lindex [read $handle] 0]
close $handle
dict with task {}

set reply [dict get $task reply]
if {[info exists shared]} {
    set marker [file join $shared [pid]]
    close [open $marker w]
    after $pause
    set reply [list together [llength [glob -directory $shared *]]]
    file delete $marker
} elseif {[info exists pause]} {
    after $pause
}

if {$status != 0} {
    puts stderr $message
    exit $status
}
puts $reply
