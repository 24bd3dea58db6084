# ============================================================================
# codes.test : codes-bench figures against hand values
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::support::root benches codes.tcl]

set script [file join $::support::root benches codes.tcl]

# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------
# Rows as wrdata writes them for codes.sp, on a 50 ps step at 1 GHz. IN is
# low for `lead` periods, then runs one period for each {code amplitude}
# pair in `periods`, then stays low for `rest` periods. Every IN period is
# high for its first half. EN takes the code of a period `launch` samples
# after the rising edge before it (0.1 ns, as the register launches it),
# and `glitches` puts a code on EN in the middle of a running period. Each
# gate is IN AND its bit of the period's code. In a
# run without periods, IN is high from the first to the end period of
# `held`. `drain` and `spikes` set single samples of v(drain) and i(vvcc),
# at times in seconds.
proc waves {path args} {
    set options [dict merge {
        f0        1e9
        samples   20
        vdd       3.3
        vcc       2.5
        icc       -0.04
        idd       -0.002
        rest_icc  -1e-6
        lead      2
        periods   {}
        rest      3
        held      {}
        vdd_ramp  0
        glitches  {}
        drain     {}
        spikes    {}
        launch    2
    } $args]
    dict with options {}

    set pi [expr {acos(-1)}]
    set step [expr {1.0 / ($f0 * $samples)}]
    set running [llength $periods]
    set total [expr {$lead + $running + $rest}]
    set count [expr {$total * $samples + 1}]
    set start [expr {$lead * $samples}]

    # single samples
    set peaks [dict create]
    foreach {at volts} $drain {
        dict set peaks [expr {int(round($at / $step))}] $volts
    }
    set currents [dict create]
    foreach {at amps} $spikes {
        dict set currents [expr {int(round($at / $step))}] $amps
    }
    set shown [dict create]
    foreach {period code} $glitches {
        for {set offset 8} {$offset <= 12} {incr offset} {
            dict set shown [expr {$start + $period * $samples + $offset}] $code
        }
    }
    if {$held ne ""} {
        lassign $held held_first held_end
        set held_first [expr {$held_first * $samples}]
        set held_end   [expr {$held_end * $samples}]
    }

    set names {time v(drain) v(rfout) v(in) v(en0) v(en1) v(en2) i(vvcc)
        i(vvdd) i(vin) v(vcc) v(vdd) v(xdut.g0) v(xdut.g1) v(xdut.g2)}
    set lines [list [join [lmap name $names {format %-15s $name}] ""]]
    for {set index 0} {$index < $count} {incr index} {
        set t [expr {$index * $step}]
        set supply [expr {$vdd_ramp > 0 ? $vdd * min(1.0, $t / $vdd_ramp) : $vdd}]
        set relative [expr {$index - $start}]
        set period [expr {$relative / $samples}]
        set phase [expr {$relative % $samples}]
        set active [expr {$relative >= 0 && $period < $running}]

        # IN
        if {$active} {
            set in [expr {$phase < $samples / 2 ? $supply : 0.0}]
        } elseif {$held ne "" && $index >= $held_first && $index < $held_end} {
            set in $supply
        } else {
            set in 0.0
        }

        # EN
        set next [expr {($relative - $launch) / $samples + 1}]
        set code [expr {$next >= 0 && $next < $running ? [lindex $periods $next 0] : 0}]
        if {[dict exists $shown $index]} {
            set code [dict get $shown $index]
        }
        set enables [lmap bit {0 1 2} {expr {($code >> $bit) & 1 ? $supply : 0.0}}]

        # output, drain and VCC current
        set out 0.0
        set icc_now $rest_icc
        if {$active} {
            set amplitude [lindex $periods $period 1]
            set out [expr {$amplitude * sin(2.0 * $pi * $f0 * $t)}]
            set icc_now $icc
        }
        if {[dict exists $currents $index]} {
            set icc_now [dict get $currents $index]
        }
        set drain_now [expr {[dict exists $peaks $index] ? [dict get $peaks $index] : $vcc}]

        # gates: IN AND the code that the latches hold in this period
        set held_code [expr {$active ? [lindex $periods $period 0] : 0}]
        set gates [lmap bit {0 1 2} {expr {$in > 0 && ($held_code >> $bit) & 1 ? $supply : 0.0}}]

        set row [list $t $drain_now $out $in {*}$enables $icc_now $idd 0.0 \
            $vcc $supply {*}$gates]
        lappend lines [join [lmap value $row {format " %.7e" $value}] ""]
    }
    return [::support::write_lines $path $lines]
}

