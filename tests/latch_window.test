# ============================================================================
# latch_window.test : latch classes and setup and hold on synthetic waves
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::support::root studies latch_window.tcl]

# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------
# Seven IN periods at 990 MHz and half duty, 500 samples a period. g0 has a
# trapezoid for every period listed in `pulses`, `delay` after IN's rising
# edge, with 30 ps edges, so that a long delay runs it past IN's next edge.
# `heights` (fractions of VDD) and `widths` (s) override single periods.
# EN0 crosses VDD/2 `shift` after IN's rising edge of period 4.
proc waves {args} {
    set options [dict merge {
        f0      990e6
        vdd     3.0
        rise    1
        shift   -100e-12
        pulses  {4 5 6}
        heights {}
        widths  {}
        width   505e-12
        delay   150e-12
        periods 7
    } $args]
    dict with options {}
    set period [expr {1.0 / $f0}]
    set step [expr {$period / 500}]
    set edge 20e-12
    set high [expr {0.5 * $period}]
    set ramp 30e-12
    set at [expr {4 * $period + $edge / 2 + $shift}]

    set data [dict create time {} v(in) {} v(en0) {} v(xdut.g0) {} v(vdd) {}]
    set count [expr {int(round($periods * 500)) + 1}]
    for {set index 0} {$index < $count} {incr index} {
        set t [expr {$index * $step}]
        set phase [expr {fmod($t, $period)}]

        if {$phase < $edge} {
            set in [expr {$vdd * $phase / $edge}]
        } elseif {$phase < $high} {
            set in $vdd
        } elseif {$phase < $high + $edge} {
            set in [expr {$vdd * (1.0 - ($phase - $high) / $edge)}]
        } else {
            set in 0.0
        }

        set fraction [expr {min(1.0, max(0.0, ($t - $at) / $edge + 0.5))}]
        set en [expr {$vdd * ($rise ? $fraction : 1.0 - $fraction)}]

        set gate 0.0
        foreach cycle $pulses {
            set top [expr {[dict exists $heights $cycle] ? [dict get $heights $cycle] : 1.0}]
            set wide [expr {[dict exists $widths $cycle] ? [dict get $widths $cycle] : $width}]
            set local [expr {$t - $cycle * $period - $delay}]
            set level 0.0
            if {$local > 0 && $local < $ramp} {
                set level [expr {$top * $vdd * $local / $ramp}]
            } elseif {$local >= $ramp && $local < $ramp + $wide} {
                set level [expr {$top * $vdd}]
            } elseif {$local >= $ramp + $wide && $local < 2 * $ramp + $wide} {
                set level [expr {$top * $vdd * (1.0 - ($local - $ramp - $wide) / $ramp)}]
            }
            set gate [expr {max($gate, $level)}]
        }

        foreach name {time v(in) v(en0) v(xdut.g0) v(vdd)} value [list $t $in $en $gate $vdd] {
            dict lappend data $name $value
        }
    }
    return $data
}

proc result_of {args} {
    set rise [expr {[dict exists $args rise] ? [dict get $args rise] : 1}]
    return [::latch::classify [waves {*}$args] $rise]
}

proc class_of {args} {
    return [dict get [result_of {*}$args] class]
}

proc ps {value} {
    return [format %.1f [expr {1e12 * $value}]]
}

# ----------------------------------------------------------------------------
# Classes
# ----------------------------------------------------------------------------
test latch-new-rising {a whole pulse in period 4 after a rising EN0 is new} -body {
    set result [result_of]
    dict with result {
        list $class [format %.2f $peak] [ps [expr {$on - $reference}]] [ps $start] [ps $lag] [ps $shift]
    }
} -result {new 3.00 0.0 155.0 155.0 -100.0}

test latch-new-late-gate {a gate pulse that runs past IN's next edge is whole} -body {
    set result [result_of delay 570e-12]
    dict with result {
        list $class [ps $on] [ps $reference] [ps $lag]
    }
} -result {new 535.0 535.0 575.0}

test latch-runt-late-gate {a short pulse behind a long gate delay is a runt} -body {
    class_of delay 570e-12 widths {4 480e-12}
} -result runt

test latch-old-rising {no pulse in period 4 after a rising EN0 is old} -body {
    class_of pulses {5 6} shift 100e-12
} -result old

