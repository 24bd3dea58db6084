# ============================================================================
# measure.tcl : power-bench figures from the written waveforms
# ============================================================================
# tclsh benches/measure.tcl DATA F0 R_LOAD [PERIODS]
# DATA holds a header of vector names and rows on a uniform time step, as
# ngspice's wrdata writes them after linearize.

namespace eval ::measure {}

# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------
# SCALE names the first column: time, or v-sweep for a DC sweep.
proc ::measure::load {path {scale time}} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "measure: $path has no data rows"
    }

    set names [string tolower [lindex $lines 0]]
    if {[lindex $names 0] ne $scale} {
        error "measure: $path: header does not start with $scale"
    }
    set columns [llength $names]
    set data [dict create]
    foreach name $names {
        if {[dict exists $data $name]} {
            error "measure: $path: vector $name is in the header twice"
        }
        dict set data $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != $columns} {
            error "measure: $path line $number: expected $columns values"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
                error "measure: $path line $number: not a number: $value"
            }
            dict lappend data $name $value
        }
    }
    return $data
}

proc ::measure::column {data name} {
    if {![dict exists $data $name]} {
        error "measure: no vector $name in the waveform file"
    }
    return [dict get $data $name]
}

# ----------------------------------------------------------------------------
# Window of whole periods
# ----------------------------------------------------------------------------
# Returns the first and last sample index of the last PERIODS periods before
# the end, skipping OFFSET periods back from the end, with a check that the
# time step is uniform.
proc ::measure::window {time f0 periods {offset 0}} {
    set count [llength $time]
    set start [lindex $time 0]
    set step [expr {([lindex $time end] - $start) / ($count - 1)}]
    if {$step <= 0} {
        error "measure: time does not increase"
    }

    # Every sample, not just the first few: a grid that linearize did not
    # make may be uniform at the start and not further on. The allowance on
    # top of 1 % of a step covers the eight digits that wrdata writes.
    set previous $start
    for {set index 1} {$index < $count} {incr index} {
        set now [lindex $time $index]
        set slack [expr {0.01 * $step + 1e-7 * abs($now)}]
        if {abs($now - $previous - $step) > $slack
                || abs($now - $start - $index * $step) > $slack} {
            error "measure: time step is not uniform at time $now"
        }
        set previous $now
    }

    # ngspice substitutes $&tstep with six significant digits, so a period
    # of 1/(500 f0) lands a few ppm off 500 steps. Allow 1e-4, which is a
    # twentieth of a step a period at 500 steps.
    set samples [expr {1.0 / ($f0 * $step)}]
    if {abs($samples - round($samples)) > 1e-4 * $samples} {
        error "measure: the period is not a whole number of time steps"
    }
    set samples [expr {int(round($samples))}]
    set last [expr {$count - 1 - $offset * $samples}]
    set first [expr {$last - $periods * $samples}]
    if {$first < 0} {
        error "measure: the run is shorter than [expr {$periods + $offset}] periods"
    }
    return [list $first $last $step]
}

# Mean over [first, last) of a list, or of a product of two.
proc ::measure::mean {values first last} {
    set sum 0.0
    for {set index $first} {$index < $last} {incr index} {
        set sum [expr {$sum + [lindex $values $index]}]
    }
    return [expr {$sum / ($last - $first)}]
}

proc ::measure::mean_product {left right first last} {
    set sum 0.0
    for {set index $first} {$index < $last} {incr index} {
        set sum [expr {$sum + [lindex $left $index] * [lindex $right $index]}]
    }
    return [expr {$sum / ($last - $first)}]
}

