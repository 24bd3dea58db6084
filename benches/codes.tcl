# ============================================================================
# codes.tcl : codes-bench figures from the written waveforms
# ============================================================================
# tclsh benches/codes.tcl DATA F0 R_LOAD

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::codes {}

# ----------------------------------------------------------------------------
# IN edges and codes
# ----------------------------------------------------------------------------
# Sample indices at which IN rises through half of VDD.
proc ::codes::rising_edges {data} {
    set in  [::measure::column $data v(in)]
    set vdd [::measure::column $data v(vdd)]
    set edges {}
    set count [llength $in]
    for {set index 1} {$index < $count} {incr index} {
        set half [expr {0.5 * [lindex $vdd $index]}]
        if {[lindex $in [expr {$index - 1}]] < $half && [lindex $in $index] >= $half} {
            lappend edges $index
        }
    }
    return $edges
}

# Code that the latches hold through the on-phase that starts at an edge,
# read from the switch gates, which rise above half of VDD only where the
# latch holds 1. EN is not read, because a latch that cannot be written
# leaves the gates off whatever EN does.
proc ::codes::code_at {data index samples} {
    set vdd [lindex [::measure::column $data v(vdd)] $index]
    set last [expr {$index + $samples - 1}]
    set code 0
    foreach bit {0 1 2} {
        set gate [lrange [::measure::column $data v(xdut.g$bit)] $index $last]
        if {[tcl::mathfunc::max {*}$gate] > 0.5 * $vdd} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# Longest stretch of IN above half of VDD, as a first and last index.
proc ::codes::longest_high {data} {
    set in  [::measure::column $data v(in)]
    set vdd [::measure::column $data v(vdd)]
    set best {-1 -1}
    set start -1
    set count [llength $in]
    for {set index 0} {$index <= $count} {incr index} {
        set high [expr {$index < $count && [lindex $vdd $index] > 0
            && [lindex $in $index] > 0.5 * [lindex $vdd $index]}]
        if {$high && $start < 0} {
            set start $index
        } elseif {!$high && $start >= 0} {
            if {$index - 1 - $start > [lindex $best 1] - [lindex $best 0]} {
                set best [list $start [expr {$index - 1}]]
            }
            set start -1
        }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Largest magnitude over [first, last) of a current, in uA.
proc ::codes::largest {values first last} {
    set most 0.0
    foreach value [lrange $values $first [expr {$last - 1}]] {
        set most [expr {max($most, abs($value))}]
    }
    return [expr {1e6 * $most}]
}

proc ::codes::all {data f0 load} {
    set time [::measure::column $data time]
    set count [llength $time]

    # every sample on a uniform grid, a whole number of them a period
    lassign [::measure::window $time $f0 1] first last step
    set samples [expr {$last - $first}]
    set icc [::measure::column $data i(vvcc)]

    set figures [dict create vdrain_peak_max [tcl::mathfunc::max {*}[::measure::column $data v(drain)]]]

    # VCC current at rest, over the last nanosecond
    # The largest magnitude is taken rather than the mean, because L_SH and
    # the drain capacitance still ring after IN stops, and a mean over part
    # of a ring cycle can come out negative.
    set rest [expr {int(round(1e-9 / $step))}]
    if {$rest >= $count} {
        error "codes: the run is shorter than its rest window"
    }
    dict set figures icc_rest_ua [largest $icc [expr {$count - $rest}] $count]

    set edges [rising_edges $data]
    if {[llength $edges] < 2} {
        # IN held high: VCC current over the nanosecond before IN falls
        lassign [longest_high $data] first last
        if {$last - $first < 2 * $samples || $last - $rest < 0} {
            error "codes: IN neither runs nor is held high for two periods"
        }
        dict set figures icc_held_ua [largest $icc [expr {$last - $rest}] $last]
        return $figures
    }

    # First stretch of whole periods at each code
    set first [dict create]
    set periods [dict create]
    set closed [dict create]
    set previous -1
    foreach edge $edges {
        if {$edge + $samples > $count} {
            break
        }
        set code [code_at $data $edge $samples]
        if {$code != $previous} {
            dict set closed $previous 1
        }
        if {$code > 0 && ![dict exists $closed $code]} {
            if {![dict exists $first $code]} {
                dict set first $code $edge
            }
            dict incr periods $code
        }
        set previous $code
    }

    # A stretch of eight periods or more is judged over its last four, with
    # the four before them for the drift. A shorter one, as in a ramp of the
    # register, is judged over its last period only.
    dict set figures codes_held [dict size $first]
    foreach code {1 2 3 4 5 6 7} {
        if {![dict exists $first $code]} {
            continue
        }
        set count_periods [dict get $periods $code]
        set end [expr {[dict get $first $code] + $count_periods * $samples}]
        if {$end > $count} {
            error "codes: code $code has no whole period"
        }
        set window [expr {$count_periods >= 8 ? 4 : 1}]
        set start [expr {$end - $window * $samples}]
        set power [::measure::powers $data $load $f0 $start $end]
        dict with power {}
        if {$pvcc <= 0 || $pvcc + $pvdd <= 0} {
            error "codes: supply power at code $code is not positive"
        }
        set kind [expr {$window == 4 ? "" : "ramp_"}]
        dict set figures pout_${kind}code${code}_dbm [::measure::dbm $pout]
        dict set figures drain_eff_${kind}code${code}_pct [expr {100.0 * $pout / $pvcc}]
        dict set figures pae_${kind}code${code}_pct [expr {100.0 * ($pout - $pin) / ($pvcc + $pvdd)}]
        if {$window == 4} {
            set early [::measure::powers $data $load $f0 [expr {$start - 4 * $samples}] $start]
            dict set figures pout_drift_code${code}_db \
                [expr {[::measure::dbm $pout] - [::measure::dbm [dict get $early pout]]}]
        }
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh benches/codes.tcl DATA F0 R_LOAD"
        exit 2
    }
    lassign $argv path f0 load
    if {[catch {
        foreach {name value} [list F0 $f0 R_LOAD $load] {
            if {![string is double -strict $value] || !($value > 0)} {
                error "codes: $name must be a positive number, not $value"
            }
        }
        set figures [::codes::all [::measure::load $path] $f0 $load]
    } message]} {
        puts stderr $message
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