test latch-new-falling {no pulse in period 4 after a falling EN0 is new} -body {
    class_of rise 0 pulses {0 1 2 3}
} -result new

test latch-old-falling {a whole pulse in period 4 after a falling EN0 is old} -body {
    class_of rise 0 pulses {0 1 2 3 4} shift 100e-12
} -result old

test latch-runt-low {a pulse at half VDD in period 4 is a runt} -body {
    class_of heights {4 0.5}
} -result runt

test latch-runt-late {a full-height pulse 40 ps short in period 4 is a runt} -body {
    class_of widths {4 465e-12}
} -result runt

test latch-runt-falling {a falling EN0 that leaves a low pulse in period 4 is a runt} -body {
    class_of rise 0 pulses {0 1 2 3 4} heights {4 0.3}
} -result runt

# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
test latch-peak-inside {a peak at 90.5 % of VDD is high enough} -body {
    class_of heights {4 0.905}
} -result new

test latch-peak-past {a peak at 89.5 % of VDD is a runt} -body {
    class_of heights {4 0.895}
} -result runt

test latch-on-time-inside {9.5 ps less time above VDD/2 than period 5 is new} -body {
    class_of widths {4 495.5e-12}
} -result new

test latch-on-time-past {10.5 ps less time above VDD/2 than period 5 is a runt} -body {
    class_of widths {4 494.5e-12}
} -result runt

test latch-on-time-longer {10.5 ps more time above VDD/2 than period 5 is a runt} -body {
    class_of widths {4 515.5e-12}
} -result runt

test latch-low-inside {a falling EN0 with g0 at 9.5 % of VDD in period 4 is new} -body {
    class_of rise 0 pulses {0 1 2 3 4} heights {4 0.095}
} -result new

test latch-low-past {a falling EN0 with g0 at 10.5 % of VDD in period 4 is a runt} -body {
    class_of rise 0 pulses {0 1 2 3 4} heights {4 0.105}
} -result runt

# ----------------------------------------------------------------------------
# Setup and hold
# ----------------------------------------------------------------------------
set sorted {
    {-300 new} {-80 new} {-60 new} {-40 runt} {-20 old} {0 runt} {20 old} {40 old} {300 old}
}

test latch-window-sorted {setup and hold from sorted shifts} -body {
    ::latch::window $sorted
} -result {60 20}

test latch-window-descending {shifts in descending order} -body {
    ::latch::window [lreverse $sorted]
} -result {60 20}

test latch-window-shuffled {shifts in no order} -body {
    ::latch::window [lmap index {4 0 8 2 6 1 7 3 5} {lindex $sorted $index}]
} -result {60 20}

test latch-window-inside {clean classes between setup and hold are listed} -body {
    ::latch::clean_inside $sorted 60 20
} -result {{-20 (old)}}

test latch-window-signs {an edge taken after IN's rise gives a negative setup} -body {
    ::latch::window {{-20 new} {0 new} {20 runt} {40 old} {60 old}}
} -result {0 40}

test latch-window-from-waves {classes of synthetic runs give setup and hold} -body {
    set rows {}
    foreach shift {-100 -80 -60 -40 -20 0 20 40} {
        if {$shift <= -60} {
            set options [list pulses {4 5 6}]
        } elseif {$shift < 0} {
            set options [list pulses {4 5 6} widths {4 440e-12}]
        } else {
            set options [list pulses {5 6}]
        }
        lappend rows [list $shift [class_of shift ${shift}e-12 {*}$options]]
    }
    ::latch::window $rows
} -result {60 0}

test latch-window-no-setup {a sweep whose earliest shift is not new} -body {
    ::latch::window {{-40 runt} {-20 new} {0 old}}
} -returnCodes error -match glob -result {*earliest shift, -40 ps, is not new*}

test latch-window-no-hold {a sweep whose latest shift is not old} -body {
    ::latch::window {{-40 new} {0 old} {20 runt}}
} -returnCodes error -match glob -result {*latest shift, 20 ps, is not old*}

test latch-window-twice {a shift given twice} -body {
    ::latch::window {{-40 new} {0 old} {0 runt}}
} -returnCodes error -match glob -result {*shift 0 given twice*}

test latch-window-garbled {a row without its class} -body {
    ::latch::window {{-40 new} {0} {20 old}}
} -returnCodes error -match glob -result {*expected a shift and a class*}

