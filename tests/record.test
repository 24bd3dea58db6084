# ============================================================================
# record.test : design record reader and limit checks
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::support::root sizer record.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc case_path {name} {
    return [::support::record_case $name]
}

# verdicts
proc checked {path} {
    if {[catch {::classe::record::check [::classe::record::read $path]} message]} {
        return $message
    }
    return ""
}

proc accepted {name} {
    set message [checked [case_path $name]]
    if {$message ne ""} {
        return "refused: $message"
    }
    return ""
}

proc refused {name pattern} {
    set message [checked [case_path $name]]
    if {$message eq ""} {
        return "accepted"
    }
    if {![regexp -- $pattern $message]} {
        return "message does not match '$pattern': $message"
    }
    return ""
}

# line of a key
proc line_of {name key {count 1}} {
    set number 0
    foreach line [split [::support::slurp [case_path $name]] \n] {
        incr number
        if {[lindex [split [string trim $line]] 0] eq $key && [incr count -1] == 0} {
            return $number
        }
    }
    error "$name has no line for $key"
}

# ----------------------------------------------------------------------------
# Accepted
# ----------------------------------------------------------------------------
test record-design-passes {the design record reads and checks} -body {
    checked [file join $::support::root designs pa990.record.tcl]
} -result {}

test record-valid-passes {the valid case reads and checks} -body {
    accepted valid
} -result {}

test record-valid-values {values and units come back as written} -body {
    set record [::classe::record::read [case_path valid]]
    list [::classe::record::value $record drv1_wn] [::classe::record::unit $record drv1_wn] \
        [::classe::record::value $record duty] [::classe::record::unit $record duty]
} -result {{1 4 18 70} um 0.5 -}

test record-duty-below-one {longest duty 0.979 + 0.02 is inside} -body {
    accepted duty_below_one
} -result {}

test record-tolerance-below-duty {a tolerance just below the duty is inside} -body {
    accepted tolerance_below_duty
} -result {}

test record-cap-side-2 {MIM unit side of 2 um is inside} -body {
    accepted cap_side_2
} -result {}

test record-cap-side-30 {MIM unit side of 30 um is inside} -body {
    accepted cap_side_30
} -result {}

test record-fingers-whole {finger counts written 14.0 are whole} -body {
    accepted fingers_whole
} -result {}

test record-segments-rescaled {10 : 20 : 40 is 1 : 2 : 4} -body {
    accepted segments_rescaled
} -result {}

test record-stages-two {a NAND and one inverter are non-inverting} -body {
    accepted stages_two
} -result {}

# ----------------------------------------------------------------------------
# Past a limit
# ----------------------------------------------------------------------------
test record-duty-at-one {longest duty 0.98 + 0.02 = 1 is refused} -body {
    refused duty_at_one {keys? duty\M}
} -result {}

test record-tolerance-at-duty {a tolerance equal to the duty is refused} -body {
    refused tolerance_at_duty {duty_tol\M}
} -result {}

test record-cap-side-1-99 {MIM unit side of 1.99 um is refused} -body {
    refused cap_side_1_99 {key ce_l\M}
} -result {}

test record-cap-side-30-01 {MIM unit side of 30.01 um is refused} -body {
    refused cap_side_30_01 {key cp_w\M}
} -result {}

test record-width-zero {a driver stage of width 0 is refused} -body {
    refused width_zero {key drv1_wn\M}
} -result {}

test record-width-negative {a negative latch width is refused} -body {
    refused width_negative {key lat_wp\M}
} -result {}

test record-fingers-half {14.5 switch fingers are refused} -body {
    refused fingers_half {key sw_nf0\M}
} -result {}

test record-units-half {3.5 MIM units are refused} -body {
    refused units_half {key ce_n\M}
} -result {}

test record-segments-not-124 {segments 14 : 28 : 54 are refused} -body {
    refused segments_not_124 {sw_nf2\M}
} -result {}

test record-stages-odd {three driver stages, an inverting gate path, are refused} -body {
    refused stages_odd {key drv1_wn\M}
} -result {}

test record-stages-differ {unequal NMOS and PMOS stage counts are refused} -body {
    refused stages_differ {drv0_wp\M}
} -result {}

test record-stages-none {a driver with no stages is refused} -body {
    refused stages_none {key drv0_wn\M}
} -result {}

test record-wrong-unit {a length in nm is refused} -body {
    refused wrong_unit {key sw_l\M}
} -result {}

test record-scalar-list {two values for a single-valued key are refused} -body {
    refused scalar_list {key sw_wf\M}
} -result {}

# ----------------------------------------------------------------------------
# Missing or broken
# ----------------------------------------------------------------------------
test record-unknown-key {a misspelt key is refused, not passed over} -body {
    refused unknown_key {unknown key csh_nn$}
} -result ""

test record-missing-key {a record without ls is refused} -body {
    refused missing_key {missing key ls$}
} -result {}

test record-garbled-value {a non-numeric length names its line and key} -body {
    refused garbled_value "line [line_of garbled_value sw_l]: key sw_l\\M"
} -result {}

test record-garbled-fields {a line of two fields names its line} -body {
    refused garbled_fields "line [line_of garbled_fields drv_wf]:"
} -result {}

test record-garbled-duty {a non-numeric duty is refused} -body {
    refused garbled_duty {key duty\M.*0,5}
} -result {}

test record-garbled-nan {a NaN inductance is refused} -body {
    refused garbled_nan {key lsh\M}
} -result {}

