# ============================================================================
# driver.test : gate-driver chains, bench figures and the pick
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
foreach file {record.tcl toml.tcl devices.tcl netlist.tcl spice.tcl workers.tcl designset.tcl switch.tcl driver.tcl} {
    source [file join $::support::root sizer $file]
}

set limits  [::classe::switch::limits [file join $::support::root signoff classe_pa.limits.toml]]
set typical [::classe::driver::setting $limits tt 1.06 0.5 1.1]
set slow    [::classe::driver::setting $limits ss_hot_low 0.954 0.5 1.1]
set f0      990e6
set period  [expr {1.0 / $f0}]
set pi      [expr {acos(-1)}]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted: $message"
    }
    if {![regexp -- $pattern $message]} {
        return "message does not match '$pattern': $message"
    }
    return ""
}

proc candidate {high fall power args} {
    return [dict create gate_high_pct $high fall_ps $fall power_mw $power {*}$args]
}

# best tag and met flag of a pick
proc picked {args} {
    lassign [::classe::driver::pick $args] best met
    return [list [dict get $best tag] $met]
}

proc settled {} {
    set path [file join $::support::cases driver settled.txt]
    return [::classe::spice::values [::support::slurp $path] [::classe::driver::names] $path]
}

# Linear interpolation of PWL points, held flat past either end.
proc pwl_at {points time} {
    set before_time {}
    foreach {at value} $points {
        if {$at >= $time} {
            if {$before_time eq "" || $at == $time} {
                return $value
            }
            return [expr {$before_value + ($value - $before_value) * ($time - $before_time)
                / ($at - $before_time)}]
        }
        set before_time $at
        set before_value $value
    }
    return $before_value
}

proc point_at {points time} {
    foreach {at value} $points {
        if {abs($at - $time) < 1e-15} {
            return $value
        }
    }
    return "none"
}

proc task {folder setting} {
    return [dict create folder $folder setting $setting segment 0 fingers 2 \
        wn {0.7 5.6} wp {1.05 2.8}]
}

# ----------------------------------------------------------------------------
# Pick
# ----------------------------------------------------------------------------
foreach {name order} {lower-first {a b} lower-second {b a}} {
    test driver-pick-power-$name "the met candidate of lower power wins ($name)" -body {
        set pool [dict create a [candidate 99 60 1.5 tag a] b [candidate 99 60 2.0 tag b]]
        picked {*}[lmap key $order {dict get $pool $key}]
    } -result {a 1}
}

test driver-pick-tie {on equal power the earlier candidate wins} -body {
    picked [candidate 98 70 1.5 tag first] [candidate 99 60 1.5 tag second]
} -result {first 1}

foreach {name high fall met} {
    gate-inside  95.0   60     1
    gate-past    94.99  60     0
    fall-inside  99     100.0  1
    fall-past    99     100.01 0
} {
    test driver-pick-limit-$name "gate $high % and fall $fall ps give met $met" -body {
        picked [candidate $high $fall 1.0 tag only]
    } -result [list only $met]
}

foreach {name order} {met-first {met unmet} met-second {unmet met}} {
    test driver-pick-met-beats-unmet-$name "a met candidate beats an unmet one of lower power ($name)" -body {
        set pool [dict create met [candidate 96 90 3.0 tag met] unmet [candidate 94 90 1.0 tag unmet]]
        picked {*}[lmap key $order {dict get $pool $key}]
    } -result {met 1}
}

# Shortfalls 0.01 (gate) and 0.05 (fall); the smaller one has the higher power.
foreach {name order} {smaller-first {near far} smaller-second {far near}} {
    test driver-pick-shortfall-$name "with none met the smaller shortfall wins ($name)" -body {
        set pool [dict create near [candidate 94.05 80 5.0 tag near] far [candidate 97 105 1.0 tag far]]
        picked {*}[lmap key $order {dict get $pool $key}]
    } -result {near 0}
}

foreach {name order} {failed-first {failed good} failed-second {good failed}} {
    test driver-pick-error-skipped-$name "a failed run never wins, even at the least power ($name)" -body {
        set pool [dict create \
            failed [candidate 99 50 0.1 tag failed error "spice: no value for t10_2"] \
            good   [candidate 96 90 2.0 tag good]]
        picked {*}[lmap key $order {dict get $pool $key}]
    } -result {good 1}
}

test driver-pick-all-failed {every candidate failed gives an error} -body {
    refused {::classe::driver::pick [list [dict create error one] [dict create error two]]} {failed}
} -result {}

test driver-pick-no-power {a candidate without power_mw gives an error} -body {
    refused {::classe::driver::pick [list [candidate 99 60 1.0] [dict create gate_high_pct 99 fall_ps 60]]} \
        {no power_mw}
} -result {}

