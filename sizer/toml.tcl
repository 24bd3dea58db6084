# ============================================================================
# toml.tcl : reader of the sign-off TOML files
# ============================================================================

namespace eval ::classe::toml {}

# ----------------------------------------------------------------------------
# Values
# ----------------------------------------------------------------------------
# The subset the sign-off files use: basic strings, plain numbers, true and
# false, arrays and inline tables, nested. Strings come back unquoted,
# arrays as lists and inline tables as dicts. Returns the value and the
# rest of the text after it.
proc ::classe::toml::value {text where} {
    set text [string trimleft $text]
    set first [string index $text 0]
    if {$first eq "\""} {
        if {![regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> body rest]} {
            error "toml: $where: unterminated string"
        }
        if {[regexp {\\[^"\\]} $body]} {
            error "toml: $where: unknown escape in \"$body\""
        }
        return [list [string map {\\\" \" \\\\ \\} $body] $rest]
    }
    if {$first eq "\[" || $first eq "\{"} {
        set close [expr {$first eq "\[" ? "\]" : "\}"}]
        set items {}
        set rest [string trimleft [string range $text 1 end]]
        while {[string index $rest 0] ne $close} {
            if {$first eq "\{"} {
                if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $rest -> key rest]} {
                    error "toml: $where: cannot read the inline table at '[string range $rest 0 30]'"
                }
                lassign [value $rest $where] item rest
                lappend items $key $item
            } else {
                lassign [value $rest $where] item rest
                lappend items $item
            }
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string trimleft [string range $rest 1 end]]
                if {$first eq "\{" && [string index $rest 0] eq $close} {
                    error "toml: $where: trailing comma in an inline table"
                }
            } elseif {[string index $rest 0] ne $close} {
                error "toml: $where: expected , or $close at '[string range $rest 0 30]'"
            }
        }
        if {$first eq "\{" && [llength [lsort -unique [dict keys $items]]] != [llength $items] / 2} {
            error "toml: $where: a key given twice in an inline table"
        }
        return [list $items [string range $rest 1 end]]
    }
    if {[regexp {^(true|false)\y(.*)$} $text -> word rest]} {
        return [list [expr {$word eq "true"}] $rest]
    }
    if {[regexp {^([^\s,\]\}]+)(.*)$} $text -> word rest] && [::classe::record::finite $word]} {
        return [list $word $rest]
    }
    error "toml: $where: cannot read value '[string range $text 0 30]'"
}

# A line without its comment, where the # is outside a string
proc ::classe::toml::uncommented {line} {
    return [string trim [regsub {^((?:[^"#]|"(?:[^"\\]|\\.)*")*)#.*$} $line {\1}]]
}

# Brackets and braces opened and not closed, outside strings
proc ::classe::toml::depth {text} {
    set bare [regsub -all {"(?:[^"\\]|\\.)*"} $text {""}]
    return [expr {[regexp -all {[\[\{]} $bare] - [regexp -all {[\]\}]} $bare]}]
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
# Returns top (key -> value) and tables, a list of {name array values}
# in file order, where array is 1 for a [[name]] table. An array may run
# over several lines. Every other line must parse, and a key may not
# repeat within its table.
proc ::classe::toml::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "toml: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [::read $handle] \n]
    close $handle

    set top [dict create]
    set tables {}
    set current ""
    set pending ""
    set number 0
    set start 0
    foreach line $lines {
        incr number
        set line [uncommented $line]
        if {$pending ne ""} {
            set line "$pending $line"
        } else {
            set start $number
        }
        set where "$path line $start"
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z0-9_-]+)\]\]$} $line -> name]
                || [regexp {^\[([A-Za-z0-9_-]+)\]$} $line -> name]} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current [list $name [string match {\[\[*} $line] {}]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $line -> key text]} {
            error "toml: $where: cannot read '$line'"
        }

        # an array left open continues on the next line
        if {[depth $text] > 0} {
            set pending $line
            continue
        }
        set pending ""
        lassign [value $text $where] item rest
        if {[string trim $rest] ne ""} {
            error "toml: $where: text after the value of $key: [string trim $rest]"
        }
        if {$current eq ""} {
            if {[dict exists $top $key]} {
                error "toml: $where: key $key given twice"
            }
            dict set top $key $item
        } else {
            set values [lindex $current 2]
            if {[dict exists $values $key]} {
                error "toml: $where: key $key given twice"
            }
            dict set values $key $item
            lset current 2 $values
        }
    }
    if {$pending ne ""} {
        error "toml: $path line $start: unterminated array"
    }
    if {$current ne ""} {
        lappend tables $current
    }
    return [dict create top $top tables $tables]
}

# The values of every [[NAME]] table, in file order
proc ::classe::toml::tables {toml name} {
    set list {}
    foreach table [dict get $toml tables] {
        lassign $table table_name array values
        if {$table_name eq $name && $array} {
            lappend list $values
        }
    }
    return $list
}
