# ============================================================================
# switch.test : step 2, a and b, W_opt, loss ceiling and start width
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::support::root sizer record.tcl]
source [file join $::support::root sizer toml.tcl]
source [file join $::support::root sizer spice.tcl]
source [file join $::support::root sizer designset.tcl]
source [file join $::support::root sizer switch.tcl]
source [file join $::support::root sizer devices.tcl]
source [file join $::support::root sizer netlist.tcl]
source [file join $::support::root sizer workers.tcl]
source [file join $::support::root sizer driver.tcl]

set tool   [file join $::support::root bin classe-size]
set limits [::classe::switch::limits [file join $::support::root signoff classe_pa.limits.toml]]
set pi     [expr {acos(-1)}]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc tool {folder args} {
    return [::support::run $folder [list [info nameofexecutable] $::tool {*}$args]]
}

proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted: $message"
    }
    if {![regexp -- $pattern $message]} {
        return "message does not match '$pattern': $message"
    }
    return ""
}

proc limits_case {name} {
    return [file join $::support::cases limits $name.limits.toml]
}

# PAE of the closed-form loss model, and its maximum found by a golden
# search over the width, independent of the closed form in switch.tcl.
proc model_pae {conduction drive width} {
    return [expr {(1 - $conduction / $width) / (1 + $drive * $width)}]
}

proc model_best {conduction drive} {
    set low  [expr {1e-6 * sqrt($conduction / $drive)}]
    set high [expr {1e3 * sqrt($conduction / $drive)}]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    for {set index 0} {$index < 200} {incr index} {
        set left  [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[model_pae $conduction $drive $left] > [model_pae $conduction $drive $right]} {
            set high $right
        } else {
            set low $left
        }
    }
    set width [expr {($low + $high) / 2}]
    return [list $width [model_pae $conduction $drive $width]]
}

# ----------------------------------------------------------------------------
# a and b
# ----------------------------------------------------------------------------
# The charge of a slow gate ramp against the small-signal gate capacitance
# integrated over the bias, and R_on at 10 mV against the slope of a sweep.
foreach corner {tt ss_hot_low ff_cold_high} {
    test switch-ab-second-method-$corner "a and b at $corner agree with a second measurement within 10 %" -body {
        set folder [::support::scratch]
        try {
            set main  [::classe::switch::measure [file join $folder main] $limits $corner]
            set check [::classe::switch::check [file join $folder check] $limits $corner]
        } finally {
            ::support::discard $folder
        }
        ::support::compare $main [list a [dict get $check a] 0.1 rel b [dict get $check b] 0.1 rel]
    } -result {}
}

# Thin-oxide-free bounds: 2 to 3 nF/m is C_ox L plus overlaps for a 3.3 V
# device of L = 0.45 um, and b must fall from ss_hot_low to ff_cold_high.
test switch-ab-order {b is largest at ss_hot_low and least at ff_cold_high} -body {
    set folder [::support::scratch]
    try {
        set values {}
        foreach corner {ss_hot_low tt ff_cold_high} {
            lappend values [dict get [::classe::switch::measure [file join $folder $corner] \
                $limits $corner] b]
        }
    } finally {
        ::support::discard $folder
    }
    lassign $values slow typical fast
    expr {$slow > $typical && $typical > $fast}
} -result 1

test switch-measure-command {measure prints a_nF_per_m and b_mohm_m} -body {
    set folder [::support::scratch]
    try {
        set result [tool $folder measure --corner tt --run [file join $folder run]]
    } finally {
        ::support::discard $folder
    }
    set names {}
    foreach line [split [string trim [dict get $result stdout]] \n] {
        if {[regexp {^(\w+) = [-0-9.e+]+$} $line -> name]} {
            lappend names $name
        }
    }
    list [dict get $result status] [lrange $names 0 1]
} -result {0 {a_nF_per_m b_mohm_m}}

# ----------------------------------------------------------------------------
# Corner and kit names
# ----------------------------------------------------------------------------
test switch-corner-unknown {a corner the limits do not hold fails naming it} -body {
    refused {::classe::switch::measure /tmp/none $limits nokit} {corner nokit}
} -result {}

