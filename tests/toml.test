# ============================================================================
# toml.test : reader of the sign-off TOML files
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::support::root sizer record.tcl]
source [file join $::support::root sizer toml.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc read_text {text} {
    set folder [::support::scratch]
    try {
        set path [file join $folder case.toml]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        return [::classe::toml::read $path]
    } finally {
        ::support::discard $folder
    }
}

proc refused {text pattern} {
    if {![catch {read_text $text} message]} {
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
test toml-values {strings, numbers, booleans, arrays and inline tables} -body {
    read_text [join {
        {kit = "ihp-sg13g2"   # comment}
        {note = "a # inside"}
        {[[corner]]}
        {name = "ff"}
        {vdd  = 3.6}
        {hot  = false}
        {at   = {duty_shift = 1, ls_scale = [0.95, 1.05]}}
        {[spice]}
        {include = ["a.sp", "b \"q\".sp"]}
    } \n]
} -result {top {kit ihp-sg13g2 note {a # inside}} tables {{corner 1 {name ff vdd 3.6 hot 0 at {duty_shift 1 ls_scale {0.95 1.05}}}} {spice 0 {include {a.sp {b "q".sp}}}}}}

test toml-array-lines {an array may run over several lines} -body {
    dict get [read_text "corners = \[\n  \"tt\",  # first\n  \"ss\",\n\]\nnext = 1\n"] top
} -result {corners {tt ss} next 1}

test toml-tables-order {the [[name]] tables come back in file order} -body {
    set toml [read_text "\[\[spec\]\]\nname = \"b\"\n\[\[other\]\]\nname = \"x\"\n\[\[spec\]\]\nname = \"a\"\n"]
    ::classe::toml::tables $toml spec
} -result {{name b} {name a}}

test toml-committed-files {both sign-off files read, with every corner and row} -body {
    set limits [::classe::toml::read [file join $::support::root signoff classe_pa.limits.toml]]
    set config [::classe::toml::read [file join $::support::root signoff classe_pa.toml]]
    list [dict get $limits top kit] [llength [::classe::toml::tables $limits corner]] \
        [expr {[llength [::classe::toml::tables $config spec]] > 0}]
} -result {ihp-sg13g2 5 1}

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
foreach {name text pattern} {
    comma-number    "vdd = 3,3\n"                       {line 1: text after the value of vdd}
    bare-word       "kit = ihp\n"                       {line 1: cannot read value 'ihp'}
    hex             "count = 0x10\n"                    {cannot read value '0x10'}
    no-equals       "\[\[corner\]\]\nname \"tt\"\n"     {line 2: cannot read}
    twice           "a = 1\na = 2\n"                    {line 2: key a given twice}
    twice-table     "\[x\]\na = 1\na = 2\n"             {line 3: key a given twice}
    string-open     "a = \"tt\n"                        {line 1: unterminated string}
    escape          "a = \"t\\n\"\n"                    {unknown escape}
    array-open      "a = \[1, 2\n"                      {line 1: unterminated array}
    array-comma     "a = \[1 2\]\n"                     {expected , or \]}
    inline-twice    "a = {b = 1, b = 2}\n"              {key given twice in an inline table}
    inline-trailing "a = {b = 1,}\n"                    {trailing comma}
    table-name      "\[\[a b\]\]\n"                     {line 1: cannot read}
} {
    test toml-refuses-$name "a file with $name fails naming the fault" -body {
        refused $text $pattern
    } -result {}
}

test toml-missing {a missing file fails naming it} -body {
    list [catch {::classe::toml::read /nonexistent/limits.toml} message] $message
} -result {1 {toml: cannot read /nonexistent/limits.toml}}

cleanupTests
