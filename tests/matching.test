# ============================================================================
# matching.test : step 3, the output L-section and series resonator
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::support::root sizer record.tcl]
source [file join $::support::root sizer spice.tcl]
source [file join $::support::root sizer designset.tcl]
source [file join $::support::root sizer matching.tcl]

set tool   [file join $::support::root bin classe-size]
set pi     [expr {acos(-1)}]
set design_path [file join $::support::cases designs pa990_hand.tcl]
set design [::classe::record::read $design_path]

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

proc design_case {name} {
    return [::support::record_case $name designs]
}

# Step 1 values at pa990 with another R_opt or Q_L.
proc circuit {args} {
    set design $::design
    foreach {key value} $args {
        dict set design $key [list $value [lindex [dict get $design $key] 1]]
    }
    return [lindex [::classe::designset::step $design] 2]
}

proc ac_check {network} {
    set folder [::support::scratch]
    try {
        return [::classe::matching::ac_run [file join $folder run] $network 990e6]
    } finally {
        ::support::discard $folder
    }
}

# Misses of an impedance against R_opt + jX, each within 1 %.
proc against_target {z r_opt x} {
    return [::support::compare [dict create real [lindex $z 0] imag [lindex $z 1]] \
        [list real $r_opt 0.01 rel imag $x 0.01 rel]]
}

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------
# Q_m = sqrt(50 / 20.6 - 1), C_P = Q_m / (w 50), L_m = Q_m 20.6 / w, and the
# resonator of step 1 at Q_L = 3 and KX = 0.651908.
test matching-hand {the network at pa990 equals a hand calculation} -body {
    lassign [::classe::matching::step $design] network
    set omega [expr {2 * $pi * 990e6}]
    set qm [expr {sqrt(50.0 / 20.6 - 1)}]
    set kx [dict get [::classe::designset::solve 0.5 1.05] KX]
    ::support::compare $network [list \
        qm $qm 1e-12 rel \
        cp [expr {$qm / ($omega * 50.0)}] 1e-12 rel \
        lm [expr {$qm * 20.6 / $omega}] 1e-12 rel \
        ls [expr {(3.0 + $qm) * 20.6 / $omega}] 1e-12 rel \
        ce [expr {1.0 / ($omega * (3.0 - $kx) * 20.6)}] 1e-12 rel]
} -result {}

# Whole-number resistances must not divide as integers: 50 / 20 is 2.5.
test matching-whole-numbers {R_opt 20 into 50 ohm gives Q_m = sqrt(1.5)} -body {
    set values [dict create r_opt 20 x 13 l0 9e-9 ce 5e-12]
    format %.6f [dict get [::classe::matching::network $values 50 990e6] qm]
} -result [format %.6f [expr {sqrt(1.5)}]]

test matching-hand-figures {the pa990 values to four digits} -body {
    lassign [::classe::matching::step $design] network
    list [format %.4f [expr {1e9 * [dict get $network ls]}]] \
        [format %.4f [expr {1e12 * [dict get $network ce]}]] \
        [format %.4f [expr {1e12 * [dict get $network cp]}]]
} -result {13.8915 3.3236 3.8411}

# ----------------------------------------------------------------------------
# Second method
# ----------------------------------------------------------------------------
# ngspice AC run of the network alone at 990 MHz, at two points.
foreach {name r_opt q_loaded} {pa990 20.6 3 low 5 8} {
    test matching-ac-$name "the drain sees R_opt + jX in an ngspice AC run ($name)" -body {
        set values [circuit r_opt $r_opt q_loaded $q_loaded]
        set network [::classe::matching::network $values 50 990e6]
        against_target [ac_check $network] $r_opt [dict get $values x]
    } -result {}
}

test matching-ac-closed-form {the closed-form impedance agrees with the AC run} -body {
    lassign [::classe::matching::step $design] network
    set z [ac_check $network]
    set closed [::classe::matching::impedance $network 990e6]
    ::support::compare [dict create real [lindex $z 0] imag [lindex $z 1]] \
        [list real [lindex $closed 0] 1e-6 rel imag [lindex $closed 1] 1e-6 rel]
} -result {}