test switch-kit-unknown {a kit that is not installed fails naming it} -body {
    set other [::classe::switch::limits [limits_case nokit]]
    refused {::classe::switch::measure /tmp/none $other tt} {kit nokit}
} -result {}

test switch-limits-garbled {a corner line that does not parse fails naming its line} -body {
    refused {::classe::switch::limits [limits_case garbled]} {line 11}
} -result {}

test switch-limits-no-temp {a corner without a temperature fails} -body {
    refused {::classe::switch::limits [limits_case no_temp]} {no temp}
} -result {}

test switch-limits-missing {a limits file that is not there fails} -body {
    refused {::classe::switch::limits [limits_case absent]} {cannot read}
} -result {}

test switch-measure-command-nokit {measure --corner nokit exits non-zero naming nokit} -body {
    set folder [::support::scratch]
    try {
        set result [tool $folder measure --corner nokit --run [file join $folder run]]
    } finally {
        ::support::discard $folder
    }
    list [expr {[dict get $result status] != 0}] [regexp {nokit} [dict get $result stderr]]
} -result {1 1}

# ----------------------------------------------------------------------------
# ngspice faults
# ----------------------------------------------------------------------------
# A stand-in ngspice that prints a garbled value and exits 0.
test switch-garbled-log {a garbled ngspice log fails the measurement} -body {
    set folder [::support::scratch]
    try {
        set result [::support::run $folder [list env \
            PATH=[file join $::support::cases fake_ngspice]:$::env(PATH) \
            [info nameofexecutable] $::tool measure --corner tt --run [file join $folder run]]]
    } finally {
        ::support::discard $folder
    }
    list [expr {[dict get $result status] != 0}] \
        [regexp {qg is not a number} [dict get $result stderr]] \
        [string trim [dict get $result stdout]]
} -result {1 1 {}}

test switch-no-ngspice {without ngspice on PATH the measurement fails} -body {
    set folder [::support::scratch]
    try {
        set result [::support::run $folder [list env PATH=/nonexistent \
            [info nameofexecutable] $::tool measure --corner tt --run [file join $folder run]]]
    } finally {
        ::support::discard $folder
    }
    list [expr {[dict get $result status] != 0}] \
        [regexp {ngspice is not on PATH} [dict get $result stderr]]
} -result {1 1}

# ----------------------------------------------------------------------------
# W_opt
# ----------------------------------------------------------------------------
# Slides, section Study Case, Step 2: b = 4.3 mohm m, a = 7.8 nF/m, V_DD =
# 1.8 V, D = 0.5, q = 1.05, R_L = 3.87 ohm, V_CC = 535 mV. Their 2.63 mm
# follows with alpha = 1; alpha = 1.5 gives 2.63 / sqrt(1.5).
test switch-wopt-slides {W_opt reproduces the slides' 2.63 mm at alpha = 1} -body {
    set set [::classe::designset::solve 0.5 1.05]
    set isw [expr {[dict get $set isw_rms_ratio] * [dict get $set KP] * 0.535 / 3.87}]
    set figures [dict create \
        one     [::classe::switch::wopt 7.8e-9 4.3e-3 1.0 1.8 990e6 $isw] \
        one_half [::classe::switch::wopt 7.8e-9 4.3e-3 1.5 1.8 990e6 $isw]]
    ::support::compare $figures [list \
        one      2.63e-3                     0.005 rel \
        one_half [expr {2.63e-3 / sqrt(1.5)}] 0.005 rel]
} -result {}

# By hand: 0.2 A / 3 V = 0.0667; b / (alpha a f) = 2e-3 / (1.2 * 2e-9 * 1e9)
# = 8.333e-4, sqrt 0.028868, so W_opt = 1.9245 mm.
test switch-wopt-hand {W_opt at a hand-computed point} -body {
    ::support::compare [dict create w [::classe::switch::wopt 2e-9 2e-3 1.2 3.0 1e9 0.2]] {
        w 1.9245e-3 1e-4 rel}
} -result {}