# End of a run of waves, in seconds
proc run_end {lead running rest} {
    return [expr {($lead + $running + $rest) * 1e-9}]
}

proc measured {path} {
    return [::codes::all [::measure::load $path] 1e9 50]
}

# BODY runs in the caller, with `folder` a scratch folder discarded after it.
proc in_scratch {body} {
    upvar 1 folder folder
    set folder [::support::scratch]
    try {
        uplevel 1 $body
    } finally {
        ::support::discard $folder
    }
}

# ----------------------------------------------------------------------------
# Runs and hand values
# ----------------------------------------------------------------------------
# Supplies: VCC 2.5 V at 40 mA, VDD 3.3 V at 2 mA, IN draws nothing.
set supply_vcc 0.1
set supply_vdd 0.0066

proc pout_watts {amplitude} {
    return [expr {$amplitude**2 / 100.0}]
}

proc watts {dbm} {
    return [expr {1e-3 * 10.0 ** ($dbm / 10.0)}]
}

proc up_amplitude {code} {
    return [expr {0.4 + 0.1 * $code}]
}

proc down_amplitude {code} {
    return [expr {0.25 + 0.05 * $code}]
}

proc settled_amplitude {code} {
    return [expr {0.3 + 0.1 * $code}]
}

# Three periods a code. The first visit of a code is the up-ramp stretch,
# whose first two periods are 10 % lower than its last one.
proc ramp_periods {{sequence {0 1 2 3 4 5 6 7 6 5 4 3 2 1 0}}} {
    set periods {}
    set seen {}
    foreach code $sequence {
        if {$code ni $seen} {
            set level [up_amplitude $code]
            lappend periods [list $code [expr {0.9 * $level}]] \
                [list $code [expr {0.9 * $level}]] [list $code $level]
            lappend seen $code
        } else {
            set level [down_amplitude $code]
            lappend periods {*}[lrepeat 3 [list $code $level]]
        }
    }
    return $periods
}

# As codes.sp with steady = 1: one period at code 0, then codes 1 to 7 for
# twelve periods each, and IN stops after the last. `ratios` scales periods
# 9 to 12 of a code's stretch.
proc settled_periods {{ratios {}}} {
    set periods [list {0 0.1}]
    foreach code {1 2 3 4 5 6 7} {
        set level [settled_amplitude $code]
        set ratio [expr {[dict exists $ratios $code] ? [dict get $ratios $code] : 1.0}]
        lappend periods {*}[lrepeat 8 [list $code $level]] \
            {*}[lrepeat 4 [list $code [expr {$level * $ratio}]]]
    }
    return $periods
}

# drain efficiency and PAE rows for ::support::compare
proc supply_rows {infix code pout tolerance} {
    set total [expr {$::supply_vcc + $::supply_vdd}]
    return [list \
        drain_eff_${infix}code${code}_pct [expr {100.0 * $pout / $::supply_vcc}] $tolerance rel \
        pae_${infix}code${code}_pct       [expr {100.0 * $pout / $total}]        $tolerance rel]
}

# Every _dbm figure is given again in W, as _w.
proc with_watts {figures} {
    dict for {name value} $figures {
        if {[regexp {^(\w+)_dbm$} $name -> stem]} {
            dict set figures ${stem}_w [watts $value]
        }
    }
    return $figures
}

proc figure_names {figures pattern} {
    return [lsort [lsearch -all -inline -regexp [dict keys $figures] $pattern]]
}

