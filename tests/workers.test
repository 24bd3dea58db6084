# ============================================================================
# workers.test : process pool of the tool
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
foreach file {record.tcl spice.tcl workers.tcl} {
    source [file join $::support::root sizer $file]
}

set command [list [info nameofexecutable] [file join $::support::cases workers worker.tcl]]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted: $message"
    }
    if {![regexp -- $pattern $message]} {
        return "message does not match '$pattern': $message"
    }
    return ""
}

proc task {folder args} {
    return [dict merge [dict create folder $folder reply {value 1} status 0 message ""] $args]
}

# Waits for workers that a refused call left running, so that the folder
# can go.
proc settle {} {
    set guard [after 20000 {set ::classe::workers::running 0}]
    while {$::classe::workers::running > 0} {
        vwait ::classe::workers::running
    }
    after cancel $guard
}

# ----------------------------------------------------------------------------
# Worker count
# ----------------------------------------------------------------------------
foreach workers {0 9 08 0x2 +2 1.0} {
    test workers-count-$workers "$workers workers are refused" -body {
        refused {::classe::workers::run {} $workers $command} {workers must be 1 to 8}
    } -result {}
}

test workers-count-eight {eight workers run one task} -body {
    set folder [::support::scratch]
    try {
        ::classe::workers::run [list [task [file join $folder one]]] 8 $command
    } finally {
        ::support::discard $folder
    }
} -result {{value 1}}

# ----------------------------------------------------------------------------
# Folders
# ----------------------------------------------------------------------------
test workers-folder-exists {a task folder that exists is refused} -body {
    set folder [::support::scratch]
    try {
        file mkdir [file join $folder taken]
        refused {::classe::workers::run [list [task [file join $folder taken]]] 1 $command} \
            {already exists}
    } finally {
        ::support::discard $folder
    }
} -result {}

test workers-folder-exists-later {a clash on a later task folder is refused before any worker starts} -setup {
    set folder [::support::scratch]
} -body {
    file mkdir [file join $folder taken]
    set tasks [list [task [file join $folder first]] [task [file join $folder taken]]]
    list [refused {::classe::workers::run $tasks 2 $command} {already exists}] \
        [file exists [file join $folder first]]
} -cleanup {
    settle
    ::support::discard $folder
} -result {{} 0}

test workers-folder-missing {a task without a folder is refused} -body {
    refused {::classe::workers::run [list [dict create reply {value 1}]] 1 $command} {has no folder}
} -result {}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
# The first task is the slowest, so it ends last and must still come back
# first.
test workers-order {entries come back in task order, whatever order they end in} -body {
    set folder [::support::scratch]
    try {
        set tasks {}
        foreach index {0 1 2} pause {600 300 0} {
            lappend tasks [task [file join $folder t$index] reply [list index $index] pause $pause]
        }
        ::classe::workers::run $tasks 3 $command
    } finally {
        ::support::discard $folder
    }
} -result {{index 0} {index 1} {index 2}}

test workers-failure {a failing worker gives an error entry with its message} -body {
    set folder [::support::scratch]
    try {
        set results [::classe::workers::run [list \
            [task [file join $folder bad] status 3 message "no convergence"] \
            [task [file join $folder silent] status 1] \
            [task [file join $folder good]]] 2 $command]
    } finally {
        ::support::discard $folder
    }
    lmap result $results {expr {[dict exists $result error] ? [dict get $result error] : "ok"}}
} -result {{no convergence} {worker failed} ok}

foreach {name reply} {odd {a b c} empty {}} {
    test workers-unparsed-$name "a worker that prints no dict ($name) gives an error entry" -body {
        set folder [::support::scratch]
        try {
            set results [::classe::workers::run [list [task [file join $folder one] reply $reply]] 1 $command]
        } finally {
            ::support::discard $folder
        }
        regexp {unparsed} [dict get [lindex $results 0] error]
    } -result 1
}

# Four workers that each stay up for a while and count the markers in a
# shared folder: with two workers no more than two run at once.
test workers-at-most {no more workers run at once than asked for} -body {
    set folder [::support::scratch]
    try {
        set shared [file join $folder shared]
        file mkdir $shared
        set tasks {}
        foreach index {0 1 2 3} {
            lappend tasks [task [file join $folder t$index] shared $shared pause 400]
        }
        set counts [lmap result [::classe::workers::run $tasks 2 $command] {dict get $result together}]
    } finally {
        ::support::discard $folder
    }
    list [llength $counts] [expr {[tcl::mathfunc::max {*}$counts] <= 2}]
} -result {4 1}

cleanupTests