test switch-wopt-command {wopt prints W_opt_mm for the slides' inputs at alpha = 1} -body {
    set folder [::support::scratch]
    try {
        set result [tool $folder wopt --a 7.8 --b 4.3 --alpha 1 --vdd 1.8 --f 990e6 \
            --duty 0.5 --q 1.05 --r 3.87 --vcc 0.535]
    } finally {
        ::support::discard $folder
    }
    regexp {W_opt_mm = (\S+)} [dict get $result stdout] -> width
    ::support::compare [dict create width $width] {width 2.63 0.005 rel}
} -result {}

test switch-wopt-number-forms {wopt gives the same width for 7.8 and 78e-1, 990e6 and 990000000.0} -body {
    set folder [::support::scratch]
    try {
        set plain [tool $folder wopt --a 7.8 --b 4.3 --alpha 1 --vdd 1.8 --f 990e6 \
            --duty 0.5 --q 1.05 --r 3.87 --vcc 0.535]
        set other [tool $folder wopt --a 78e-1 --b 4.30 --alpha 1.0 --vdd 1.8 --f 990000000.0 \
            --duty .5 --q 1.05 --r 3.87 --vcc 5.35E-1]
    } finally {
        ::support::discard $folder
    }
    list [dict get $plain status] [expr {[dict get $plain stdout] eq [dict get $other stdout]}]
} -result {0 1}

foreach {name words key} {
    missing-alpha {wopt --a 7.8 --b 4.3 --vdd 1.8 --f 990e6 --duty 0.5 --q 1.05 --r 3.87 --vcc 0.535} alpha
    garbled-b     {wopt --a 7.8 --b 4,3 --alpha 1 --vdd 1.8 --f 990e6 --duty 0.5 --q 1.05 --r 3.87 --vcc 0.535} b
    zero-a        {wopt --a 0 --b 4.3 --alpha 1 --vdd 1.8 --f 990e6 --duty 0.5 --q 1.05 --r 3.87 --vcc 0.535} a
    hex-a         {wopt --a 0x8 --b 4.3 --alpha 1 --vdd 1.8 --f 990e6 --duty 0.5 --q 1.05 --r 3.87 --vcc 0.535} a
    octal-vcc     {wopt --a 7.8 --b 4.3 --alpha 1 --vdd 1.8 --f 990e6 --duty 0.5 --q 1.05 --r 3.87 --vcc 00.535} vcc
    binary-alpha  {wopt --a 7.8 --b 4.3 --alpha 0b1 --vdd 1.8 --f 990e6 --duty 0.5 --q 1.05 --r 3.87 --vcc 0.535} alpha
    overflow-f    {wopt --a 7.8 --b 4.3 --alpha 1 --vdd 1.8 --f 1e400 --duty 0.5 --q 1.05 --r 3.87 --vcc 0.535} f
    octal-q       {wopt --a 7.8 --b 4.3 --alpha 1 --vdd 1.8 --f 990e6 --duty 0.5 --q 01 --r 3.87 --vcc 0.535} q
} {
    test switch-wopt-refuses-$name "wopt with $name fails naming $key" -body {
        set folder [::support::scratch]
        try {
            set result [tool $folder {*}$words]
        } finally {
            ::support::discard $folder
        }
        list [expr {[dict get $result status] != 0}] \
            [regexp "key $key\\y" [dict get $result stderr]]
    } -result {1 1}
}

# VDD of sg13_hv_nmos: above 0 and at most 3.63 V (3.3 V plus 10 %), with
# the range in the message. A negative VDD is read as a value.
set wopt_words {--a 7.8 --b 4.3 --alpha 1 --f 990e6 --duty 0.5 --q 1.05 --r 3.87 --vcc 0.535}
foreach {name vdd status} {
    top-inside  3.63   0
    top-past    3.64   1
    zero        0      1
    negative    -0.1   1
} {
    test switch-wopt-vdd-$name "wopt --vdd $vdd exits $status" -body {
        set folder [::support::scratch]
        try {
            set result [tool $folder wopt {*}$wopt_words --vdd $vdd]
        } finally {
            ::support::discard $folder
        }
        if {$status == 0} {
            list [dict get $result status] [regexp {W_opt_mm = } [dict get $result stdout]]
        } else {
            list [dict get $result status] [::support::refusal $result \
                "key vdd: [string map {. \\.} $vdd] V is outside .* above 0 V and at most 3\\.63 V"]
        }
    } -result [expr {$status == 0 ? {0 1} : {1 {}}}]
}