foreach power {0 -1.0} {
    test driver-pick-power-$power "a candidate drawing $power mW gives an error" -body {
        refused {::classe::driver::pick [list [candidate 99 60 2.0] [candidate 99 60 $power]]} \
            {draws no power}
    } -result {}
}

foreach {name key value} {
    power-abc  power_mw       abc
    fall-nan   fall_ps        nan
    gate-empty gate_high_pct  {}
} {
    test driver-pick-garbled-$name "$key of '$value' gives an error" -body {
        set bad [candidate 99 60 1.0]
        dict set bad $key $value
        refused {::classe::driver::pick [list [candidate 99 60 2.0] $bad]} "candidate 2 $key: not a number"
    } -result {}
}

# ----------------------------------------------------------------------------
# Stage widths
# ----------------------------------------------------------------------------
test driver-widths-even-count {an even inverter count is refused} -body {
    refused {::classe::driver::widths 2 3 0.5} {2 inverters}
} -result {}

test driver-widths-stages {three inverters give four stages of each kind} -body {
    lassign [::classe::driver::widths 3 3 0.5] wn wp
    list [llength $wn] [llength $wp]
} -result {4 4}

# Grid corners: the narrowest and widest chains of each inverter count.
set chains {
    {1 8 0.4 0.7} {1 24 1.25 5.6} {3 2.5 0.4 0.7} {3 5 1.25 5.6} {5 2 0.4 0.7} {5 3.6 1.25 5.6}
}

test driver-widths-fingers {every width splits into whole 10 nm fingers of at most the finger limit} -body {
    set misses {}
    foreach chain $chains {
        foreach width [concat {*}[::classe::driver::widths {*}$chain]] {
            if {[catch {::classe::devices::fingers $width $::classe::driver::widest} message]} {
                lappend misses "$chain: $message"
            }
        }
    }
    set misses
} -result {}

test driver-width-whole-number {a whole-number target of 14 um gives 14 um in five fingers} -body {
    set total [::classe::driver::width 14]
    list $total [::classe::devices::fingers $total $::classe::driver::widest]
} -result {14 5}

test driver-widths-first-nmos {the first NMOS is at least 0.7 um} -body {
    set misses {}
    foreach chain [concat $chains {{3 3 0.5}}] {
        set first [lindex [::classe::driver::widths {*}$chain] 0 0]
        if {!($first >= 0.7)} {
            lappend misses "$chain: $first um"
        }
    }
    set misses
} -result {}

# Each finger is rounded to 10 nm, so a stage may be off its target by up to
# 10 nm per finger.
foreach chain {{3 3 0.5 0.7} {5 3.6 1.25 1.4}} {
    test driver-widths-taper-[join $chain _] "NMOS stage k of $chain is first times taper to the k" -body {
        lassign $chain count taper ratio first
        set misses {}
        set stage 0
        foreach width [lindex [::classe::driver::widths {*}$chain] 0] {
            set target [expr {$first * pow($taper, $stage)}]
            set slack [expr {0.01 * [::classe::devices::fingers $width $::classe::driver::widest] + 1e-9}]
            if {abs($width - $target) > $slack} {
                lappend misses "stage $stage: $width um against $target um"
            }
            incr stage
        }
        set misses
    } -result {}
}

test driver-widths-pn-ratio {PMOS is 0.75 times NMOS in the NAND, 1.5 times in the inverters, and the last stage takes its own ratio} -body {
    lassign [::classe::driver::widths 3 3 0.6] wn wp
    set misses {}
    foreach n $wn p $wp ratio {0.75 1.5 1.5 0.6} {
        set target [expr {$n * $ratio}]
        if {abs($p - $target) > 0.01 * [::classe::devices::fingers $p $::classe::driver::widest] + 1e-9} {
            lappend misses "PMOS $p um against $target um"
        }
    }
    set misses
} -result {}

# ----------------------------------------------------------------------------
# Drain waveform
# ----------------------------------------------------------------------------
# D = 0.4 makes the off interval longer than the on interval.
set duty   0.4
set q      1.1
set vcc    1.06
set phase  0.7e-9
set count  3
set points [::classe::driver::drain $vcc $duty $q $phase $count]

test driver-drain-advance {the PWL times strictly advance} -body {
    set misses {}
    set previous -1
    foreach {time value} $points {
        if {!($time > $previous)} {
            lappend misses $time
        }
        set previous $time
    }
    set misses
} -result {}

test driver-drain-zero-at-edges {the drain is 0 where each off interval starts and ends} -body {
    set misses {}
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$k * $period + $phase}]
        foreach time [list $start [expr {$start + (1 - $duty) * $period}]] {
            set value [point_at $points $time]
            if {$value eq "none" || $value != 0} {
                lappend misses "period $k at $time s: $value"
            }
        }
    }
    set misses
} -result {}

