# ============================================================================
# spice.test : ngspice runs and the reading of their logs
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::support::root sizer record.tcl]
source [file join $::support::root sizer spice.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
set divider {* Divider for the ngspice runner
v1 in 0 2
r1 in mid 1k
r2 mid 0 3k
.dc v1 0 2 0.5
.meas dc vmid find v(mid) at=2
.meas dc vin find v(in) at=2
.end
}

proc refused {text names pattern} {
    if {![catch {::classe::spice::values $text $names} message]} {
        return "accepted: $message"
    }
    if {![regexp -- $pattern $message]} {
        return "message does not match '$pattern': $message"
    }
    return ""
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
test spice-values-read {name = value lines give the named values only} -body {
    ::classe::spice::values "vmid                =  1.500000e+00\nother = 3\nvin = 2 at= 1e-9\n" \
        {vmid vin}
} -result {vmid 1.500000e+00 vin 2}

foreach {name text pattern} {
    missing     "vmid = 1.5\n"                                     {no value for vin}
    garbled     "vmid = 1.5\nvin = 2,0\n"                          {vin is not a number}
    nan         "vmid = nan\nvin = 2\n"                            {vmid is not a number}
    twice       "vmid = 1.5\nvin = 2\nvmid = 1.5\n"                {vmid given twice}
    failed      "vmid = 1.5\n .meas op vin find v(x) failed!\n"    {failed}
    error       "Error: unknown subckt: x1\nvmid = 1.5\nvin = 2\n" {Error}
    empty       ""                                                 {no value for vmid}
} {
    test spice-values-refuses-$name "a log with $name values fails" -body {
        refused $text {vmid vin} $pattern
    } -result {}
}

# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------
test spice-run-divider {a divider run gives 1.5 V and 2 V} -body {
    set folder [::support::scratch]
    try {
        set values [::classe::spice::run [file join $folder run] $divider {vmid vin}]
        set init [::support::slurp [file join $folder run .spiceinit]]
    } finally {
        ::support::discard $folder
    }
    set misses [::support::compare $values {vmid 1.5 1e-9 abs vin 2 1e-9 abs}]
    if {![string match "set num_threads=1*" $init]} {
        lappend misses ".spiceinit does not hold ngspice to one thread: $init"
    }
    join $misses \n
} -result {}

test spice-run-init-lines {-init lines go into the folder's .spiceinit} -body {
    set folder [::support::scratch]
    try {
        ::classe::spice::run [file join $folder run] $divider {vmid} -init {{set numdgt=8}}
        ::support::read_lines [file join $folder run .spiceinit]
    } finally {
        ::support::discard $folder
    }
} -result {{set num_threads=1} {set numdgt=8}}

test spice-run-failed-measure {a measure of a missing node fails the run} -body {
    set folder [::support::scratch]
    try {
        set deck [string map {{v(mid)} {v(nowhere)}} $divider]
        catch {::classe::spice::run [file join $folder run] $deck {vmid vin}} message
        expr {[regexp {spice:} $message] ? "" : $message}
    } finally {
        ::support::discard $folder
    }
} -result {}

test spice-run-bad-deck {a deck ngspice cannot parse fails the run} -body {
    set folder [::support::scratch]
    try {
        set deck [string map {{r2 mid 0 3k} {r2 mid 0 3k 4k 5k}} $divider]
        catch {::classe::spice::run [file join $folder run] $deck {vmid vin}} message
        expr {[regexp {spice:} $message] ? "" : $message}
    } finally {
        ::support::discard $folder
    }
} -result {}

test spice-run-stale-folder {a folder that holds an earlier run is refused} -body {
    set folder [::support::scratch]
    try {
        ::classe::spice::run [file join $folder run] $divider {vmid}
        catch {::classe::spice::run [file join $folder run] $divider {vmid}} message
        regexp {already holds a run} $message
    } finally {
        ::support::discard $folder
    }
} -result 1

test spice-run-unknown-option {an unknown option is refused} -body {
    set folder [::support::scratch]
    try {
        catch {::classe::spice::run [file join $folder run] $divider {vmid} -threads 4} message
        regexp {unknown option -threads} $message
    } finally {
        ::support::discard $folder
    }
} -result 1

# A child tclsh with a PATH that holds no ngspice.
test spice-run-no-ngspice {without ngspice on PATH the run fails} -body {
    set folder [::support::scratch]
    try {
        set script [file join $folder child.tcl]
        ::support::write_lines $script [list \
            [list source [file join $::support::root sizer spice.tcl]] \
            [list set folder [file join $folder run]] \
            [list set deck $divider] \
            {if {[catch {::classe::spice::run $folder $deck {vmid}} message]} {puts $message; exit 3}} \
            {exit 0}]
        set result [::support::run $folder [list env PATH=/nonexistent \
            [info nameofexecutable] $script]]
        list [dict get $result status] [string trim [dict get $result stdout]]
    } finally {
        ::support::discard $folder
    }
} -result {3 {spice: ngspice is not on PATH}}

cleanupTests