test latch-window-unknown-class {a class that is none of new, old and runt} -body {
    ::latch::window {{-40 new} {0 late} {20 old}}
} -returnCodes error -match glob -result {*not a class: late*}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
proc sweep {classes} {
    set rows {}
    foreach {shift class} $classes {
        lappend rows [list $shift [dict create class $class peak 3.0 on 500e-12 start 160e-12 \
            reference 500e-12 lag 150e-12 shift ${shift}e-12]]
    }
    return $rows
}

proc report_of {results} {
    ::latch::report $results {slow fast} 990e6 0.48 {heading}
}

set clean [dict create \
    {slow rise} [sweep {20 old -40 new -20 runt 0 old}] \
    {slow fall} [sweep {-60 new -40 new -20 old 0 old}] \
    {fast rise} [sweep {-60 new -40 runt -20 runt 0 old}] \
    {fast fall} [sweep {-60 new -40 new -20 new 0 old}]]

test latch-report-summary {setup and hold rows of every sweep} -body {
    lassign [report_of $clean] text missing
    list $missing [regexp -all -inline -line {^(?:slow|fast) .*$} $text]
} -result {{} {{slow           rising           40        0} {slow           falling          40      -20} {fast           rising           60        0} {fast           falling          20        0}}}

test latch-report-range {clock-to-output range from the longest setup and hold} -body {
    lassign [report_of $clean] text
    regexp -all -inline -line -nocase {^.*range.*$} $text
} -result {{Clock-to-output range of the EN launch: 0 to 950.1 ps after IN's rising edge.} {Range that settles EN within IN's shortest high phase (48 % of 990 MHz): 0 to 484.8 ps.}}

test latch-report-missing {a sweep without setup leaves the range unstated} -body {
    set results $clean
    dict set results {slow rise} [sweep {-40 runt -20 old 0 old}]
    lassign [report_of $results] text missing
    list $missing [regexp -inline -line {^No clock-to-output range.*$} $text]
} -result {{{slow, EN0 rising: the earliest shift, -40 ps, is not new, so the sweep gives no setup}} {{No clock-to-output range is stated for the macro, because these sweeps give no setup or hold:}}}