test driver-drain-zero-while-on {the drain is 0 in every on interval} -body {
    set misses {}
    set times [list [expr {$phase / 2}]]
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {($k + 1 - $duty / 2) * $period + $phase}]
    }
    foreach time $times {
        if {[pwl_at $points $time] != 0} {
            lappend misses "$time s: [pwl_at $points $time]"
        }
    }
    foreach {time value} $points {
        set offset [expr {fmod($time - $phase + 10 * $period, $period)}]
        set inside [expr {$time > $phase && $offset > 1e-15 && $offset < (1 - $duty) * $period - 1e-15}]
        if {!$inside && $value != 0} {
            lappend misses "point at $time s: $value"
        }
    }
    set misses
} -result {}

# Middle of the off interval: theta = theta_off + (2 pi - theta_off) / 2.
test driver-drain-middle {the middle of each off interval is V_CC times the design-set voltage} -body {
    set state [dict get [::classe::designset::solve $duty $q] state]
    set theta [expr {2 * $pi * $duty + (2 * $pi - 2 * $pi * $duty) / 2}]
    set hand [expr {$vcc * [lindex [::classe::designset::voltage $state $theta] 0]}]
    set figures [dict create]
    for {set k 0} {$k < $count} {incr k} {
        dict set figures period$k [point_at $points [expr {($k + (1 - $duty) / 2) * $period + $phase}]]
    }
    ::support::compare $figures [list period0 $hand 1e-9 rel period1 $hand 1e-9 rel period2 $hand 1e-9 rel]
} -result {}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# settled.txt at VDD = 3.0 V: high 2.9 V, fall 7.790101 - 7.710101 = 80 ps,
# alpha 5e-13 / 2e-13 = 2.5, power 1e3 (5e-13 * 3.0 * 990e6 + 1e-5) =
# 1.495 mW, phase 7.750101 ns - 7 / 990 MHz = 0.6793939 ns.
test driver-figures-hand {figures of settled.txt match the hand values} -body {
    set figures [::classe::driver::figures [settled] 3.0]
    ::support::compare $figures [list \
        gate_high_pct [expr {290.0 / 3}] 1e-9 rel \
        fall_ps       80.0               1e-9 rel \
        alpha         2.5                1e-9 rel \
        power_mw      1.495              1e-9 rel \
        pin_mw        0.01               1e-9 rel \
        qgate_pc      0.2                1e-9 rel \
        duty_pct      49.5               1e-9 rel \
        phase         6.793939e-10       1e-6 rel]
} -result {}

foreach {name key value pattern} {
    qgate-zero   qgate_2  0             {gate charge}
    qdd-zero     qdd_2    0             {VDD charge}
    qdd-positive qdd_2    5.00000e-13   {VDD charge}
    no-fall      t10_2    7.710101e-09  {falling edge}
    rise-late    r50_2    7.760101e-09  {falls through VDD/2 before it rises}
} {
    test driver-figures-refuses-$name "$key of $value is refused" -body {
        set values [settled]
        dict set values $key $value
        refused {::classe::driver::figures $values 3.0} $pattern
    } -result {}
}

# The gate-high slack is 0.1 % of VDD, that is 3 mV at 3.0 V.
test driver-figures-unsettled-past {a gate high 4.5 mV lower the period before is refused} -body {
    set values [settled]
    dict set values high_1 2.8955
    refused {::classe::driver::figures $values 3.0} {gate_high_pct moved}
} -result {}

test driver-figures-unsettled-inside {a gate high 1.5 mV lower the period before is accepted} -body {
    set values [settled]
    dict set values high_1 2.8985
    format %.4f [dict get [::classe::driver::figures $values 3.0] gate_high_pct]
} -result 96.6667

test driver-figures-missing-name {a measure missing from the values is refused} -body {
    set values [settled]
    dict unset values pin_1
    refused {::classe::driver::figures $values 3.0} {pin_1}
} -result {}

# ----------------------------------------------------------------------------
# Setting and deck
# ----------------------------------------------------------------------------
test driver-setting-unknown-corner {a corner the limits do not hold is refused} -body {
    refused {::classe::driver::setting $limits nokit 1.06 0.5 1.1} {corner nokit}
} -result {}

test driver-deck-unknown-option {an unknown deck option is refused} -body {
    refused {::classe::driver::deck $typical 0 2 {0.7 5.6} {1.05 2.8} -drains {}} {unknown option -drains}
} -result {}

test driver-deck-slow-corner {the ss_hot_low deck loads mos_ss at 85 C and 3.0 V} -body {
    set deck [::classe::driver::deck $slow 0 2 {0.7 5.6} {1.05 2.8}]
    list [regexp {\n\.lib \S+ mos_ss\n} $deck] [regexp {\n\.temp 85\n} $deck] \
        [regexp {\nVvdd\s+VDD\s+0\s+3\.0\n} $deck]
} -result {1 1 1}

