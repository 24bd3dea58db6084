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

test spice-values-every {a post script's output gives every figure} -body {
    ::classe::spice::values "pout_dbm = 14.2\n\npae_pct = 31.5\n" {pae_pct} post 1
} -result {pout_dbm 14.2 pae_pct 31.5}

foreach {name text pattern} {
    garbled-line  "pout_dbm = 14.2\nWarning: something\n"   {post line 2: unparsed line}
    trailing      "pout_dbm = 14.2 dBm\n"                   {post line 1: unparsed line}
    garbled-value "pout_dbm = 14,2\n"                       {pout_dbm is not a number}
    missing       "pout_dbm = 14.2\n"                       {no value for pae_pct}
    twice         "pae_pct = 1\npae_pct = 1\n"              {pae_pct given twice}
} {
    test spice-values-every-refuses-$name "a post output with $name fails" -body {
        if {![catch {::classe::spice::values $text {pae_pct} post 1} message]} {
            return "accepted: $message"
        }
        expr {[regexp -- $pattern $message] ? "" : $message}
    } -result {}
}

foreach {name line} {
    aborted  "tran simulation(s) aborted"
    timestep "doAnalyses: TRAN:  Timestep too small; time = 1e-9"
    inside   "Warning: a measure failed"
    fatal    "Fatal error: stand-in"
} {
    test spice-failure-$name "a log line of the failure rule stops the read ($name)" -body {
        refused "vmid = 1.5\nvin = 2\n$line\n" {vmid vin} {line 3}
    } -result {}
}

test spice-failure-word-part {a name that only holds the word, as in pout_error, is no failure} -body {
    ::classe::spice::values "vmid_error = 0\nvmid = 1.5\nvin = 2\n" {vmid vin}
} -result {vmid 1.5 vin 2}

test spice-init-lines {a start-up file's lines without its blank ones; a missing file fails} -body {
    set folder [::support::scratch]
    try {
        ::classe::spice::save [file join $folder .spiceinit] "set num_threads=1\n\nosdi a.osdi\n"
        list [::classe::spice::init_lines [file join $folder .spiceinit]] \
            [catch {::classe::spice::init_lines [file join $folder none]} message] $message
    } finally {
        ::support::discard $folder
    }
} -match glob -result {{{set num_threads=1} {osdi a.osdi}} 1 {spice: cannot read */none}}

# ----------------------------------------------------------------------------
# Composed decks
# ----------------------------------------------------------------------------
set composed "* title\n.include cells.spice\nR1 a 0 1\n.control\ntran 1p 1n\nwrdata a.dat v(a)\n.endc\n.end"

test spice-rewrite-lines {a rule puts its lines around the matched one} -body {
    ::classe::spice::rewrite $composed {{{^tran\s} 1 {{save v(a)} & {let b = 1}}}}
} -result "* title\n.include cells.spice\nR1 a 0 1\n.control\nsave v(a)\ntran 1p 1n\nlet b = 1\nwrdata a.dat v(a)\n.endc\n.end"

test spice-rewrite-until {a rule with an end replaces the lines up to it} -body {
    ::classe::spice::rewrite $composed {{{^\.include\s+cells} 1 {& {V1 a 0 2}} {^\.endc}}}
} -result "* title\n.include cells.spice\nV1 a 0 2\n.end"

test spice-rewrite-any {a rule with count * may match no line} -body {
    ::classe::spice::rewrite $composed {{{^linearize} * {linearize v(b)}}}
} -result $composed

foreach {name rule pattern} {
    none      {{^linearize} 1 {x}}                    {0 lines matching '\^linearize', expected 1}
    two       {{^(tran|wrdata)\s} 1 {x}}              {2 lines matching}
    no-end    {{^\.include} 1 {&} {^\.nothing}}       {no line matching '\^\\.nothing'}
} {
    test spice-rewrite-refuses-$name "a rule that matches the wrong count fails ($name)" -body {
        if {![catch {::classe::spice::rewrite $composed [list $rule]} message]} {
            return "accepted: $message"
        }
        expr {[regexp -- $pattern $message] ? "" : $message}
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
