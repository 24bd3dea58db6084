# ============================================================================
# measure.test : power-bench figures against hand values
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::support::root sizer toml.tcl]

set deck [file join $::support::cases resistive.sp]

# ----------------------------------------------------------------------------
# Resistive stand-in
# ----------------------------------------------------------------------------
proc resistive {} {
    set folder [::support::scratch]
    try {
        set log [::support::ngspice $::deck $folder]
        set params [::support::deck_params $::deck]
        set figures [::support::measure $folder power.dat \
            [dict get $params f0] [dict get $params r_load]]
    } finally {
        ::support::discard $folder
    }
    return [dict create figures $figures log $log]
}

# hand values
proc hand {} {
    set params [::support::deck_params $::deck]
    dict with params {}
    set pi [expr {acos(-1)}]

    # output: half of each source tone across the matched load, and of the
    # fundamental alone for P_out
    set pout  [expr {$a1**2 / (2.0 * $r_load)}]
    set pload [expr {($a1**2 + $a2**2) / (2.0 * $r_load)}]

    # VCC: vcc0 + vcc1 sin(wt) across r_feed + r_drain
    set pvcc [expr {($vcc0**2 + $vcc1**2 / 2.0) / ($r_feed + $r_drain)}]

    # VDD: dc across r_vdd
    set pvdd [expr {$vdd**2 / $r_vdd}]

    # IN: (vin0 + vin1 sin) / r_in flows out of the source only while
    # positive, and mean(max(c + A sin, 0)) = (c (pi/2 + asin(c/A)) +
    # sqrt(A^2 - c^2)) / pi for |c| < A
    set pushed [expr {($vin0 * ($pi / 2 + asin($vin0 / $vin1))
        + sqrt($vin1**2 - $vin0**2)) / $pi / $r_in}]
    set pin [expr {$vdd * $pushed}]

    # the bare mean and half the mean magnitude, which the right
    # definition must be told apart from
    set pin_mean [expr {$vdd * $vin0 / $r_in}]
    set pin_half [expr {$vdd * ($pushed - $vin0 / (2.0 * $r_in))}]

    # drain: vcc through the r_feed, r_drain divider
    set vdrain [expr {($vcc0 + $vcc1) * $r_drain / ($r_feed + $r_drain)}]

    # gates: linear ramps from their own high to 0, so 90 % to 10 % of that
    # high is 0.8 of the pulse's fall time
    set highs [list $g0_high $g1_high $g2_high]
    set falls [list $g0_fall $g1_fall $g2_fall]

    return [dict create \
        pout_mw        [expr {1e3 * $pout}] \
        pload_mw       [expr {1e3 * $pload}] \
        pvcc_mw        [expr {1e3 * $pvcc}] \
        pvdd_mw        [expr {1e3 * $pvdd}] \
        pin_mw         [expr {1e3 * $pin}] \
        pin_mean_mw    [expr {1e3 * $pin_mean}] \
        pin_half_mw    [expr {1e3 * $pin_half}] \
        drain_eff_pct  [expr {100.0 * $pout / $pvcc}] \
        pae_pct        [expr {100.0 * ($pout - $pin) / ($pvcc + $pvdd)}] \
        vdrain_peak    $vdrain \
        gate_high_pct  [expr {100.0 * [tcl::mathfunc::min {*}$highs] / $vdd}] \
        gate_fall_ps   [expr {1e12 * 0.8 * [tcl::mathfunc::max {*}$falls]}] \
        h2_dbc         [expr {20.0 * log10($a2 / $a1)}]]
}