# measure refuses a VDD past either end before any run.
foreach {name vdd} {top-past 3.64 zero 0} {
    test switch-measure-vdd-$name "measure --vdd $vdd is refused naming vdd and the range" -body {
        set folder [::support::scratch]
        try {
            set result [tool $folder measure --corner tt --vdd $vdd --run [file join $folder run]]
            set ran [file exists [file join $folder run]]
        } finally {
            ::support::discard $folder
        }
        list [::support::refusal $result {key vdd: .* at most 3\.63 V}] $ran
    } -result {{} 0}
}

test switch-measure-vdd-library {::classe::switch::measure and check refuse -vdd 3.64} -body {
    list [refused {::classe::switch::measure /nonexistent $limits tt -vdd 3.64} {key vdd: 3.64 V}] \
        [refused {::classe::switch::check /nonexistent $limits tt -vdd 3.64} {key vdd: 3.64 V}]
} -result {{} {}}

# ----------------------------------------------------------------------------
# Loss ceiling and start width
# ----------------------------------------------------------------------------
# Hand product at a stated point: 2.25 * 1.3 = 2.925; 2.1e-9 * 1.9e-3 *
# 990e6 = 3.9501e-3; times 9 / 0.954^2 = 0.039062; product 0.114256. The
# model's best PAE is then found by search.
test switch-ceiling-hand {the ceiling matches the hand product and a search of the model} -body {
    set ceiling [::classe::switch::ceiling 1.5 1.3 2.1e-9 1.9e-3 990e6 3.0 0.954]
    set product [expr {1.5 * 1.5 * 1.3 * 2.1e-9 * 1.9e-3 * 990e6 * 9 / (0.954 * 0.954)}]
    lassign [model_best $product 1.0] width best
    ::support::compare $ceiling [list product 0.114256 1e-4 rel pae $best 1e-6 rel]
} -result {}

# The hand value must tell a doubled a or b, and V_DD swapped with V_CC.
foreach {name arguments} {
    double-a    {1.5 1.3 4.2e-9 1.9e-3 990e6 3.0 0.954}
    double-b    {1.5 1.3 2.1e-9 3.8e-3 990e6 3.0 0.954}
    swapped-vdd {1.5 1.3 2.1e-9 1.9e-3 990e6 0.954 3.0}
} {
    test switch-ceiling-catches-$name "a ceiling with $name misses the hand value" -body {
        set ceiling [::classe::switch::ceiling {*}$arguments]
        expr {[llength [::support::compare $ceiling {product 0.114256 0.05 rel}]] > 0}
    } -result 1
}

# Unequal conduction and drive coefficients, in both orders: the width
# W_opt / sqrt(PAE) at the model's own ceiling is where the search peaks.
foreach {name conduction drive} {
    conduction-larger 0.3   0.05
    drive-larger      0.05  0.3
} {
    test switch-start-width-$name "W_opt / sqrt(PAE) maximises the model's PAE ($name)" -body {
        lassign [model_best $conduction $drive] width best
        set product [expr {$conduction * $drive}]
        set pae [dict get [::classe::switch::ceiling 1 1 1 $product 1 1 1] pae]
        set wopt [expr {sqrt($conduction / $drive)}]
        ::support::compare [dict create width [expr {$wopt / sqrt($pae)}] pae $pae] \
            [list width $width 1e-4 rel pae $best 1e-8 rel]
    } -result {}
}

foreach {name wopt target conduction expected} {
    pae-wider        1.0e-3 0.35 1.2e-3 {1.690309e-03 pae}
    conduction-wider 0.6e-3 0.35 1.2e-3 {1.2e-3 conduction}
} {
    test switch-start-picks-$name "the start width takes the wider rule ($name)" -body {
        lassign [::classe::switch::start_width $wopt $target $conduction] width rule
        list [format %.6e $width] $rule
    } -result [list [format %.6e [lindex $expected 0]] [lindex $expected 1]]
}