# The same check misses a doubled C_P, a halved L_m and a swapped sign of X.
foreach {name change} {
    cp_doubled  {dict set network cp [expr {2 * [dict get $network cp]}]}
    lm_halved   {dict set network ls [expr {[dict get $network ls] - [dict get $network lm] / 2}]}
    x_swapped   {dict set network ce [expr {1.0 / (2 * $::pi * 990e6 * (3.0 + [dict get $values x] / 20.6) * 20.6)}]}
} {
    test matching-ac-catches-$name "the AC check misses the network with $name" -body {
        set values [circuit]
        set network [::classe::matching::network $values 50 990e6]
        eval $change
        expr {[llength [against_target [ac_check $network] 20.6 [dict get $values x]]] > 0}
    } -result 1
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test matching-r-opt-inside {R_opt of 49.99 ohm into 50 ohm is matched} -body {
    set network [::classe::matching::network [circuit r_opt 49.99] 50 990e6]
    expr {[dict get $network cp] > 0 && [dict get $network qm] < 0.02}
} -result 1

test matching-r-opt-past {R_opt of 50 ohm into 50 ohm is refused naming r_opt} -body {
    refused {::classe::matching::network [circuit r_opt 50] 50 990e6} {key r_opt}
} -result {}

test matching-ql-inside {Q_L just above KX gives a positive C_e} -body {
    set network [::classe::matching::network [circuit q_loaded 0.652] 50 990e6]
    expr {[dict get $network ce] > 0}
} -result 1

test matching-ql-past {Q_L just below KX is refused naming q_loaded} -body {
    refused {::classe::matching::step [dict replace $design q_loaded {0.6519 -}]} {key q_loaded}
} -result {}

test matching-negative-ce {a step 1 circuit with a negative C_e is refused naming q_loaded} -body {
    set values [circuit]
    dict set values ce -1e-12
    refused {::classe::matching::network $values 50 990e6} {key q_loaded}
} -result {}

test matching-missing-r-load {a design without r_load is refused naming it} -body {
    refused {::classe::matching::step [dict remove $design r_load]} {key r_load: missing}
} -result {}

test matching-garbled-r-load {a non-numeric r_load is refused naming it} -body {
    refused {::classe::matching::step [dict replace $design r_load {fifty ohm}]} {key r_load: not a number}
} -result {}

test matching-missing-step1-key {step 1 values without x are refused} -body {
    refused {::classe::matching::network [dict remove [circuit] x] 50 990e6} {key x: missing}
} -result {}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
test matching-command {step3 prints the three element values and the AC check} -body {
    set folder [::support::scratch]
    try {
        set result [tool $folder step3 $design_path \
            --run [file join $folder run]]
    } finally {
        ::support::discard $folder
    }
    set figures [dict create]
    foreach line [split [string trim [dict get $result stdout]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list [dict get $result status] [lmap name {L_s_nH C_e_pF C_P_pF} {dict exists $figures $name}] \
        [against_target [list [dict get $figures Z_ac_real_ohm] [dict get $figures Z_ac_imag_ohm]] \
            20.6 [dict get $figures X_ohm]]
} -result {0 {1 1 1} {}}

foreach {name status pattern} {
    r_opt_below_load  0  {}
    r_opt_at_load     1  {key r_opt}
    valid             1  {key r_load: missing}
    r_load_garbled    1  {r_load: not a number}
} {
    test matching-command-$name "step3 on case $name exits $status" -body {
        set folder [::support::scratch]
        try {
            set result [tool $folder step3 [design_case $name] --run [file join $folder run]]
        } finally {
            ::support::discard $folder
        }
        list [dict get $result status] [regexp -- $pattern [dict get $result stderr]]
    } -result [list $status 1]
}

foreach {name path pattern} {
    folder  .         {key design: \. is a folder, not a file}
    absent  none.tcl  {key design: none\.tcl does not exist}
} {
    test matching-command-design-$name "step3 on a design path that is a $name names it in one line" -body {
        set folder [::support::scratch]
        try {
            set result [tool $folder step3 $path --run [file join $folder run]]
            set ran [file exists [file join $folder run]]
        } finally {
            ::support::discard $folder
        }
        list [::support::refusal $result $pattern] $ran
    } -result {{} 0}
}

test matching-command-no-design {step3 without a design file exits 2} -body {
    set folder [::support::scratch]
    try {
        set result [tool $folder step3]
    } finally {
        ::support::discard $folder
    }
    dict get $result status
} -result 2

cleanupTests