# ngspice fourier table
proc fourier_h2 {log} {
    set start [string first "Fourier analysis for v(rfout):" $log]
    if {$start < 0} {
        error "no fourier table for v(rfout) in the ngspice log"
    }
    set magnitude [dict create]
    foreach line [lrange [split [string range $log $start end] \n] 1 20] {
        if {[regexp {^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line \
                -> harmonic frequency value]} {
            dict set magnitude $harmonic $value
        }
    }
    foreach harmonic {1 2} {
        if {![dict exists $magnitude $harmonic]
                || ![string is double -strict [dict get $magnitude $harmonic]]} {
            error "fourier table has no magnitude for harmonic $harmonic"
        }
    }
    return [expr {20.0 * log10([dict get $magnitude 2] / [dict get $magnitude 1])}]
}

test measure-pout {P_out and the whole load power of the resistive deck} -body {
    set figures [dict get [resistive] figures]
    set want [hand]
    set got [dict create \
        pout_mw  [expr {10.0 ** ([dict get $figures pout_dbm] / 10.0)}] \
        pload_mw [expr {10.0 ** ([dict get $figures pload_total_dbm] / 10.0)}]]
    ::support::compare $got [list \
        pout_mw  [dict get $want pout_mw]  0.005 rel \
        pload_mw [dict get $want pload_mw] 0.005 rel]
} -result {}

test measure-supply-powers {P_VCC and P_VDD against the hand values} -body {
    set figures [dict get [resistive] figures]
    set want [hand]
    ::support::compare $figures [list \
        pvcc_mw [dict get $want pvcc_mw] 0.005 rel \
        pvdd_mw [dict get $want pvdd_mw] 0.005 rel]
} -result {}

test measure-pin-both-ways {P_in counts only the current that IN pushes out} -body {
    set figures [dict get [resistive] figures]
    set want [hand]
    set misses [::support::compare $figures \
        [list pin_mw [dict get $want pin_mw] 0.005 rel]]

    # wrong definitions kept well apart
    foreach name {pin_mean_mw pin_half_mw} {
        set apart [expr {abs([dict get $want $name] / [dict get $want pin_mw] - 1)}]
        if {$apart < 0.05} {
            lappend misses "deck: $name is only [format %.3g $apart] from pin_mw"
        }
    }
    return $misses
} -result {}

test measure-efficiency {drain efficiency and PAE against the hand values} -body {
    set figures [dict get [resistive] figures]
    set want [hand]
    ::support::compare $figures [list \
        drain_eff_pct [dict get $want drain_eff_pct] 0.005 rel \
        pae_pct       [dict get $want pae_pct]       0.005 rel]
} -result {}

test measure-vdrain-peak {peak drain voltage of the resistive deck} -body {
    set figures [dict get [resistive] figures]
    ::support::compare $figures [list vdrain_peak [dict get [hand] vdrain_peak] 0.005 rel]
} -result {}

test measure-gate-fall {slowest gate fall against the pulses' 90-10 % times} -body {
    set figures [dict get [resistive] figures]
    ::support::compare $figures [list gate_fall_ps [dict get [hand] gate_fall_ps] 0.005 rel]
} -result {}

test measure-gate-high {lowest gate high against the pulse levels} -body {
    set figures [dict get [resistive] figures]
    ::support::compare $figures [list gate_high_pct [dict get [hand] gate_high_pct] 0.005 rel]
} -result {}

# ----------------------------------------------------------------------------
# Second harmonic
# ----------------------------------------------------------------------------
test measure-h2-fourier {h2_dbc against ngspice's fourier on the same run} -body {
    set run [resistive]
    set reference [fourier_h2 [dict get $run log]]
    ::support::compare [dict get $run figures] [list h2_dbc $reference 0.2 abs]
} -result {}

test measure-h2-known {h2_dbc against the -30 dBc put into the deck} -body {
    set figures [dict get [resistive] figures]
    set misses [::support::compare $figures [list h2_dbc -30.0 0.2 abs]]
    if {abs([dict get [hand] h2_dbc] + 30.0) > 0.01} {
        lappend misses "deck: a2 / a1 is not -30 dBc"
    }
    return $misses
} -result {}

# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------
# non-zero exit, a message, no figure
proc refused {folder data pattern} {
    set result [::support::measure_raw $folder $data 990e6 50]
    set message [string trim [dict get $result stderr]]
    set misses {}
    if {[dict get $result status] == 0} {
        lappend misses "exited 0"
    }
    if {[regexp -line {^\w+ = } [dict get $result stdout]]} {
        lappend misses "printed figures: [string trim [dict get $result stdout]]"
    }
    if {$message eq ""} {
        lappend misses "no message on stderr"
    } elseif {![regexp -- $pattern $message]} {
        lappend misses "message does not match '$pattern': $message"
    }
    return $misses
}

# BODY edits `lines`, a good synthetic file, before measure.tcl reads it.
proc garbled {pattern body} {
    set folder [::support::scratch]
    try {
        set data [::support::synthetic [file join $folder power.dat]]
        set lines [::support::read_lines $data]
        eval $body
        ::support::write_lines $data $lines
        return [refused $folder $data $pattern]
    } finally {
        ::support::discard $folder
    }
}

test measure-synthetic-control {the good synthetic file measures without error} -body {
    set folder [::support::scratch]
    try {
        set data [::support::synthetic [file join $folder power.dat]]
        set figures [::support::measure $folder $data 990e6 50]
        ::support::compare $figures {
            pvcc_mw        50.0   0.005 rel
            pvdd_mw        6.6    0.005 rel
            gate_fall_ps   80.0   0.005 rel
            gate_high_pct  100.0  0.005 rel
        }
    } finally {
        ::support::discard $folder
    }
} -result {}

test measure-refuses-missing-file {no waveform file} -body {
    set folder [::support::scratch]
    try {
        refused $folder [file join $folder absent.dat] {cannot read}
    } finally {
        ::support::discard $folder
    }
} -result {}

test measure-refuses-non-numeric {a letter inside a value} -body {
    garbled {not a number} {
        set row [lindex $lines 1200]
        lset row 2 1.0O00000e-01
        lset lines 1200 " [join $row {  }]"
    }
} -result {}

test measure-refuses-infinite {an infinite current} -body {
    garbled {not a number} {
        set row [lindex $lines 3000]
        lset row 5 inf
        lset lines 3000 " [join $row {  }]"
    }
} -result {}

test measure-refuses-short-row {a row one value short} -body {
    garbled {expected 11 values} {
        lset lines 1500 [lrange [lindex $lines 1500] 0 end-1]
    }
} -result {}

test measure-refuses-missing-column {no v(drain) column} -body {
    garbled {v\(drain\)} {
        set lines [lmap line $lines {lreplace $line 1 1}]
    }
} -result {}

test measure-refuses-repeated-column {v(rfout) written twice} -body {
    garbled {twice} {
        set lines [lmap line $lines {linsert $line 3 [lindex $line 2]}]
    }
} -result {}

test measure-refuses-shifted-sample {one time value off the grid late in the run} -body {
    garbled {not uniform} {
        set row [lindex $lines 2500]
        set step [expr {[lindex $lines 2 0] - [lindex $lines 1 0]}]
        lset row 0 [format %.7e [expr {[lindex $row 0] + 0.4 * $step}]]
        lset lines 2500 " [join $row {  }]"
    }
} -result {}

test measure-refuses-dropped-sample {one row missing late in the run} -body {
    garbled {not uniform} {
        set lines [lreplace $lines 2500 2500]
    }
} -result {}

test measure-refuses-short-run {three periods, fewer than the window} -body {
    garbled {shorter than} {
        set lines [lrange $lines 0 1501]
    }
} -result {}

test measure-refuses-no-early-window {six periods, no whole window before the last} -body {
    garbled {shorter than} {
        set lines [lrange $lines 0 3001]
    }
} -result {}

# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------
proc synthetic_figures {args} {
    set folder [::support::scratch]
    try {
        set data [::support::synthetic [file join $folder power.dat] {*}$args]
        return [::support::measure $folder $data 990e6 50]
    } finally {
        ::support::discard $folder
    }
}

test measure-window-peak-first-greater {vdrain_peak: greater peak first} -body {
    ::support::compare [synthetic_figures peaks {5.25 2.5 7.25 2.0}] \
        {vdrain_peak 2.5 1e-3 rel}
} -result {}

test measure-window-peak-second-greater {vdrain_peak: greater peak second} -body {
    ::support::compare [synthetic_figures peaks {5.25 2.0 7.25 2.5}] \
        {vdrain_peak 2.5 1e-3 rel}
} -result {}

test measure-window-peak-before-window {vdrain_peak ignores a peak before the window} -body {
    ::support::compare [synthetic_figures peaks {2.25 4.0 6.25 2.0}] \
        {vdrain_peak 2.0 1e-3 rel}
} -result {}

test measure-window-high-g0-lower {gate_high_pct: g0 lower than g1} -body {
    ::support::compare [synthetic_figures highs {3.0 3.2 3.3}] \
        [list gate_high_pct [expr {100.0 * 3.0 / 3.3}] 1e-3 rel]
} -result {}

test measure-window-high-g1-lower {gate_high_pct: g1 lower than g0} -body {
    ::support::compare [synthetic_figures highs {3.2 3.0 3.3}] \
        [list gate_high_pct [expr {100.0 * 3.0 / 3.3}] 1e-3 rel]
} -result {}

test measure-window-fall-g0-longer {gate_fall_ps: g0 slower than g1} -body {
    ::support::compare [synthetic_figures falls {200e-12 100e-12 100e-12}] \
        {gate_fall_ps 160.0 1e-3 rel}
} -result {}

test measure-window-fall-g1-longer {gate_fall_ps: g1 slower than g0} -body {
    ::support::compare [synthetic_figures falls {100e-12 200e-12 100e-12}] \
        {gate_fall_ps 160.0 1e-3 rel}
} -result {}

test measure-window-drift-rising {pout_drift_db: last window minus the one before} -body {
    ::support::compare [synthetic_figures amplitudes {1.0 1.1}] \
        [list pout_drift_db [expr {20.0 * log10(1.1)}] 1e-3 abs]
} -result {}

test measure-window-drift-falling {pout_drift_db: a falling output gives a negative drift} -body {
    ::support::compare [synthetic_figures amplitudes {1.1 1.0}] \
        [list pout_drift_db [expr {-20.0 * log10(1.1)}] 1e-3 abs]
} -result {}

# ----------------------------------------------------------------------------
# Output power at the fundamental
# ----------------------------------------------------------------------------
# Synthetic supplies: 50 mW from VCC, 6.6 mW from VDD, and IN pushing out
# 1 mA sin(wt) while positive, which is 3.3 mW / pi.
proc tone_hand {fundamental others} {
    set pin [expr {3.3e-3 / acos(-1)}]
    set pout [expr {$fundamental**2 / 100.0}]
    set pload $pout
    foreach level $others {
        set pload [expr {$pload + $level**2 / 100.0}]
    }
    return [dict create \
        pout_dbm         [expr {10.0 * log10($pout / 1e-3)}] \
        pload_total_dbm  [expr {10.0 * log10($pload / 1e-3)}] \
        drain_eff_pct    [expr {100.0 * $pout / 50e-3}] \
        pae_pct          [expr {100.0 * ($pout - $pin) / 56.6e-3}]]
}

test measure-fundamental-harmonics {P_out is the fundamental of an output with a strong second and third harmonic} -body {
    set figures [synthetic_figures tones {1 1.0 0 2 0.5 40 3 0.2 -70}]
    set want [tone_hand 1.0 {0.5 0.2}]
    set misses [::support::compare $figures [list \
        pout_dbm         [dict get $want pout_dbm]        1e-4 abs \
        pload_total_dbm  [dict get $want pload_total_dbm] 1e-4 abs \
        drain_eff_pct    [dict get $want drain_eff_pct]   1e-4 rel \
        pae_pct          [dict get $want pae_pct]         1e-4 rel \
        h2_dbc           [expr {20.0 * log10(0.5)}]       1e-4 abs]]

    # the whole load power is 1.1 dB above the fundamental here
    if {abs([dict get $want pload_total_dbm] - [dict get $want pout_dbm] - 1.106) > 1e-3} {
        lappend misses "hand: total and fundamental are not 1.106 dB apart"
    }
    return $misses
} -result {}

test measure-fundamental-pure-sine {a pure sine gives the same P_out and load power} -body {
    set figures [synthetic_figures tones {1 0.8 25} amplitudes {1.0 1.0}]
    set want [expr {10.0 * log10(0.64 / 100.0 / 1e-3)}]
    ::support::compare $figures [list \
        pout_dbm         $want 1e-4 abs \
        pload_total_dbm  $want 1e-4 abs]
} -result {}

test measure-fundamental-odd-samples {499 samples a period, an odd count} -body {
    set figures [synthetic_figures samples 499 tones {1 1.0 0 2 0.5 40}]
    set want [tone_hand 1.0 {0.5}]
    ::support::compare $figures [list \
        pout_dbm         [dict get $want pout_dbm]        1e-4 abs \
        pload_total_dbm  [dict get $want pload_total_dbm] 1e-4 abs \
        pae_pct          [dict get $want pae_pct]         1e-4 rel]
} -result {}

# Between the two windows the second harmonic goes and the fundamental
# stays, or the load power stays and the fundamental rises, so a drift of
# the whole load power would read -0.969 dB and 0 dB.
test measure-fundamental-drift-harmonic-gone {the drift follows the fundamental, not the load power} -body {
    set figures [synthetic_figures tones {1 1.0 0 2 0.5 0} tones_after {1 1.0 0}]
    ::support::compare $figures {pout_drift_db 0.0 1e-5 abs}
} -result {}

test measure-fundamental-drift-load-constant {the drift of a rising fundamental under a constant load power} -body {
    set after [expr {sqrt(1.09)}]
    set figures [synthetic_figures tones {1 1.0 0 2 0.3 0} tones_after [list 1 $after 0]]
    ::support::compare $figures [list pout_drift_db [expr {20.0 * log10($after)}] 1e-5 abs]
} -result {}

# The drift of a synthetic output whose amplitude steps between the two
# windows, just inside and just past the bounds of the pout_settled row.
proc settled_bounds {} {
    set path [file join $::support::root signoff classe_pa.toml]
    foreach spec [::classe::toml::tables [::classe::toml::read $path] spec] {
        if {[dict get $spec name] eq "pout_settled" && [dict exists $spec min] && [dict exists $spec max]} {
            return [list [dict get $spec min] [dict get $spec max]]
        }
    }
    error "no pout_settled row with min and max in $path"
}

proc drift_case {drift} {
    set ratio [expr {pow(10.0, $drift / 20.0)}]
    set figures [synthetic_figures amplitudes [list 1.0 $ratio]]
    set misses [::support::compare $figures [list pout_drift_db $drift 1e-5 abs]]
    lassign [settled_bounds] low high
    set got [dict get $figures pout_drift_db]
    return [list $misses [expr {$got >= $low && $got <= $high}]]
}

test measure-settled-rising-inside {drift +0.0199 dB lies inside the settling row} -body {
    drift_case 0.0199
} -result {{} 1}

test measure-settled-rising-past {drift +0.0201 dB lies past the settling row} -body {
    drift_case 0.0201
} -result {{} 0}

test measure-settled-falling-inside {drift -0.0199 dB lies inside the settling row} -body {
    drift_case -0.0199
} -result {{} 1}

test measure-settled-falling-past {drift -0.0201 dB lies past the settling row} -body {
    drift_case -0.0201
} -result {{} 0}

cleanupTests