test switch-start-refuses-target {a PAE target of 1 is refused} -body {
    refused {::classe::switch::start_width 1e-3 1.0 1e-3} {pae_target}
} -result {}

test switch-conduction-width-hand {the conduction width at a hand point} -body {
    # 1.53^2 * 0.040 A * 1.9e-3 ohm m / (0.15 * 0.954 V) = 1.24324 mm
    ::support::compare [dict create w [::classe::switch::conduction_width 1.53 0.040 1.9e-3 0.954 0.15]] {
        w 1.24324e-3 1e-4 rel}
} -result {}

# ----------------------------------------------------------------------------
# Ceiling against one transistor run
# ----------------------------------------------------------------------------
# The switch of 1 mm at tt carries step 1's switch current (D = 0.5,
# q = 1.05, V_CC = 1.06 V, R = 20 ohm) while an ideal source drives its gate.
# Conduction loss and gate-source energy, as shares of V_CC I_DC, must
# multiply to the closed-form product at alpha = 1 within 15 %.
test switch-ceiling-transistor-run {the loss product agrees with one transistor run} -body {
    set folder [::support::scratch]
    try {
        set measured [::classe::switch::measure [file join $folder ab] $limits tt]
        set set [::classe::designset::solve 0.5 1.05]
        set state [dict get $set state]
        dict with state {}
        set f0 990e6
        set vcc 1.06
        set r 20.0
        set period [expr {1.0 / $f0}]
        set scale [expr {$vcc / ([dict get $set KL] * $r)}]
        set idc [expr {[dict get $set KP] * $vcc / $r}]

        # three periods of the on-interval current, zero while off
        set points {}
        for {set cycle 0} {$cycle < 3} {incr cycle} {
            for {set index 0} {$index <= 100} {incr index} {
                set theta [expr {$off * $index / 100.0}]
                set current [expr {$scale * ($i0 + $theta - $u * sin($theta) - $w * cos($theta))}]
                set time [expr {($cycle + $theta / (2 * $pi)) * $period}]
                lappend points [format %.6e $time] [format %.6e $current]
            }
            lappend points [format %.6e [expr {($cycle + $duty) * $period + 1e-12}]] 0 \
                [format %.6e [expr {($cycle + 1) * $period - 1e-12}]] 0
        }
        set kit [::classe::switch::kit [dict get $limits kit]]
        set high [expr {$duty * $period + 40e-12}]
        set deck [join [list \
            "* Switch of 1 mm carrying the class-E switch current" \
            ".lib [dict get $kit models] mos_tt" \
            ".temp 27" \
            "vg g 0 pulse(0 3.3 -20p 10p 10p $high $period)" \
            "isw 0 feed pwl($points)" \
            "vsense feed d 0" \
            "rd d 0 1k" \
            "xm d g 0 0 sg13_hv_nmos w=1000u l=0.45u ng=100" \
            ".tran 0.5p [expr {3 * $period}]" \
            ".meas tran conduction avg par('v(d)*i(vsense)') from=[expr {2 * $period}] to=[expr {3 * $period}]" \
            ".meas tran gate avg par('-v(g)*i(vg)') from=[expr {2 * $period}] to=[expr {3 * $period}]" \
            ".end"] \n]\n
        set run [::classe::spice::run [file join $folder run] $deck {conduction gate} \
            -init [dict get $kit init]]
    } finally {
        ::support::discard $folder
    }
    set power [expr {$vcc * $idc}]
    set product [expr {[dict get $run conduction] / $power * [dict get $run gate] / $power}]
    set ceiling [::classe::switch::ceiling [dict get $set isw_rms_ratio] 1.0 \
        [dict get $measured a] [dict get $measured b] $f0 3.3 $vcc]
    ::support::compare [dict create product $product] \
        [list product [dict get $ceiling product] 0.15 rel]
} -result {}

# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------
foreach {width expected} {0.98e-3 {14 28 56} 1.23e-3 {18 36 72} 1e-5 {1 2 4}} {
    test switch-segments-$width "$width m splits into $expected fingers" -body {
        ::classe::switch::segments $width 10
    } -result $expected
}