test latch-report-partial {the range of the sweeps that give both} -body {
    set results $clean
    dict set results {fast rise} [sweep {-40 runt -20 old 0 old}]
    lassign [report_of $results] text
    regexp -all -inline -line {^(?:The lines|Clock-to-output).*$} $text
} -result {{The lines below hold for the other sweeps alone.} {Clock-to-output range of the EN launch: 0 to 970.1 ps after IN's rising edge.}}

test latch-report-negative-hold {a hold before IN's edge starts the range at 0} -body {
    set results $clean
    dict set results {fast rise} [sweep {-60 new -40 old -20 old 0 old}]
    dict set results {slow rise} [sweep {-60 new -40 new -20 old 0 old}]
    dict set results {fast fall} [sweep {-60 new -40 new -20 old 0 old}]
    lassign [report_of $results] text
    regexp -all -inline -line {^(?:The hold|Clock-to-output).*$} $text
} -result {{Clock-to-output range of the EN launch: 0 to 950.1 ps after IN's rising edge.} {The hold lets EN change up to 20 ps before IN's rising edge.}}

test latch-report-no-runs {a corner without runs} -body {
    report_of [dict remove $clean {fast fall}]
} -returnCodes error -match glob -result {*no runs of fast, EN0 fall}

test latch-jobs {one folder a corner, direction and shift} -body {
    set jobs [::latch::jobs out {slow}]
    list [llength $jobs] [lindex $jobs 0] [lindex $jobs end]
} -result {62 {slow rise 1 -300 out/slow/rise_-300} {slow fall 0 300 out/slow/fall_+300}}

proc state_of {text} {
    set folder [::support::scratch]
    try {
        set path [file join $folder sweep.txt]
        set handle [open $path w]
        puts -nonewline $handle $text
        close $handle
        return [::latch::sweep_state $path]
    } finally {
        ::support::discard $folder
    }
}

test latch-sweep-clean {the sweep's commit on a clean tree} -body {
    state_of "e8b1e43 Codes bench\n\n"
} -result {{e8b1e43 Codes bench} {}}

test latch-sweep-changed {the sweep's commit with changed files} -body {
    state_of "e8b1e43 Codes bench\nMakefile, benches/power.sp\n"
} -result {{e8b1e43 Codes bench} {Makefile, benches/power.sp}}

test latch-sweep-garbled {a sweep file without its second line} -body {
    state_of "e8b1e43 Codes bench\n"
} -returnCodes error -match glob -result {*expected a commit line and a line of changed files}

# ----------------------------------------------------------------------------
# Refused waveforms
# ----------------------------------------------------------------------------
test latch-missing-column {waveforms without g0} -body {
    ::latch::classify [dict remove [waves] v(xdut.g0)] 1
} -returnCodes error -match glob -result {*no vector v(xdut.g0)*}

test latch-short-column {g0 with one value less than time} -body {
    set data [waves]
    dict set data v(xdut.g0) [lrange [dict get $data v(xdut.g0)] 0 end-1]
    ::latch::classify $data 1
} -returnCodes error -match glob -result {*v(xdut.g0) has 3500 values, time has 3501*}

test latch-garbled-value {a value that is not a number} -body {
    set data [waves]
    dict set data v(in) [lreplace [dict get $data v(in)] 10 10 1.2.3]
    ::latch::classify $data 1
} -returnCodes error -match glob -result {*v(in): not a number: 1.2.3*}

test latch-time-back {a time that does not increase} -body {
    set data [waves]
    dict set data time [lreplace [dict get $data time] 20 20 0.0]
    ::latch::classify $data 1
} -returnCodes error -match glob -result {*time does not increase at 0.0*}

test latch-garbled-file {a data row with a value missing} -setup {
    set folder [::support::scratch]
} -body {
    set data [waves]
    set names [dict keys $data]
    set lines [list [join $names " "]]
    set count [llength [dict get $data time]]
    for {set index 0} {$index < $count} {incr index} {
        lappend lines [join [lmap name $names {lindex [dict get $data $name] $index}] " "]
    }
    lset lines 100 [lrange [lindex $lines 100] 0 end-1]
    ::support::write_lines [file join $folder latch_window.dat] $lines
    ::latch::classify [::measure::load [file join $folder latch_window.dat]] 1
} -cleanup {
    ::support::discard $folder
} -returnCodes error -match glob -result {*line 101: expected 5 values*}

test latch-no-reference-old {a rising EN0 not taken by period 5 is old} -body {
    set result [result_of pulses {}]
    dict with result {
        list $class [format %.2f $peak] $reference $lag
    }
} -result {old 0.00 {} {}}

test latch-no-reference-runt {a rising EN0 that gives only runts is a runt} -body {
    class_of pulses {4 5} heights {4 0.5 5 0.5}
} -result runt

test latch-no-reference-falling {a falling EN0 with no whole pulse in period 3} -body {
    class_of rise 0 pulses {}
} -returnCodes error -match glob -result {*g0 has no whole pulse in period 3}

test latch-short-run {a run that stops before period 6} -body {
    class_of periods 5.5
} -returnCodes error -match glob -result {*IN rises 6 times, expected 7 or more*}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
set composed {* run at ss
.lib models.lib mos_ss
.param vdd=3.0
.include cells.spice
.param periods = 12
.control
tran 1p 1n
.endc
.param vdd=3.0
.param vcc_scale=0.9
.end}

set body {* bench title
.param en_shift   = 0
.param en_rise    = 1
Vvdd vdd 0 {vdd}
.control
wrdata latch_window.dat v(in)
.endc
.end}

test latch-deck {header, body without title and .end, trailer} -body {
    ::latch::deck $composed $body -40 0
} -result {* run at ss
.lib models.lib mos_ss
.param vdd=3.0
.include cells.spice
.param en_shift   = -40e-12
.param en_rise    = 0
Vvdd vdd 0 {vdd}
.control
wrdata latch_window.dat v(in)
.endc
.param vdd=3.0
.param vcc_scale=0.9
.end
}

test latch-deck-unparsed {a line after .endc that is no parameter} -body {
    ::latch::deck [string map {".param vcc_scale=0.9" "Vextra a 0 1"} $composed] $body 0 1
} -returnCodes error -match glob -result {*unparsed line after .endc: Vextra a 0 1}

test latch-deck-no-include {a composed deck without the cells include} -body {
    ::latch::deck [string map {".include cells.spice" ""} $composed] $body 0 1
} -returnCodes error -match glob -result {*0 lines matching*cells*expected 1}

cleanupTests
