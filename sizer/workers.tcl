# ============================================================================
# workers.tcl : process pool of the tool's ngspice runs
# ============================================================================

namespace eval ::classe::workers {
    variable results
    variable running 0
    variable most    8
    variable start   [clock milliseconds]
}

# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------
# One line on stderr as a step, corner or search round ends, with the
# seconds since the package was loaded. stdout keeps the figures alone.
proc ::classe::workers::progress {text} {
    variable start
    puts stderr [format "%7.1f s  %s" [expr {([clock milliseconds] - $start) / 1000.0}] $text]
    flush stderr
}

# ----------------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------------
# Each task is a dict with its own folder. The task is written to
# FOLDER/task.tcl and COMMAND is run with that path appended, at most
# WORKERS at a time. A worker prints a dict on stdout and exits 0, or
# exits non-zero with its message on stderr. Returns one entry a task, in
# task order: the worker's dict, or error and a message. With a label, a
# progress line is printed as each tenth of the tasks ends.
proc ::classe::workers::run {tasks workers command {label ""}} {
    variable results
    variable running
    variable most
    if {![::classe::record::whole $workers] || $workers < 1 || $workers > $most} {
        error "workers: workers must be 1 to $most, not $workers"
    }

    # Every folder is checked before the first worker starts, because a
    # clash found later would leave earlier workers running into the next
    # call's results.
    foreach task $tasks {
        if {![dict exists $task folder]} {
            error "workers: a task has no folder"
        }
        if {[file exists [dict get $task folder]]} {
            error "workers: [dict get $task folder] already exists"
        }
    }
    array unset results
    set running 0
    set next 0
    set total [llength $tasks]
    set reported 0

    while {$next < $total || $running > 0} {
        while {$running < $workers && $next < $total} {
            set task [lindex $tasks $next]
            set folder [dict get $task folder]
            file mkdir $folder
            set path [file join $folder task.tcl]
            set handle [open $path w]
            puts $handle [list $task]
            close $handle
            set pipe [open |[concat $command [list $path 2> [file join $folder worker.err]]] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list ::classe::workers::collect $pipe $next $folder]
            incr running
            incr next
        }
        vwait ::classe::workers::running
        set ended [expr {$next - $running}]
        if {$label ne "" && $ended * 10 / $total > $reported * 10 / $total} {
            progress "$label: $ended of $total runs"
            set reported $ended
        }
    }

    set list {}
    for {set index 0} {$index < $total} {incr index} {
        lappend list $results($index)
    }
    return $list
}

proc ::classe::workers::collect {pipe index folder} {
    variable results
    variable running
    append results(text$index) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set text [string trim $results(text$index)]
    unset results(text$index)
    if {[catch {close $pipe}]} {
        set message [string trim [::classe::spice::slurp [file join $folder worker.err]]]
        set results($index) [dict create error [expr {$message eq "" ? "worker failed" : $message}]]
    } elseif {[catch {dict size $text} size] || $size == 0} {
        set results($index) [dict create error "worker output unparsed: [string range $text 0 200]"]
    } else {
        set results($index) $text
    }
    incr running -1
}

# A task file as a worker reads it.
proc ::classe::workers::task {path} {
    set handle [open $path r]
    set task [lindex [read $handle] 0]
    close $handle
    return $task
}

# ----------------------------------------------------------------------------
# Command worker
# ----------------------------------------------------------------------------
# tclsh sizer/workers.tcl command TASK: the task's argv run in the caller's
# folder, its output in the task's FOLDER/output.log. Prints the exit
# status, which the caller judges: signoff sim, for one, exits 1 when a row
# is missed.
if {[info exists argv0] && [file tail $argv0] eq "workers.tcl"} {
    source [file join [file dirname [file normalize [info script]]] record.tcl]
    source [file join [file dirname [file normalize [info script]]] spice.tcl]
    if {[lindex $argv 0] eq "command" && [llength $argv] == 2} {
        if {[catch {
            set task [::classe::workers::task [lindex $argv 1]]
            set status [::classe::spice::status {*}[dict get $task argv] \
                > [file join [dict get $task folder] output.log] 2>@1]
        } message]} {
            puts stderr $message
            exit 1
        }
        puts [list status $status]
        exit 0
    }
    puts stderr "usage: tclsh sizer/workers.tcl command TASK"
    exit 2
}