# ----------------------------------------------------------------------------
# Step 2
# ----------------------------------------------------------------------------
set design_path [file join $::support::cases designs pa990_hand.tcl]
set record_path [file join $::support::root designs pa990.record.tcl]
set limits_path [file join $::support::root signoff classe_pa.limits.toml]

proc design_without {key} {
    set design [::classe::record::read $::design_path]
    dict unset design $key
    return $design
}

test switch-chain-alpha-hand {alpha of three chains weights each by its gate charge} -body {
    set driver [dict create segments [dict create \
        0 [dict create corners [dict create tt [dict create alpha 2.0 qgate_pc 1.0 power_mw 1.0]]] \
        1 [dict create corners [dict create tt [dict create alpha 3.0 qgate_pc 3.0 power_mw 4.0]]] \
        2 [dict create corners [dict create tt [dict create alpha 1.5 qgate_pc 2.0 power_mw 2.0]]]]]
    expr {abs([::classe::switch::chain_alpha $driver tt] - (2.0 + 9.0 + 3.0) / 6.0) < 1e-12}
} -result 1

test switch-corner-figures-hand {I_DC, W_opt and the conduction width of one corner by hand} -body {
    set set [::classe::designset::solve 0.5 1.05]
    set entry [dict create name ss params [dict create vcc_scale 0.9] a 2e-9 b 1.5e-3 vdd 3.0]
    set row [::classe::switch::corner_figures $entry $set 20.0 1.0 1e9 2.0 0.15]
    set vcc 0.9
    set idc [expr {[dict get $set KP] * $vcc / 20.0}]
    set isw [expr {[dict get $set isw_rms_ratio] * $idc}]
    ::support::compare $row [list \
        vcc   $vcc 1e-12 rel \
        idc   $idc 1e-12 rel \
        wopt  [expr {$isw / 3.0 * sqrt(1.5e-3 / (2.0 * 2e-9 * 1e9))}] 1e-12 rel \
        conduction_width [expr {$isw * $isw * 1.5e-3 / (0.15 * $vcc * $idc)}] 1e-12 rel \
        product [expr {$isw * $isw * 2.0 * 2e-9 * 1.5e-3 * 1e9 * 9.0 / ($vcc * $vcc * $idc * $idc)}] 1e-12 rel]
} -result {}

test switch-apply-record {step 2 puts segments and chains into the record and checks it} -body {
    set base [::classe::record::read $record_path]
    set result [dict create segments {20 40 80} driver [dict create entries [dict create \
        drv_wf {3.9 um} \
        drv0_wn {{2.8 8.4} um} drv0_wp {{4.2 4.2} um} \
        drv1_wn {{2.8 16.8} um} drv1_wp {{4.2 8.4} um} \
        drv2_wn {{2.8 33.6} um} drv2_wp {{4.2 16.8} um}]]]
    set record [::classe::switch::apply $base $result 0.45 10]
    list [::classe::record::value $record origin] \
        [lmap segment {0 1 2} {::classe::record::value $record sw_nf$segment}] \
        [::classe::record::value $record drv2_wn] [::classe::record::value $record drv_wf]
} -result {step2 {20 40 80} {2.8 33.6} 3.9}

test switch-apply-refuses-weights {segments that are not 1 : 2 : 4 are refused} -body {
    set base [::classe::record::read $record_path]
    set result [dict create segments {20 40 81} driver [dict create entries {}]]
    refused {::classe::switch::apply $base $result 0.45 10} {not 1 : 2 : 4}
} -result {}

test switch-step-missing-key {a design without conduction_share is refused naming it} -body {
    refused {::classe::switch::step [design_without conduction_share] $limits_path /tmp/none} \
        {key conduction_share: missing}
} -result {}

test switch-step-needs-both-supplies {step 2 needs r_opt and vcc_nom, not pout} -body {
    set design [design_without r_opt]
    dict set design pout {51.8 mW}
    refused {::classe::switch::step $design $limits_path /tmp/none} {r_opt vcc_nom}
} -result {}

test switch-step-folder-exists {an existing run folder is refused} -body {
    set folder [::support::scratch]
    try {
        refused {::classe::switch::step [::classe::record::read $design_path] $limits_path $folder} \
            {already exists}
    } finally {
        ::support::discard $folder
    }
} -result {}

