# ============================================================================
# record.tcl : read, check and write a design record
# ============================================================================

namespace eval ::classe::record {
    namespace export read value unit write
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
# Only plain decimal and exponent forms are numbers here. Tcl's own reader
# also takes 0x3E, 0b11, 0o7, Inf and NaN, and reads 062 as octal 50, so a
# mistyped value would pass as another number. A value past the double range
# (1e400) reads as Inf and is refused too.
proc ::classe::record::finite {value} {
    if {![regexp {^[+-]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]
            || [catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {abs($number) <= 1.7976931348623157e308}]
}

# A value that must be a number, refused with its key named
proc ::classe::record::number {key value} {
    if {![finite $value]} {
        error "key $key: not a number: $value"
    }
    return $value
}

# Counts are whole numbers without a sign or a leading zero.
proc ::classe::record::whole {value} {
    return [regexp {^(0|[1-9][0-9]*)$} $value]
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
# A record line is: key value unit. A value may be a braced list of numbers.
# Anything else on a line is an error that names the line.
proc ::classe::record::read {path} {
    if {[file isdirectory $path]} {
        error "record: $path is a folder, not a file"
    }
    if {![file readable $path]} {
        error "record: cannot read $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle

    set record [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3} {
            error "record: $path line $number: expected 'key value unit': $line"
        }
        lassign $line key value unit
        if {[dict exists $record $key]} {
            error "record: $path line $number: key $key given twice"
        }
        if {$unit ne "-"} {
            foreach item $value {
                if {![finite $item]} {
                    error "record: $path line $number: key $key: not a number: $item"
                }
            }
        }
        dict set record $key [list $value $unit]
    }
    return $record
}

# ----------------------------------------------------------------------------
# Access
# ----------------------------------------------------------------------------
proc ::classe::record::value {record key} {
    if {![dict exists $record $key]} {
        error "record: missing key $key"
    }
    return [lindex [dict get $record $key] 0]
}

proc ::classe::record::unit {record key} {
    if {![dict exists $record $key]} {
        error "record: missing key $key"
    }
    return [lindex [dict get $record $key] 1]
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
# Side range of a cap_cmim unit (um).
variable ::classe::record::mim_sides {2 30}

# Switch segment weights, EN0 to EN2
variable ::classe::record::weights {1 2 4}

# Finger counts of the segments for a unit segment of UNIT fingers.
proc ::classe::record::segment_fingers {unit} {
    variable weights
    return [lmap weight $weights {expr {$weight * $unit}}]
}

# Every key the views need, with its unit.
variable ::classe::record::required {
    f0 Hz  duty -  duty_tol -  vcc_nom V  vdd_nom V  r_load ohm
    sw_l um  sw_wf um  sw_nf0 fingers  sw_nf1 fingers  sw_nf2 fingers
    drv_ln um  drv_lp um  drv_wf um
    drv0_wn um  drv0_wp um  drv1_wn um  drv1_wp um  drv2_wn um  drv2_wp um
    lat_wn um  lat_wp um
    csh_w um  csh_l um  csh_n units
    ce_w um  ce_l um  ce_n units
    cp_w um  cp_l um  cp_n units
    lsh nH  ls nH
}

proc ::classe::record::check {record} {
    variable required
    dict for {key entry} $record {
        if {![dict exists $required $key] && $key ni {design origin}} {
            error "record: unknown key $key"
        }
    }
    foreach {key unit} $required {
        if {![dict exists $record $key]} {
            error "record: missing key $key"
        }
        set given [unit $record $key]
        if {$given ne $unit} {
            error "record: key $key: unit $given, expected $unit"
        }

        # The reader leaves values of unit - unchecked, duty among them, and
        # a string compares without error in expr, so test each number here.
        set items [value $record $key]
        if {![string match drv?_w? $key] && [llength $items] != 1} {
            error "record: key $key: expected one value, got [llength $items]"
        }
        foreach item $items {
            if {![::classe::record::finite $item]} {
                error "record: key $key: not a number: $item"
            }
            if {$item <= 0} {
                error "record: key $key: $item is not positive"
            }
        }
    }

    set duty [value $record duty]
    set tolerance [value $record duty_tol]
    if {$duty + $tolerance >= 1} {
        error "record: keys duty duty_tol: the longest duty [expr {$duty + $tolerance}] is not below 1"
    }
    if {$tolerance >= $duty} {
        error "record: keys duty duty_tol: the tolerance $tolerance is not below the duty"
    }
    foreach key {sw_nf0 sw_nf1 sw_nf2 csh_n ce_n cp_n} {
        set count [value $record $key]
        if {$count != int($count)} {
            error "record: key $key: $count is not a whole number"
        }
    }
    variable weights
    set keys [lmap index [lsearch -all $weights *] {string cat sw_nf $index}]
    set counts [lmap key $keys {value $record $key}]
    set unit [expr {[lindex $counts 0] / double([lindex $weights 0])}]
    foreach count $counts expected [segment_fingers $unit] {
        if {$count != $expected} {
            error "record: keys $keys: segments are not [join $weights { : }]"
        }
    }
    foreach segment {0 1 2} {
        set stages [llength [value $record drv${segment}_wn]]
        if {$stages != [llength [value $record drv${segment}_wp]]} {
            error "record: keys drv${segment}_wn drv${segment}_wp: stage counts differ"
        }
        if {$stages < 2} {
            error "record: key drv${segment}_wn: $stages stages, at least the NAND and one inverter needed"
        }
        if {$stages % 2 != 0} {
            error "record: key drv${segment}_wn: $stages stages make the gate path inverting"
        }
    }
    lassign $::classe::record::mim_sides shortest longest
    foreach prefix {csh ce cp} {
        foreach side {w l} {
            set size [value $record ${prefix}_$side]
            if {$size < $shortest || $size > $longest} {
                error "record: key ${prefix}_$side: $size um is outside the cap_cmim range $shortest to $longest um"
            }
        }
    }
    return $record
}

# ----------------------------------------------------------------------------
# Design files
# ----------------------------------------------------------------------------
# A design file has the record's form and holds the inputs of every step.
variable ::classe::record::design_keys {
    design            -
    f0                Hz
    duty              -
    q                 -
    q_loaded          -
    r_opt             ohm
    r_load            ohm
    pout              mW
    vcc_nom           V
    sw_l              um
    sw_wf             um
    pae_target        -
    conduction_share  -
    duty_tol          -
    vdd_nom           V
    vpeak_max         V
    peak_ratio        -
    gate_min          %
    fall_max          ps
    duty_min          %
    lat_wn            um
    lat_wp            um
    cap_w             um
    drain_wiring      fF
    current_ratio     -
}

proc ::classe::record::design_check {design} {
    variable design_keys
    dict for {key entry} $design {
        if {![dict exists $design_keys $key]} {
            error "design: key $key: not a design key"
        }
        set unit [lindex $entry 1]
        if {$unit ne [dict get $design_keys $key]} {
            error "design: key $key: unit $unit, expected [dict get $design_keys $key]"
        }
    }
    return $design
}

# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------
# A file is written through a temporary file of the tool's own beside it:
# a new name of the prefix, the process id and a random part, created only
# where no file has that name, then renamed onto the target. A failed
# write removes that file and leaves the target as it was; no file of
# another name is opened or removed.
variable ::classe::record::temporary .classe-size-

# A new file in the folder, open for writing: its path and channel.
proc ::classe::record::own_file {folder} {
    variable temporary
    for {set attempt 0} {$attempt < 100} {incr attempt} {
        set path [file join $folder [format %s%d-%08x.tmp $temporary [pid] \
            [expr {int(rand() * 0xffffffff)}]]]
        if {![catch {open $path {WRONLY CREAT EXCL}} handle options]} {
            return [list $path $handle]
        }
        if {[lindex [dict get $options -errorcode] 1] ne "EEXIST"} {
            error $handle
        }
    }
    error "no free temporary name in $folder"
}

proc ::classe::record::replace {path text} {
    if {[file isdirectory $path]} {
        error "$path is a folder"
    }
    lassign [own_file [file dirname $path]] temporary handle
    if {[catch {
        puts -nonewline $handle $text
        close $handle
        file rename -force $temporary $path
    } message]} {
        catch {close $handle}
        file delete -- $temporary
        error $message
    }
    return $path
}

# header is the first line, banner the file's description. sections: title
# and keys, in order. Keys in no section follow untitled. A failed write
# leaves the old record in place.
proc ::classe::record::write {path record header banner {sections {}}} {
    set rule [string repeat - 76]
    set ruled [string repeat = 76]
    set lines [list "# $header" "# $ruled" "# [file tail $path] : $banner" "# $ruled"]
    set placed {}
    set groups $sections
    set rest {}
    dict for {key entry} $record {
        set found 0
        foreach {title keys} $sections {
            if {$key in $keys} {
                set found 1
            }
        }
        if {!$found} {
            lappend rest $key
        }
    }
    if {[llength $rest]} {
        lappend groups {} $rest
    }

    foreach {title keys} $groups {
        lappend lines ""
        if {$title ne ""} {
            lappend lines "# $rule" "# $title" "# $rule"
        }
        foreach key $keys {
            if {![dict exists $record $key]} {
                error "record: cannot write $path: missing key $key"
            }
            lassign [dict get $record $key] value unit
            if {[catch {llength $value} count] || $count == 0
                    || [catch {llength $unit} units] || $units != 1
                    || [string first \n $value] >= 0} {
                error "record: cannot write $path: key $key: value '$value' unit '$unit'"
            }
            foreach item $value {
                if {($unit ne "-" || [string is double -strict $item]) && ![finite $item]} {
                    error "record: cannot write $path: key $key: not a finite number: $item"
                }
            }
            if {$count != 1} {
                set value [list $value]
            }
            lappend lines [format "%-15s %-22s %s" $key $value $unit]
        }
    }

    # A rename onto a folder would move the file into it.
    if {[file isdirectory $path]} {
        error "record: cannot write $path: it is a folder"
    }
    if {[catch {
        file mkdir [file dirname $path]
        replace $path [join $lines \n]\n
    } message]} {
        error "record: cannot write $path: $message"
    }
    return $path
}