# ----------------------------------------------------------------------------
# IN edges and codes
# ----------------------------------------------------------------------------
test codes-edges-ramp {IN edges at every period start and the code of each} -body {
    in_scratch {
        set periods [ramp_periods]
        set data [::measure::load [waves [file join $folder ramp.dat] periods $periods]]
        set edges [::codes::rising_edges $data]
        set want [lmap index [lsearch -all $periods *] {expr {40 + 20 * $index}}]
        set misses {}
        if {$edges ne $want} {
            lappend misses "edges $edges, expected $want"
        }
        set codes [lmap edge $edges {::codes::code_at $data $edge 20}]
        set expected [lmap period $periods {lindex $period 0}]
        if {$codes ne $expected} {
            lappend misses "codes $codes, expected $expected"
        }
        return $misses
    }
} -result {}

# The code is read from the gates, so EN moving two or one samples before
# an edge leaves every period's code as the latches hold it.
test codes-edges-from-gates {the code is the gates', wherever EN moves} -body {
    in_scratch {
        set periods [ramp_periods]
        set expected [lmap period $periods {lindex $period 0}]
        set misses {}
        foreach launch {18 19} {
            set data [::measure::load [waves [file join $folder ramp$launch.dat] \
                periods $periods launch $launch]]
            set edges [::codes::rising_edges $data]
            set codes [lmap edge $edges {::codes::code_at $data $edge 20}]
            if {$codes ne $expected} {
                lappend misses "EN moved [expr {20 - $launch}] samples early:\
                    codes $codes, expected $expected"
            }
        }
        return $misses
    }
} -result {}

# ----------------------------------------------------------------------------
# Ramp
# ----------------------------------------------------------------------------
test codes-ramp-pout {ramp figures over the last period of the up-ramp stretch} -body {
    in_scratch {
        set figures [measured [waves [file join $folder ramp.dat] periods [ramp_periods]]]
        set want {}
        foreach code {1 2 3 4 5 6 7} {
            set pout [pout_watts [up_amplitude $code]]
            lappend want pout_ramp_code${code}_w $pout 1e-6 rel \
                {*}[supply_rows ramp_ $code $pout 1e-6]
        }
        ::support::compare [with_watts $figures] $want
    }
} -result {}

test codes-ramp-names {a ramp gives ramp figures and no settled ones} -body {
    in_scratch {
        set figures [measured [waves [file join $folder ramp.dat] periods [ramp_periods]]]
        list [llength [figure_names $figures {_ramp_code[1-7]_}]] \
            [figure_names $figures {^(pout|drain_eff|pae|pout_drift)_code}] \
            [figure_names $figures {^(vdrain_peak_max|icc_rest_ua|icc_held_ua)$}]
    }
} -result {21 {} {icc_rest_ua vdrain_peak_max}}

# ----------------------------------------------------------------------------
# Settled codes
# ----------------------------------------------------------------------------
proc settled_figures {folder {ratios {}}} {
    return [measured [waves [file join $folder settled.dat] \
        periods [settled_periods $ratios]]]
}

proc drift_rows {figures ratios} {
    set want {}
    foreach code {1 2 3 4 5 6 7} {
        set ratio [expr {[dict exists $ratios $code] ? [dict get $ratios $code] : 1.0}]
        lappend want pout_drift_code${code}_db [expr {20.0 * log10($ratio)}] 1e-6 abs
    }
    return [::support::compare $figures $want]
}

test codes-settled-pout {settled figures over the last four periods of each code} -body {
    in_scratch {
        set figures [settled_figures $folder]
        set want {}
        foreach code {1 2 3 4 5 6 7} {
            set pout [pout_watts [settled_amplitude $code]]
            lappend want pout_code${code}_w $pout 1e-6 rel \
                {*}[supply_rows "" $code $pout 1e-6]
        }
        set misses [::support::compare [with_watts $figures] $want]
        set ramp [figure_names $figures {_ramp_}]
        if {$ramp ne ""} {
            lappend misses "ramp figures in a settled run: $ramp"
        }
        return $misses
    }
} -result {}

test codes-settled-drift-flat {no drift at a constant amplitude} -body {
    in_scratch {
        drift_rows [settled_figures $folder] {}
    }
} -result {}