# Magnitude of harmonic n over whole periods by the Fourier integral.
proc ::measure::harmonic {time values n f0 first last} {
    set real 0.0
    set imag 0.0
    set omega [expr {2.0 * acos(-1) * $n * $f0}]
    for {set index $first} {$index < $last} {incr index} {
        set angle [expr {$omega * [lindex $time $index]}]
        set value [lindex $values $index]
        set real [expr {$real + $value * cos($angle)}]
        set imag [expr {$imag + $value * sin($angle)}]
    }
    set count [expr {$last - $first}]
    return [expr {2.0 * hypot($real, $imag) / $count}]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# P_out is the power of the fundamental in the load, because the harmonics
# are not useful output. The whole load power is kept as pload.
proc ::measure::powers {data load f0 first last} {
    set time  [column $data time]
    set out   [column $data v(rfout)]
    set vcc   [column $data v(vcc)]
    set vdd   [column $data v(vdd)]
    set icc   [column $data i(vvcc)]
    set idd   [column $data i(vvdd)]
    set iin   [column $data i(vin)]

    # IN source: only the current it pushes out counts, at vdd
    set pushed {}
    foreach value $iin {
        lappend pushed [expr {$value < 0 ? -$value : 0.0}]
    }

    set fundamental [harmonic $time $out 1 $f0 $first $last]
    set pout  [expr {$fundamental**2 / (2.0 * $load)}]
    set pload [expr {[mean_product $out $out $first $last] / $load}]
    set pvcc  [expr {-[mean_product $vcc $icc $first $last]}]
    set pvdd  [expr {-[mean_product $vdd $idd $first $last]}]
    set pin   [mean_product $vdd $pushed $first $last]
    return [dict create pout $pout pload $pload pvcc $pvcc pvdd $pvdd pin $pin \
        fundamental $fundamental]
}

proc ::measure::dbm {watts} {
    if {$watts <= 0} {
        error "measure: output power $watts W is not positive"
    }
    return [expr {10.0 * log10($watts / 1e-3)}]
}

# Fall time from 90 % to 10 % of the gate's own high level, on the last
# falling edge, so that a gate short of VDD still gives a figure.
proc ::measure::fall_time {values level step first last} {
    set high [expr {0.9 * $level}]
    set low  [expr {0.1 * $level}]
    set found_low -1
    for {set index [expr {$last - 1}]} {$index > $first} {incr index -1} {
        set value [lindex $values $index]
        set before [lindex $values [expr {$index - 1}]]
        if {$found_low < 0} {
            if {$before > $low && $value <= $low} {
                set found_low [expr {$index - 1 + ($before - $low) / ($before - $value)}]
            }
        } elseif {$before >= $high && $value < $high} {
            set found_high [expr {$index - 1 + ($before - $high) / ($before - $value)}]
            return [expr {($found_low - $found_high) * $step}]
        }
    }
    error "measure: no whole falling edge of the gate in the window"
}

proc ::measure::all {data f0 load periods} {
    set time [column $data time]
    lassign [window $time $f0 $periods] first last step
    lassign [window $time $f0 $periods $periods] early_first early_last

    set power [powers $data $load $f0 $first $last]
    set early [powers $data $load $f0 $early_first $early_last]
    dict with power {}
    if {$pvcc <= 0 || $pvdd + $pvcc <= 0} {
        error "measure: supply power is not positive"
    }

    set second_harmonic [harmonic $time [column $data v(rfout)] 2 $f0 $first $last]
    if {$fundamental <= 0 || $second_harmonic <= 0} {
        error "measure: a harmonic of the output is zero"
    }

    set drain [lrange [column $data v(drain)] $first $last]
    set vdd [mean [column $data v(vdd)] $first $last]
    set high {}
    set fall {}
    foreach gate {v(xdut.g0) v(xdut.g1) v(xdut.g2)} {
        set values [column $data $gate]
        set level [tcl::mathfunc::max {*}[lrange $values $first $last]]
        lappend high $level
        lappend fall [fall_time $values $level $step $first $last]
    }

    return [dict create \
        pout_dbm         [dbm $pout] \
        pload_total_dbm  [dbm $pload] \
        drain_eff_pct    [expr {100.0 * $pout / $pvcc}] \
        pae_pct          [expr {100.0 * ($pout - $pin) / ($pvcc + $pvdd)}] \
        vdrain_peak      [tcl::mathfunc::max {*}$drain] \
        h2_dbc           [expr {20.0 * log10($second_harmonic / $fundamental)}] \
        pvcc_mw          [expr {1e3 * $pvcc}] \
        pvdd_mw          [expr {1e3 * $pvdd}] \
        pin_mw           [expr {1e3 * $pin}] \
        gate_high_pct    [expr {100.0 * [tcl::mathfunc::min {*}$high] / $vdd}] \
        gate_fall_ps     [expr {1e12 * [tcl::mathfunc::max {*}$fall]}] \
        pout_drift_db    [expr {[dbm $pout] - [dbm [dict get $early pout]]}]]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        puts stderr "usage: tclsh benches/measure.tcl DATA F0 R_LOAD \[PERIODS\]"
        exit 2
    }
    lassign $argv path f0 load periods
    if {$periods eq ""} {
        set periods 4
    }
    if {[catch {
        foreach {name value} [list F0 $f0 R_LOAD $load] {
            if {![string is double -strict $value] || !($value > 0)} {
                error "measure: $name must be a positive number, not $value"
            }
        }
        if {![string is integer -strict $periods] || $periods < 1} {
            error "measure: PERIODS must be a whole number of at least 1, not $periods"
        }
        set figures [::measure::all [::measure::load $path] $f0 $load $periods]
    } message]} {
        puts stderr $message
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