test driver-deck-drain-pwl {drain points give a PWL drain source} -body {
    set deck [::classe::driver::deck $typical 0 2 {0.7 5.6} {1.05 2.8} -drain $points]
    regexp {\nVdrain\s+DRAIN\s+0\s+pwl\(} $deck
} -result 1

test driver-deck-drain-held {without drain points the drain is held at 0} -body {
    set deck [::classe::driver::deck $typical 0 2 {0.7 5.6} {1.05 2.8}]
    list [regexp {pwl\(} $deck] [regexp {\nVdrain\s+DRAIN\s+0\s+0\n} $deck]
} -result {0 1}

# ----------------------------------------------------------------------------
# Bench runs
# ----------------------------------------------------------------------------
# With the drain at 0, the positive gate current over a period is the charge
# of the gate's rise, so it must equal a W V_high with a from the slow ramp
# of switch.tcl. V_high includes the small overshoot as the last stage turns
# off, which the 10 % allows for.
test driver-bench-gate-charge {the timing run's gate charge matches a W V_high within 10 %} -body {
    set folder [::support::scratch]
    try {
        set measured [::classe::switch::measure [file join $folder ab] $limits tt]
        lassign [::classe::driver::widths 3 3 0.5] wn wp
        set deck [::classe::driver::deck $typical 0 2 $wn $wp -periods 6]
        set values [::classe::spice::run [file join $folder timing] $deck [::classe::driver::names] \
            -init [dict get $typical kit init]]
    } finally {
        ::support::discard $folder
    }
    set figures [::classe::driver::figures $values 3.3]
    set high [expr {[dict get $figures gate_high_pct] / 100.0 * 3.3}]
    set hand [expr {[dict get $measured a] * 2 * 10e-6 * $high}]
    ::support::compare [dict create qgate [expr {[dict get $figures qgate_pc] * 1e-12}]] \
        [list qgate $hand 0.1 rel]
} -result {}

test driver-bench-figures {a bench at tt gives every figure, alpha above 1 and a plausible gate high} -body {
    set folder [::support::scratch]
    try {
        lassign [::classe::driver::widths 3 3 0.5] wn wp
        set figures [::classe::driver::bench [file join $folder bench] $typical 0 2 $wn $wp]
    } finally {
        ::support::discard $folder
    }
    set missing {}
    foreach key {gate_high_pct fall_ps alpha power_mw pin_mw qgate_pc phase delay_ps} {
        if {![dict exists $figures $key]} {
            lappend missing $key
        }
    }
    set high [dict get $figures gate_high_pct]
    list $missing [expr {[dict get $figures alpha] > 1}] [expr {$high >= 50 && $high <= 110}]
} -result {{} 1 1}

# ----------------------------------------------------------------------------
# Bench runs through the worker pool
# ----------------------------------------------------------------------------
test driver-parallel-garbled-setting {a worker given a garbled setting gives an error entry} -body {
    set folder [::support::scratch]
    try {
        set results [::classe::driver::parallel [list [task [file join $folder task] garbled]] 1]
    } finally {
        ::support::discard $folder
    }
    set entry [lindex $results 0]
    list [llength $results] [dict exists $entry error] [dict exists $entry fall_ps]
} -result {1 1 0}

test driver-parallel-order {entries come back in task order} -body {
    set folder [::support::scratch]
    try {
        set results [::classe::driver::parallel [list \
            [task [file join $folder one] garbled] \
            [task [file join $folder two] {name tt}]] 2]
    } finally {
        ::support::discard $folder
    }
    list [regexp {missing value} [dict get [lindex $results 0] error]] \
        [regexp {"corner" not known} [dict get [lindex $results 1] error]]
} -result {1 1}

# ----------------------------------------------------------------------------
# Chains together
# ----------------------------------------------------------------------------
foreach {name order} {forward {0 1} reverse {1 0}} {
    test driver-combined-$name "power adds and alpha is charge-weighted ($name order)" -body {
        set rows [list [dict create power_mw 3.0 alpha 2.0 qgate_pc 1.0] \
            [dict create power_mw 9.0 alpha 1.5 qgate_pc 3.0]]
        set total [::classe::driver::combined [lmap index $order {lindex $rows $index}]]
        list [dict get $total power_mw] [expr {abs([dict get $total alpha] - 6.5 / 4.0) < 1e-12}]
    } -result {12.0 1}
}

test driver-combined-no-charge {chains without gate charge are refused} -body {
    refused {::classe::driver::combined [list [dict create power_mw 1.0 alpha 2.0 qgate_pc 0.0]]} \
        {no gate charge}
} -result {}

cleanupTests