test codes-settled-drift-rising {a step up between periods 8 and 9 of code 4} -body {
    in_scratch {
        set figures [settled_figures $folder {4 1.2}]
        set misses [drift_rows $figures {4 1.2}]
        if {!([dict get $figures pout_drift_code4_db] > 0)} {
            lappend misses "a larger later output gives a drift that is not positive"
        }
        return $misses
    }
} -result {}

test codes-settled-drift-falling {a step down between periods 8 and 9 of code 2} -body {
    in_scratch {
        set figures [settled_figures $folder {2 0.8}]
        set misses [drift_rows $figures {2 0.8}]
        if {!([dict get $figures pout_drift_code2_db] < 0)} {
            lappend misses "a smaller later output gives a drift that is not negative"
        }
        return $misses
    }
} -result {}

# Code 7's stretch ends with IN's last pulse, as in codes.sp.
test codes-settled-last-stretch {code 7, last in the run, steps up between periods 8 and 9} -body {
    in_scratch {
        set figures [settled_figures $folder {7 1.1}]
        ::support::compare [with_watts $figures] [list \
            pout_code7_w        [pout_watts [expr {1.1 * [settled_amplitude 7]}]] 1e-6 rel \
            pout_drift_code7_db [expr {20.0 * log10(1.1)}]                        1e-6 abs]
    }
} -result {}

# ----------------------------------------------------------------------------
# Drain peak
# ----------------------------------------------------------------------------
proc peak_case {drain} {
    in_scratch {
        set figures [measured [waves [file join $folder ramp.dat] \
            periods [ramp_periods] drain $drain]]
        ::support::compare $figures {vdrain_peak_max 7.2 1e-9 rel}
    }
}

test codes-peak-early-greater {vdrain_peak_max: 7.2 V early, 6.4 V late} -body {
    peak_case {3.26e-9 7.2 44.61e-9 6.4}
} -result {}

test codes-peak-late-greater {vdrain_peak_max: 6.4 V early, 7.2 V late} -body {
    peak_case {3.26e-9 6.4 44.61e-9 7.2}
} -result {}

# ----------------------------------------------------------------------------
# VCC current at rest
# ----------------------------------------------------------------------------
# SPIKES are given as times before the end of the ramp run.
proc rest_case {spikes want} {
    in_scratch {
        set periods [ramp_periods]
        set end [run_end 2 [llength $periods] 3]
        set absolute {}
        foreach {before amps} $spikes {
            lappend absolute [expr {$end - $before}] $amps
        }
        set figures [measured [waves [file join $folder ramp.dat] \
            periods $periods spikes $absolute]]
        ::support::compare $figures [list icc_rest_ua $want 1e-6 rel]
    }
}

test codes-rest-negative-larger {icc_rest_ua: -35 uA against +20 uA, in both orders} -body {
    concat [rest_case {0.7e-9 -35e-6 0.3e-9 20e-6} 35.0] \
        [rest_case {0.7e-9 20e-6 0.3e-9 -35e-6} 35.0]
} -result {}

test codes-rest-positive-larger {icc_rest_ua: +35 uA against -20 uA, in both orders} -body {
    concat [rest_case {0.7e-9 35e-6 0.3e-9 -20e-6} 35.0] \
        [rest_case {0.7e-9 -20e-6 0.3e-9 35e-6} 35.0]
} -result {}

test codes-rest-before-window {icc_rest_ua ignores 100 uA at 1.05 ns before the end} -body {
    rest_case {1.05e-9 -100e-6 0.5e-9 5e-6} 5.0
} -result {}

# ----------------------------------------------------------------------------
# IN held high
# ----------------------------------------------------------------------------
# IN is high from 0 to 10 ns and falls 5 ns before the end. Of the spikes,
# 1.1 ns and 0.5 ns before the fall and 0.2 ns after it, only the middle one
# is inside the held window.
proc held_case {args} {
    in_scratch {
        set figures [measured [waves [file join $folder held.dat] \
            lead 12 held {0 10} rest 3 \
            spikes {8.9e-9 -200e-6 9.5e-9 -42e-6 10.2e-9 300e-6} {*}$args]]
        set misses [::support::compare $figures {icc_held_ua 42.0 1e-6 rel}]
        set codes [figure_names $figures {code}]
        if {$codes ne ""} {
            lappend misses "per-code figures with IN held: $codes"
        }
        foreach name {vdrain_peak_max icc_rest_ua} {
            if {![dict exists $figures $name]} {
                lappend misses "$name: not in the output"
            }
        }
        return $misses
    }
}