# Steps 1 and 2 end to end on the kit, with the driver search cut to one
# candidate to keep the case short. The first case's candidate was chosen
# when each segment had its own search, and the second's after the search
# moved to the widest segment.
test switch-step-run {step 2 on pa990 with one driver candidate} -body {
    set folder [::support::scratch]
    set saved [lmap name {counts tapers ratios firsts} {set ::classe::driver::$name}]
    try {
        set ::classe::driver::counts {3}
        set ::classe::driver::tapers {3 {4}}
        set ::classe::driver::ratios {0.6}
        set ::classe::driver::firsts {2.8}
        set result [::classe::switch::step [::classe::record::read $design_path] $limits_path \
            [file join $folder run] -workers 2]
    } finally {
        foreach name {counts tapers ratios firsts} value $saved {
            set ::classe::driver::$name $value
        }
        ::support::discard $folder
    }
    set history [dict get $result history]
    set ss [dict get $result corners ss_hot_low]
    list [dict get $result segments] [dict get $result rule] [llength $history] \
        [expr {[dict get [lindex $history 1] alpha] == [dict get $ss alpha]}] \
        [expr {[dict get $ss alpha] > 1.0}] \
        [expr {[dict get $ss ceiling] < [dict get $result corners tt ceiling]}] \
        [llength [lindex [dict get $result driver entries drv2_wn] 0]]
} -result {{20 40 80} conduction 2 1 1 1 4}

test switch-step-run-widest {step 2 on pa990 with one candidate that can drive the widest segment} -body {
    set folder [::support::scratch]
    set saved [lmap name {counts tapers ratios firsts} {set ::classe::driver::$name}]
    try {
        set ::classe::driver::counts {3}
        set ::classe::driver::tapers {3 {3}}
        set ::classe::driver::ratios {0.6}
        set ::classe::driver::firsts {5.6}
        set result [::classe::switch::step [::classe::record::read $design_path] $limits_path \
            [file join $folder run] -workers 2]
    } finally {
        foreach name {counts tapers ratios firsts} value $saved {
            set ::classe::driver::$name $value
        }
        ::support::discard $folder
    }
    set history [dict get $result history]
    set ss [dict get $result corners ss_hot_low]
    list [dict get $result segments] [dict get $result rule] [llength $history] \
        [expr {[dict get [lindex $history 1] alpha] == [dict get $ss alpha]}] \
        [expr {[dict get $ss alpha] > 1.0}] \
        [expr {[dict get $ss ceiling] < [dict get $result corners tt ceiling]}] \
        [llength [lindex [dict get $result driver entries drv2_wn] 0]]
} -result {{20 40 80} conduction 2 1 1 1 4}

test switch-step2-command-no-design {step2 without a design file exits 2} -body {
    set folder [::support::scratch]
    try {
        set result [tool $folder step2]
    } finally {
        ::support::discard $folder
    }
    list [dict get $result status] [string match *design* [dict get $result stderr]]
} -result {2 1}

test switch-step2-command-workers {step2 refuses nine workers} -body {
    set folder [::support::scratch]
    try {
        set result [tool $folder step2 $design_path --workers 9]
    } finally {
        ::support::discard $folder
    }
    list [dict get $result status] [string match *workers* [dict get $result stderr]]
} -result {2 1}

test switch-step2-command-bad-record {step2 refuses a record that fails its check} -body {
    set folder [::support::scratch]
    try {
        set path [file join $folder bad.record.tcl]
        set handle [open $path w]
        puts $handle "sw_nf0 fourteen fingers"
        close $handle
        set result [tool $folder step2 $design_path --record $path --run [file join $folder run]]
        set kept [::support::slurp $path]
    } finally {
        ::support::discard $folder
    }
    list [dict get $result status] [string match *sw_nf0* [dict get $result stderr]] \
        [string trim $kept]
} -result {1 1 {sw_nf0 fourteen fingers}}