test record-duplicate-key {a key given twice names its second line} -body {
    refused duplicate_key "line [line_of duplicate_key cp_n 2]: key cp_n\\M"
} -result {}

test record-missing-file {a record that is not there is refused} -body {
    set message [checked [file join $::support::cases records absent.record.tcl]]
    expr {[string match "record: cannot read *absent.record.tcl" $message] ? "" : "message: $message"}
} -result {}

# ----------------------------------------------------------------------------
# Number forms
# ----------------------------------------------------------------------------
# Tcl reads 0x3E, 0b11 and 062 (octal) as numbers and 1e400 as Inf, so each
# would pass as another value.
test record-number-hex {a hexadecimal VCC names its key} -body {
    refused number_hex {key vcc_nom\M.*0x3E}
} -result {}

test record-number-octal-count {a MIM count with a leading zero is refused, not read as 8} -body {
    refused number_octal_count {key csh_n\M.*010}
} -result {}

test record-number-binary {a binary switch length is refused} -body {
    refused number_binary {key sw_l\M.*0b11}
} -result {}

test record-number-overflow {a VCC past the double range is refused} -body {
    refused number_overflow {key vcc_nom\M.*1e400}
} -result {}

test record-number-octal-duty {a duty with a leading zero is refused} -body {
    refused number_octal_duty {key duty\M.*00.5}
} -result {}

test record-number-exponent {a VCC in exponent form is accepted} -body {
    accepted number_plain
} -result {}

test record-number-point {a MIM count written 4.0 is accepted} -body {
    accepted number_point
} -result {}

test record-number-forms {plain decimal and exponent forms only} -body {
    set verdicts {}
    foreach value {62 62.0 6.2e1 6.2E+1 .5 5. -1e-3 +2 0 0.0 1e300} {
        lappend verdicts [::classe::record::finite $value]
    }
    foreach value {0x3E 062 0b11 0o7 00 1e400 -1e400 Inf NaN {} . e5 1e { 1} 1_0 0,5} {
        lappend verdicts [::classe::record::finite $value]
    }
    foreach value {0 8 12} {
        lappend verdicts [::classe::record::whole $value]
    }
    foreach value {010 0x8 -1 +1 1.0 {}} {
        lappend verdicts [::classe::record::whole $value]
    }
    return $verdicts
} -result {1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 0 0 0 0 0 0}

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------
test record-write-refuses-infinite {an infinite value fails with its key and keeps the old file} -body {
    set folder [::support::scratch]
    try {
        set path [::support::write_lines [file join $folder old.record.tcl] {{# old}}]
        set power [expr {1e300 * 1e300}]
        set failed [catch {::classe::record::write $path \
            [dict create pout [list $power mW]] "header" "banner"} message]
        list $failed [regexp {key pout\M} $message] [::support::read_lines $path]
    } finally {
        ::support::discard $folder
    }
} -result {1 1 {{# old}}}

test record-write-round-trip {the design record written out reads back the same} -body {
    set folder [::support::scratch]
    try {
        set record [::classe::record::read [file join $::support::root designs pa990.record.tcl]]
        set path [::classe::record::write [file join $folder copy.record.tcl] $record \
            "Written by record.test" "round trip" {Switch {sw_l sw_wf}}]
        set again [::classe::record::read $path]
        set first [lindex [::support::read_lines $path] 0]
    } finally {
        ::support::discard $folder
    }
    list [expr {[lsort -stride 2 $again] eq [lsort -stride 2 $record]}] $first
} -result {1 {# Written by record.test}}

test record-write-refuses-newline {a value with a line break fails and keeps the old file} -body {
    set folder [::support::scratch]
    try {
        set path [::support::write_lines [file join $folder old.record.tcl] {{# old}}]
        set failed [catch {::classe::record::write $path \
            [dict create design [list "a\nb" -]] "header" "banner"} message]
        list $failed [regexp {key design} $message] [::support::read_lines $path] \
            [llength [glob -nocomplain -directory $folder *.tmp]] [::support::temporaries $folder]
    } finally {
        ::support::discard $folder
    }
} -result {1 1 {{# old}} 0 {}}

# The write goes through a file of the tool's own: a file named PATH.tmp
# beside the record is the user's and stays as it was.
test record-write-foreign-tmp {a write keeps a RECORD.tmp beside the record and leaves no temporary file} -body {
    set folder [::support::scratch]
    try {
        set path [file join $folder out.record.tcl]
        ::support::write_lines $path.tmp {{# the user's}}
        ::classe::record::write $path [dict create f0 {990e6 Hz}] "header" "banner"
        list [::classe::record::value [::classe::record::read $path] f0] \
            [::support::read_lines $path.tmp] [::support::temporaries $folder]
    } finally {
        ::support::discard $folder
    }
} -result {990e6 {{# the user's}} {}}

test record-read-folder {a record path that is a folder is named as one} -body {
    set folder [::support::scratch]
    try {
        list [catch {::classe::record::read $folder} message] \
            [string equal $message "record: $folder is a folder, not a file"]
    } finally {
        ::support::discard $folder
    }
} -result {1 1}

test record-write-refuses-missing-key {a section key absent from the record fails} -body {
    set folder [::support::scratch]
    try {
        set failed [catch {::classe::record::write [file join $folder new.record.tcl] \
            [dict create f0 {990e6 Hz}] "header" "banner" {Design {f0 duty}}} message]
        list $failed [regexp {missing key duty} $message] \
            [file exists [file join $folder new.record.tcl]]
    } finally {
        ::support::discard $folder
    }
} -result {1 1 0}

::support::discard_cases
cleanupTests