test codes-held-from-start {IN high from the first sample} -body {
    held_case
} -result {}

test codes-held-vdd-ramp {IN high as VDD ramps over the first 2 ns} -body {
    held_case vdd_ramp 2e-9
} -result {}

proc refused_in_process {path pattern} {
    if {![catch {measured $path} message]} {
        return [list "no error, figures: $message"]
    }
    if {![regexp -- $pattern $message]} {
        return [list "message does not match '$pattern': $message"]
    }
    return {}
}

test codes-held-too-short {IN low throughout, and IN high for 1.5 periods} -body {
    in_scratch {
        set idle [waves [file join $folder idle.dat] lead 10]
        set short [waves [file join $folder short.dat] lead 10 held {4 5.5}]
        concat [refused_in_process $idle {neither runs nor is held}] \
            [refused_in_process $short {neither runs nor is held}]
    }
} -result {}

# ----------------------------------------------------------------------------
# Missing code
# ----------------------------------------------------------------------------
test codes-missing-code-skipped {a ramp that steps from 4 to 6 holds six codes and has no code 5 figures} -body {
    in_scratch {
        set figures [measured [waves [file join $folder ramp.dat] \
            periods [ramp_periods {0 1 2 3 4 6 7 6 4 3 2 1 0}]]]
        list [dict get $figures codes_held] [figure_names $figures {code5_}] \
            [llength [figure_names $figures {code6_}]]
    }
} -result {6 {} 3}

# Periods 12 to 14 are at code 4, and 15 to 17 at code 6.
test codes-missing-code-glitch {code 5 on EN only in the middle of periods is not held} -body {
    in_scratch {
        set figures [measured [waves [file join $folder ramp.dat] \
            periods [ramp_periods {0 1 2 3 4 6 7 6 4 3 2 1 0}] \
            glitches {12 5 13 5 14 5 15 5 16 5}]]
        list [dict get $figures codes_held] [figure_names $figures {code5_}]
    }
} -result {6 {}}

# A latch that cannot be written leaves every gate off while EN steps.
test codes-gates-never-on {EN stepping with every gate off holds no code} -body {
    in_scratch {
        set path [waves [file join $folder ramp.dat] periods [ramp_periods]]
        set handle [open $path r]
        set lines [split [string trim [read $handle]] \n]
        close $handle
        set lines [linsert [lmap line [lrange $lines 1 end] {lreplace $line 12 14 0.0 0.0 0.0}] 0 [lindex $lines 0]]
        ::support::write_lines $path $lines
        set figures [measured $path]
        list [dict get $figures codes_held] [figure_names $figures {code[0-9]}]
    }
} -result {0 {}}

# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------
proc command_line {folder args} {
    return [::support::run $folder [list [info nameofexecutable] $::script {*}$args]]
}

# non-zero exit, a message, no figure
proc refused {folder data pattern {f0 1e9}} {
    set result [command_line $folder $data $f0 50]
    set message [string trim [dict get $result stderr]]
    set misses {}
    if {[dict get $result status] == 0} {
        lappend misses "exited 0"
    }
    if {[regexp -line {^\w+ = } [dict get $result stdout]]} {
        lappend misses "printed figures: [string range [string trim [dict get $result stdout]] 0 200]"
    }
    if {$message eq ""} {
        lappend misses "no message on stderr"
    } elseif {![regexp -- $pattern $message]} {
        lappend misses "message does not match '$pattern': $message"
    }
    return $misses
}

# BODY edits `lines`, a good ramp file, before codes.tcl reads it.
proc garbled {pattern body {options {}}} {
    in_scratch {
        set data [waves [file join $folder ramp.dat] periods [ramp_periods] {*}$options]
        set lines [::support::read_lines $data]
        eval $body
        ::support::write_lines $data $lines
        refused $folder $data $pattern
    }
}