# A corner of the limits whose VDD is past the device's range stops step 2
# before any run.
test switch-step2-command-vdd {step2 refuses a corner at VDD 3.64 V naming vdd and the corner} -body {
    set folder [::support::scratch]
    try {
        set text [::support::slurp $limits_path]
        set edited [::support::write_lines [file join $folder high.limits.toml] \
            [list [regsub -line {^vdd     = 3\.6$} $text {vdd     = 3.64}]]]
        set result [tool $folder step2 $design_path --limits $edited --run [file join $folder run]]
        set ran [file exists [file join $folder run]]
    } finally {
        ::support::discard $folder
    }
    list [::support::refusal $result {key vdd: 3\.64 V at corner ff_cold_high is outside .* 3\.63 V}] $ran
} -result {{} 0}

# A record that is the design file, or the --from file, and an empty
# record path are refused before any run.
foreach {name words pattern} {
    record-is-design {--record design.tcl}                 {key record: design\.tcl is the design file design\.tcl}
    record-by-link   {--record link.tcl}                   {key record: link\.tcl is the design file}
    record-is-from   {--from from.tcl --record ./from.tcl} {key record: \./from\.tcl is the from file from\.tcl}
    record-empty     {--record {}}                         {key record: empty value}
} {
    test switch-step2-command-$name "step2 refuses $name and changes no file" -body {
        set folder [::support::scratch]
        try {
            file copy $design_path [file join $folder design.tcl]
            file copy $record_path [file join $folder from.tcl]
            file link -symbolic [file join $folder link.tcl] design.tcl
            set before [lmap file {design.tcl from.tcl} {::support::slurp [file join $folder $file]}]
            set result [tool $folder step2 design.tcl {*}$words --run run]
            set after [lmap file {design.tcl from.tcl} {::support::slurp [file join $folder $file]}]
            set left [::support::contents $folder]
        } finally {
            ::support::discard $folder
        }
        list [::support::refusal $result $pattern] [expr {$before eq $after}] $left
    } -result {{} 1 {design.tcl from.tcl link.tcl stderr.txt stdout.txt}}
}

test switch-driver-command-nokit {driver --corner nokit exits non-zero naming nokit} -body {
    set folder [::support::scratch]
    try {
        set result [tool $folder driver --corner nokit --run [file join $folder run]]
    } finally {
        ::support::discard $folder
    }
    list [dict get $result status] [string match *nokit* [dict get $result stderr]]
} -result {1 1}

test switch-figures-current-ratio {a current ratio of 0.62 scales I_DC, W_opt and the conduction width} -body {
    set entry [dict create name tt vdd 3.3 a 2.2e-9 b 1.4e-3 params {vcc_scale 1.0}]
    set set [::classe::designset::solve 0.5 1.05]
    set full [::classe::switch::corner_figures $entry $set 20.0 1.0 1e9 2.0 0.15]
    set part [::classe::switch::corner_figures $entry $set 20.0 1.0 1e9 2.0 0.15 0.62]
    lmap key {idc wopt conduction_width ceiling} {
        format %.4f [expr {[dict get $part $key] / [dict get $full $key]}]
    }
} -result {0.6200 0.6200 0.6200 1.0000}

foreach {name value pattern} {
    above    1.05  {current_ratio: 1.05 is above 1}
    zero     0     {current_ratio: 0 is not positive}
    garbled  0,62  {current_ratio: not a number}
} {
    test switch-step-current-ratio-$name "step 2 refuses a current ratio of $value before any run" -body {
        set design [::classe::record::read $design_path]
        dict set design current_ratio [list $value -]
        refused {::classe::switch::step $design $limits_path /nonexistent/step2} $pattern
    } -result {}
}

test switch-record-builds {the committed record, written by the outside level of step 4, passes its check and gives a netlist} -body {
    set record [::classe::record::check [::classe::record::read $record_path]]
    set wide {}
    foreach device [::classe::devices::all $record] {
        if {[dict get $device role] in {nand inverter last} && [dict get $device finger] > 3.9 + 1e-9} {
            lappend wide [dict get $device name]
        }
    }
    set netlist [::classe::netlist::write $record]
    set unit [::classe::record::value $record sw_nf0]
    list [::classe::record::value $record origin] \
        [expr {[::classe::record::value $record sw_nf2] == 4 * $unit}] $wide [regexp {XSW2 } $netlist]
} -result {outside 1 {} 1}

cleanupTests