test codes-refuses-missing-file {no waveform file} -body {
    in_scratch {
        refused $folder [file join $folder absent.dat] {cannot read}
    }
} -result {}

test codes-refuses-missing-column {each used column left out in turn} -body {
    set misses {}
    foreach {name column} {time 0 v(drain) 1 v(rfout) 2 v(in) 3 i(vvcc) 7
            i(vvdd) 8 i(vin) 9 v(vcc) 10 v(vdd) 11 v(xdut.g0) 12 v(xdut.g1) 13
            v(xdut.g2) 14} {
        set pattern [string map {( \\( ) \\)} $name]
        set edit [string map [list COLUMN $column] {
            set lines [lmap line $lines {lreplace $line COLUMN COLUMN}]
        }]
        foreach miss [garbled $pattern $edit] {
            lappend misses "$name: $miss"
        }
    }
    return $misses
} -result {}

test codes-refuses-non-numeric {a letter in v(rfout), and nan in i(vvcc)} -body {
    concat [garbled {not a number} {
        set row [lindex $lines 300]
        lset row 2 1.0O00000e-01
        lset lines 300 " [join $row { }]"
    }] [garbled {not a number} {
        set row [lindex $lines 700]
        lset row 7 nan
        lset lines 700 " [join $row { }]"
    }]
} -result {}

test codes-refuses-shifted-sample {one time value 0.4 of a step off the grid} -body {
    garbled {uniform} {
        set row [lindex $lines 500]
        lset row 0 [format %.7e [expr {[lindex $row 0] + 0.4 * 5e-11}]]
        lset lines 500 " [join $row { }]"
    }
} -result {}

# codes.sp writes about 20 000 rows, so the run here is as long. At that
# length one missing row moves the mean step by less than 1e-4.
test codes-refuses-dropped-row {one row missing in a run of 20 000 rows} -body {
    garbled {uniform} {
        set lines [lreplace $lines 500 500]
    } {rest 955}
} -result {}

test codes-refuses-f0 {F0 of zero and below on the command line} -body {
    in_scratch {
        set data [waves [file join $folder ramp.dat] periods [ramp_periods]]
        concat [refused $folder $data {F0} 0] [refused $folder $data {F0} -1e9]
    }
} -result {}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
test codes-command-line {ramp run printed as name = value lines} -body {
    in_scratch {
        set periods [ramp_periods]
        set end [run_end 2 [llength $periods] 3]
        set data [waves [file join $folder ramp.dat] periods $periods \
            drain {20.05e-9 6.8} spikes [list [expr {$end - 0.4e-9}] -12e-6]]
        set result [command_line $folder $data 1e9 50]
        if {[dict get $result status] != 0} {
            return [list "exited [dict get $result status]: [string trim [dict get $result stderr]]"]
        }

        # every line parsed
        set figures [dict create]
        set misses {}
        foreach line [split [string trim [dict get $result stdout]] \n] {
            if {![regexp {^(\w+) = (\S+)$} $line -> name value]
                    || ![string is double -strict $value]
                    || [regexp -nocase {inf|nan} $value]} {
                lappend misses "unparsed line: $line"
                continue
            }
            dict set figures $name $value
        }

        set want [list vdrain_peak_max 6.8 1e-5 rel icc_rest_ua 12.0 1e-5 rel codes_held 7 0 abs]
        foreach code {1 2 3 4 5 6 7} {
            set pout [pout_watts [up_amplitude $code]]
            lappend want pout_ramp_code${code}_dbm [expr {10.0 * log10($pout / 1e-3)}] 1e-5 rel \
                {*}[supply_rows ramp_ $code $pout 1e-5]
        }
        lappend misses {*}[::support::compare $figures $want]
        set names [lmap {name value tolerance kind} $want {set name}]
        set extra [lsort [lmap name [dict keys $figures] {
            if {$name in $names} continue
            set name
        }]]
        if {$extra ne ""} {
            lappend misses "unexpected figures: $extra"
        }
        return $misses
    }
} -result {}

cleanupTests
