# ============================================================================
# designset.test : step 1, design set, study case and design space
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::support::root sizer record.tcl]
source [file join $::support::root sizer spice.tcl]
source [file join $::support::root sizer designset.tcl]

set tool [file join $::support::root bin classe-size]
set pi   [expr {acos(-1)}]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc tool {folder args} {
    return [::support::run $folder [list [info nameofexecutable] $::tool {*}$args]]
}

# name = value lines of a tool run that exited cleanly; a value may carry
# its unit. The verdict lines of study (check ...) and the path that step1
# wrote (wrote ...) are left out.
proc figures {result} {
    if {[dict get $result status] != 0} {
        error "classe-size exited with [dict get $result status]:\
            [string trim [dict get $result stderr]]"
    }
    set figures [dict create]
    foreach line [split [string trim [dict get $result stdout]] \n] {
        if {[regexp {^(check|wrote) } $line]} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)( [A-Za-z]+)?$} $line -> name value]} {
            error "unparsed line: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

proc design_case {name} {
    return [::support::record_case $name designs]
}

# Step 1 on a case with a record already in place. Returns "" when the run
# failed as it should: non-zero exit, the key named, the old record intact.
proc refused {name key {reason {}}} {
    set folder [::support::scratch]
    try {
        set target [file join $folder out.record.tcl]
        set fresh  [file join $folder fresh.record.tcl]
        ::support::write_lines $target {{# earlier record}}
        set before [::support::slurp $target]
        set first  [tool $folder step1 [design_case $name] --record $target]
        set second [tool $folder step1 [design_case $name] --record $fresh]
        set misses {}
        if {[dict get $first status] == 0} {
            lappend misses "exited with 0"
        }
        if {![regexp "\\y$key\\y" [dict get $first stderr]]} {
            lappend misses "message does not name $key: [string trim [dict get $first stderr]]"
        }
        if {![regexp -- $reason [dict get $first stderr]]} {
            lappend misses "message does not give '$reason': [string trim [dict get $first stderr]]"
        }
        if {[::support::slurp $target] ne $before} {
            lappend misses "the earlier record changed"
        }
        if {[file exists $fresh] || [dict get $second status] == 0} {
            lappend misses "a record was written to a fresh path"
        }
        if {[llength [glob -nocomplain -directory $folder *.tmp]]
                || [llength [::support::temporaries $folder]]} {
            lappend misses "a temporary file was left"
        }
        return [join $misses \n]
    } finally {
        ::support::discard $folder
    }
}

proc accepted {name} {
    set folder [::support::scratch]
    try {
        set target [file join $folder out.record.tcl]
        set result [tool $folder step1 [design_case $name] --record $target]
        if {[dict get $result status] != 0} {
            return "refused: [string trim [dict get $result stderr]]"
        }
        ::classe::record::read $target
        return ""
    } finally {
        ::support::discard $folder
    }
}

# Second-method check of one design: the ideal-switch bench must show zero
# voltage and slope at turn-on, and the analytic power, currents, peak and
# load-current phase.
proc second_method {values set f0 duty} {
    set folder [::support::scratch]
    try {
        set run [::classe::designset::ideal_run [file join $folder run] $values $f0 $duty]
    } finally {
        ::support::discard $folder
    }
    set vcc [dict get $values vcc]
    set figures [dict create \
        vstart [expr {[dict get $run vstart] / $vcc}] \
        slope  [dict get $run slope] \
        vpeak  [dict get $run vpeak] \
        pout   [dict get $run pout] \
        idc    [dict get $run idc] \
        isw    [dict get $run iswrms] \
        phase  [dict get $run phase]]
    return [::support::compare $figures [list \
        isw    [dict get $values isw_rms] 0.03 rel \
        phase  [dict get $set phase_rad]  0.05 abs \
        vstart 0                      0.05 abs \
        slope  0                      0.1  abs \
        vpeak  [dict get $values vpeak] 0.03 rel \
        pout   [dict get $values pout]  0.03 rel \
        idc    [dict get $values idc]   0.03 rel]]
}

proc design {duty q q_loaded supply {f0 990e6}} {
    set set [::classe::designset::solve $duty $q]
    set values [::classe::designset::elements $set $f0 $q_loaded \
        [::classe::designset::supply $set $supply]]
    return [list $set $values]
}

# ----------------------------------------------------------------------------
# Study case of the slides
# ----------------------------------------------------------------------------
# Study Case III, row Ideal: L_SH 1.5 nH, C_SH 15.7 pF, V_max 2017 mV.
test designset-study-elements {the study case gives L_SH 1.5 nH and C_SH 15.7 pF within 1 %} -body {
    lassign [::classe::designset::step [::classe::record::read \
        [file join $::support::root designs study990.tcl]]] record
    ::support::compare [dict create \
        lsh [::classe::record::value $record lsh] \
        csh [::classe::record::value $record csh]] {
        lsh 1.5  0.01 rel
        csh 15.7 0.01 rel}
} -result {}

test designset-study-ideal-run {bin/classe-size study gives the tabled 2017 mV within 2 %} -body {
    set folder [::support::scratch]
    try {
        set figures [figures [tool $folder study --run [file join $folder run]]]
    } finally {
        ::support::discard $folder
    }
    ::support::compare $figures {
        vpeak_ideal_sim_mV 2017 0.02 rel
        L_SH_nH            1.5  0.01 rel
        C_SH_pF            15.7 0.01 rel}
} -result {}

# The verdict of study: each figure just inside and just past its
# tolerance, above and below the slides' value, the others on their values.
set study_table {L_SH_nH 1.5 0.01 C_SH_pF 15.7 0.01 vpeak_ideal_sim_mV 2017 0.02}
foreach {name reference tolerance} $study_table {
    foreach {side factor verdict} [list \
            inside-above [expr {1 + 0.99 * $tolerance}] pass \
            past-above   [expr {1 + 1.01 * $tolerance}] FAIL \
            inside-below [expr {1 - 0.99 * $tolerance}] pass \
            past-below   [expr {1 - 1.01 * $tolerance}] FAIL] {
        test designset-study-verdict-$name-$side "$name at $factor times the slides' $reference gives $verdict" -body {
            set figures [dict create]
            foreach {key value -} $study_table {
                dict set figures $key $value
            }
            dict set figures $name [expr {$reference * $factor}]
            lmap row [::classe::designset::study_verdict $figures] {
                list [lindex $row 0] [lindex $row 2] [lindex $row 3] [lindex $row 4]
            }
        } -result [lmap {key value share} $study_table {
            list $key $value $share [expr {$key eq $name ? $verdict : "pass"}]
        }]
    }
}

test designset-study-verdict-run {bin/classe-size study prints three checks that pass and exits 0} -body {
    set folder [::support::scratch]
    try {
        set result [tool $folder study --run [file join $folder run]]
    } finally {
        ::support::discard $folder
    }
    list [dict get $result status] \
        [regexp -all -line {^check \w+ = \S+, reference \S+, tolerance [12] %: pass$} \
            [dict get $result stdout]]
} -result {0 3}

# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------
# At q -> 0 the dc feed is a choke and the set must reach the closed forms
# of the classic stage at D = 0.5: KC = 8 / (pi (pi^2 + 4)),
# KP = 8 / (pi^2 + 4), KX = pi (pi^2 - 4) / 16, and a peak of 3.562 V_CC.
test designset-choke-limit {q = 0.001 gives the closed forms of the infinite-choke stage} -body {
    set set [::classe::designset::solve 0.5 0.001]
    ::support::compare $set [list \
        KC          [expr {8 / ($pi * ($pi * $pi + 4))}] 0.002 rel \
        KP          [expr {8 / ($pi * $pi + 4)}]         0.002 rel \
        KX          [expr {$pi * ($pi * $pi - 4) / 16}]  0.002 rel \
        peak_factor 3.562                                0.002 rel]
} -result {}

# The study case by hand from the set: L = KL R / w, C = KC / (w R),
# C_e = 1 / (w R (Q_L - KX)), P = KP V^2 / R.
test designset-elements-by-hand {element values follow from KL, KC, KX and KP} -body {
    lassign [design 0.5 1.05 6 {r_opt 3.87 vcc 0.535}] set values
    set omega [expr {2 * $pi * 990e6}]
    ::support::compare $values [list \
        lsh  [expr {[dict get $set KL] * 3.87 / $omega}]                 1e-9 rel \
        csh  [expr {[dict get $set KC] / ($omega * 3.87)}]               1e-9 rel \
        ce   [expr {1 / ($omega * 3.87 * (6 - [dict get $set KX]))}]     1e-9 rel \
        pout [expr {[dict get $set KP] * 0.535 * 0.535 / 3.87}]          1e-9 rel \
        vpeak [expr {[dict get $set peak_factor] * 0.535}]               1e-9 rel]
} -result {}

test designset-supply-pairs {each pair of r_opt, pout and vcc gives the same third} -body {
    set set [::classe::designset::solve 0.5 1.05]
    set a [::classe::designset::supply $set {r_opt 3.87 vcc 0.535}]
    set b [::classe::designset::supply $set [list pout [dict get $a pout] vcc 0.535]]
    set c [::classe::designset::supply $set [list pout [dict get $a pout] r_opt 3.87]]
    ::support::compare [dict create r_b [dict get $b r_opt] v_c [dict get $c vcc]] {
        r_b 3.87  1e-9 rel
        v_c 0.535 1e-9 rel}
} -result {}

# The waveform must meet the five conditions it was solved for, at points
# where a leading coefficient of the system is zero (q = 0.5, D = 0.5).
test designset-conditions-met {the solved waveform meets its five conditions} -body {
    set misses {}
    foreach {duty q} {0.5 0.5 0.5 1.05 0.4 1.3 0.3 1.0 0.7 2.0} {
        set state [dict get [::classe::designset::solve $duty $q] state]
        dict with state {}
        lassign [::classe::designset::voltage $state $off] v_off slope_off
        lassign [::classe::designset::voltage $state [expr {2 * $pi}]] v_end slope_end
        set current [expr {$i0 + $off - $u * sin($off) - $w * cos($off)}]
        set mean 0.0
        for {set index 0} {$index < 20000} {incr index} {
            set theta [expr {$off + ($index + 0.5) * (2 * $pi - $off) / 20000}]
            set mean [expr {$mean + [lindex [::classe::designset::voltage $state $theta] 0]}]
        }
        set mean [expr {$mean * (2 * $pi - $off) / 20000 / (2 * $pi)}]
        foreach {name value want} [list \
                v_off $v_off 0 slope_off $slope_off [expr {$q * $q * $current}] \
                v_end $v_end 0 slope_end $slope_end 0 mean $mean 1] {
            if {abs($value - $want) > 1e-6 * max(1, abs($want))} {
                lappend misses "D = $duty, q = $q: $name $value, wanted $want"
            }
        }
    }
    join $misses \n
} -result {}

# q = 1 takes the resonant particular solution; it must join its neighbours.
test designset-resonance-continuous {q = 1 agrees with q = 1 +- 1e-5} -body {
    set at [::classe::designset::solve 0.5 1.0]
    set misses {}
    foreach q {0.99999 1.00001} {
        set near [::classe::designset::solve 0.5 $q]
        foreach name {KL KC KX KP peak_factor} {
            set gap [expr {abs([dict get $near $name] - [dict get $at $name]) / abs([dict get $at $name])}]
            if {$gap > 1e-4} {
                lappend misses "$name at q = $q differs by $gap"
            }
        }
    }
    join $misses \n
} -result {}

# The peak is the greatest of the off-state samples, found here on a grid
# four times finer than the solver's, in both halves of the interval.
test designset-peak-greatest {the peak factor is the largest off-state voltage} -body {
    set misses {}
    foreach {duty q} {0.5 1.05 0.4 1.3 0.3 0.7} {
        set set [::classe::designset::solve $duty $q]
        set state [dict get $set state]
        set off [dict get $state off]
        set best -1
        for {set index 0} {$index <= 4000} {incr index} {
            set theta [expr {$off + $index * (2 * $pi - $off) / 4000}]
            set best [expr {max($best, [lindex [::classe::designset::voltage $state $theta] 0])}]
        }
        set peak [dict get $set peak_factor]
        if {$peak < $best - 1e-9 || $peak > $best + 1e-4} {
            lappend misses "D = $duty, q = $q: peak $peak, grid maximum $best"
        }
    }
    join $misses \n
} -result {}

# ----------------------------------------------------------------------------
# Second method: the ideal-switch bench
# ----------------------------------------------------------------------------
# D = 0.4, q = 1.3 has a capacitive KX, and a high loaded Q keeps the load
# current close to the sine the set assumes.
test designset-second-method {D = 0.4, q = 1.3 holds zero-voltage switching in ngspice} -body {
    lassign [design 0.4 1.3 20 {r_opt 10 vcc 1.0}] set values
    join [second_method $values $set 990e6 0.4] \n
} -result {}

test designset-second-method-swapped-x {the check misses when the sign of X is swapped} -body {
    lassign [design 0.4 1.3 20 {r_opt 10 vcc 1.0}] set values
    set omega [expr {2 * $pi * 990e6}]
    dict set values ce [expr {1 / ($omega * 10 * (20 + [dict get $set KX]))}]
    expr {[llength [second_method $values $set 990e6 0.4]] > 0}
} -result 1

test designset-second-method-double-csh {the check misses when C_SH is doubled} -body {
    lassign [design 0.4 1.3 20 {r_opt 10 vcc 1.0}] set values
    dict set values csh [expr {2 * [dict get $values csh]}]
    expr {[llength [second_method $values $set 990e6 0.4]] > 0}
} -result 1

test designset-second-method-half-lsh {the check misses when L_SH is halved} -body {
    lassign [design 0.4 1.3 20 {r_opt 10 vcc 1.0}] set values
    dict set values lsh [expr {[dict get $values lsh] / 2}]
    expr {[llength [second_method $values $set 990e6 0.4]] > 0}
} -result 1

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
test designset-command-names {designset prints the nine figures, one a line} -body {
    set folder [::support::scratch]
    try {
        set figures [figures [tool $folder designset --duty 0.5 --q 1.05]]
    } finally {
        ::support::discard $folder
    }
    set names [lsort [dict keys $figures]]
    expr {$names eq [lsort {p phase_rad KL KC KX KP peak_factor rdc_ratio isw_rms_ratio}]
        ? "" : $names}
} -result {}

test designset-command-agrees {designset prints the values of the solver} -body {
    set folder [::support::scratch]
    try {
        set figures [figures [tool $folder designset --duty 0.4 --q 1.3]]
    } finally {
        ::support::discard $folder
    }
    set set [::classe::designset::solve 0.4 1.3]
    set expected {}
    foreach name {KL KC KX KP peak_factor} {
        lappend expected $name [dict get $set $name] 1e-5 rel
    }
    ::support::compare $figures $expected
} -result {}

foreach {name words key} {
    missing-q    {designset --duty 0.5}              q
    garbled-q    {designset --duty 0.5 --q 1,05}     q
    garbled-duty {designset --duty x --q 1.05}       duty
    duty-one     {designset --duty 1 --q 1.05}       duty
    unknown      {designset --duty 0.5 --qq 1.05}    qq
    twice        {designset --q 1 --duty 0.5 --q 1}  q
    space-r      {space --r 3.87,x}                  r
} {
    test designset-command-refuses-$name "classe-size [list $words] fails naming $key" -body {
        set folder [::support::scratch]
        try {
            set result [tool $folder {*}$words]
        } finally {
            ::support::discard $folder
        }
        set misses {}
        if {[dict get $result status] == 0} {
            lappend misses "exited with 0"
        }
        if {![regexp "\\y$key\\y" [dict get $result stderr]]} {
            lappend misses "message does not name $key: [dict get $result stderr]"
        }
        join $misses \n
    } -result {}
}

foreach word {--help -h} {
    test designset-command-help$word "classe-size $word prints one line a subcommand and exits 0" -body {
        set folder [::support::scratch]
        try {
            set result [tool $folder $word]
        } finally {
            ::support::discard $folder
        }
        set names {}
        foreach line [lrange [split [string trim [dict get $result stdout]] \n] 1 end] {
            if {[regexp {^  (\S+) +\S} $line -> name]} {
                lappend names $name
            }
        }
        list [dict get $result status] $names
    } -result {0 {designset study space step1 measure wopt step2 driver step3 all optimise check-record check-search}}
}

test designset-command-subcommand-help {classe-size step1 --help prints the usage of step1 and exits 0} -body {
    set folder [::support::scratch]
    try {
        set result [tool $folder step1 --help]
    } finally {
        ::support::discard $folder
    }
    list [dict get $result status] [string trim [dict get $result stdout]]
} -result {0 {usage:
  classe-size step1 DESIGN [--record PATH]}}

# A value that is missing because the next word is an option names the
# option; a negative number (one dash) is a value.
foreach {name words status pattern} {
    unknown-subcommand {stepl}                       2 {unknown subcommand stepl}
    value-missing      {designset --duty --q 1.05}   2 {option --duty needs a value}
    value-missing-last {designset --q 1.05 --duty}   2 {option --duty needs a value}
    negative-value     {space --f0 -990e6}           1 {key f0: -990e6 is not positive}
} {
    test designset-command-line-$name "classe-size [list $words] exits $status in one line" -body {
        set folder [::support::scratch]
        try {
            set result [tool $folder {*}$words]
        } finally {
            ::support::discard $folder
        }
        list [dict get $result status] [::support::refusal $result $pattern]
    } -result [list $status {}]
}

# Each input of space refused once, before any row.
foreach {name words key} {
    f0-zero          {--f0 0}            f0
    duty-zero        {--duty 0}          duty
    duty-one         {--duty 1}          duty
    duty-past        {--duty 1.5}        duty
    pout-zero        {--pout-mw 0}       pout_mw
    r-listed-zero    {--r 3.87,0}        r
    r-negative       {--r -3.87}         r
    idc-zero         {--idc-max-ma 0}    idc_max_ma
    lsh-zero         {--lsh-max-nh 0}    lsh_max_nh
    vpeak-zero       {--vpeak-max 0}     vpeak_max
    q-from-zero      {--q-from 0}        q_from
    grid-2002-points {--q-from 1 --q-to 3.001 --q-step 0.001} {q_from q_to q_step}
} {
    test designset-space-refuses-$name "space [list $words] is refused naming $key before any row" -body {
        set folder [::support::scratch]
        try {
            set result [tool $folder space {*}$words]
        } finally {
            ::support::discard $folder
        }
        ::support::refusal $result "key\\w* $key\\y"
    } -result {}
}

test designset-space-grid-count {the grid is refused past 2001 points, with the count} -body {
    list [llength [::classe::designset::grid 1 3 0.001]] \
        [catch {::classe::designset::grid 1 3.001 0.001} message] \
        [regexp {keys q_from q_to q_step: .* has 2002 points, more than 2001} $message]
} -result {2001 1 1}

# Past 200 rows space reports a line at each tenth of them on stderr.
foreach {name to lines} {progress-201 1.0 10 progress-200 0.999 0} {
    test designset-space-$name "a grid from 0.8 to $to in steps of 0.001 gives $lines progress lines" -body {
        set folder [::support::scratch]
        try {
            set result [tool $folder space --q-from 0.8 --q-to $to --q-step 0.001]
        } finally {
            ::support::discard $folder
        }
        list [dict get $result status] \
            [regexp -all -line {^ *\S+ s  space: \d+ of 20[01] rows$} [dict get $result stderr]] \
            [llength [split [string trim [dict get $result stderr]] \n]]
    } -result [list 0 $lines $lines]
}

# ----------------------------------------------------------------------------
# Design files
# ----------------------------------------------------------------------------
test designset-file-valid {the valid design file writes a record that reads back} -body {
    accepted valid
} -result {}

test designset-file-record-values {the written record holds the solver's values} -body {
    set folder [::support::scratch]
    try {
        set target [file join $folder out.record.tcl]
        figures [tool $folder step1 [design_case valid] --record $target]
        set record [::classe::record::read $target]
        set first [lindex [::support::read_lines $target] 0]
    } finally {
        ::support::discard $folder
    }
    set misses [::support::compare [dict create \
        lsh   [::classe::record::value $record lsh] \
        csh   [::classe::record::value $record csh] \
        vpeak [::classe::record::value $record vpeak]] {
        lsh   1.49444 1e-5 rel
        csh   15.6861 1e-5 rel
        vpeak 1.92900 1e-5 rel}]
    if {![string match "# Generated by bin/classe-size step1 *" $first]} {
        lappend misses "first line does not name the generator: $first"
    }
    join $misses \n
} -result {}

test designset-file-pout-and-r {pout and r_opt give back the valid file's vcc_nom} -body {
    set folder [::support::scratch]
    try {
        set figures [figures [tool $folder step1 [design_case pout_and_r]]]
    } finally {
        ::support::discard $folder
    }
    ::support::compare $figures {vcc_nom 0.535 1e-5 rel}
} -result {}

foreach {name key reason} {
    duty_zero      duty      {outside 0 to 1}
    duty_one       duty      {outside 0 to 1}
    kp_floor_past  q         {under the floor 0.05}
    no_solution    q         {no class-E solution}
    negative_drain q         {drain voltage falls}
    ql_below_kx    q_loaded  {not above KX}
    missing_q      q         {missing}
    missing_f0     f0        {missing}
    missing_supply r_opt     {give exactly two}
    three_supplies pout      {give exactly two}
    garbled_q      q         {not a number: 1,05}
    garbled_duty   duty      {not a number: half}
    garbled_line   q_loaded  {expected 'key value unit'}
    garbled_fields r_opt     {expected 'key value unit'}
    wrong_unit     r_opt     {unit kohm}
    unknown_key    q_load    {not a design key}
    number_hex_r          r_opt  {not a number: 0x3E}
    number_octal_pout     pout   {not a number: 062}
    number_binary_q       q      {not a number: 0b1}
    number_overflow_r     r_opt  {not a number: 1e400}
    number_infinite_pout  pout   {not a finite number}
} {
    test designset-file-refuses-$name "design case $name fails naming $key and writes no record" -body {
        refused $name $key $reason
    } -result {}
}

foreach name {duty_low_inside duty_high_inside kp_floor_inside ql_above_kx
        number_pout_point number_pout_exponent} {
    test designset-file-accepts-$name "design case $name is accepted" -body {
        accepted $name
    } -result {}
}

test designset-file-number-forms {pout written 62.0 and 6.2e1 give the same design} -body {
    set folder [::support::scratch]
    try {
        set point    [figures [tool $folder step1 [design_case number_pout_point]]]
        set exponent [figures [tool $folder step1 [design_case number_pout_exponent]]]
    } finally {
        ::support::discard $folder
    }
    list [dict get $point pout] [expr {$point eq $exponent}]
} -result {62 1}

# ----------------------------------------------------------------------------
# Design file of the pipeline
# ----------------------------------------------------------------------------
# designs/pa990.tcl gives the peak limit, not VCC, and step 1 must take VCC
# from it as `all` does, so its values are those that step 4 started from.
test designset-file-pipeline-form {step1 on designs/pa990.tcl gives the VCC and L_SH of steps 1 to 3} -body {
    set folder [::support::scratch]
    try {
        set figures [figures [tool $folder step1 [file join $::support::root designs pa990.tcl]]]
    } finally {
        ::support::discard $folder
    }
    set handle [open [file join $::support::root doc reports pa990_outside.txt] r]
    set text [read $handle]
    close $handle
    regexp -line {^start\s+(\{.*\})$} $text -> start
    ::support::compare $figures [list \
        vcc_nom [dict get [lindex $start 0] vcc_nom] 1e-6 rel \
        lsh     [dict get [lindex $start 0] lsh]     1e-4 rel]
} -result {}

# ----------------------------------------------------------------------------
# Output record
# ----------------------------------------------------------------------------
# A record path that is a folder, or lies under a file, stops with one line
# before any work and writes nothing.
proc write_refused {folder target} {
    set result [tool $folder step1 [design_case valid] --record $target]
    set message [string trim [dict get $result stderr]]
    list [expr {[dict get $result status] != 0}] [llength [split $message \n]] \
        [regexp {key record} $message] [string trim [dict get $result stdout]]
}

test designset-record-folder {--record to a folder is refused and leaves the folder empty} -body {
    set folder [::support::scratch]
    try {
        set target [file join $folder out]
        file mkdir $target
        concat [write_refused $folder $target] [glob -nocomplain -directory $target *]
    } finally {
        ::support::discard $folder
    }
} -result {1 1 1 {}}

test designset-record-under-file {--record under a plain file is refused} -body {
    set folder [::support::scratch]
    try {
        set blocker [::support::write_lines [file join $folder blocker] {{# a file}}]
        write_refused $folder [file join $blocker out.record.tcl]
    } finally {
        ::support::discard $folder
    }
} -result {1 1 1 {}}

# /sys takes no new files, even from root, so the write itself fails there.
test designset-record-unwritable {--record in a folder that takes no files is refused in one line} -body {
    set folder [::support::scratch]
    try {
        write_refused $folder /sys/rioswitch-test.record.tcl
    } finally {
        ::support::discard $folder
    }
} -result {1 1 1 {}}

test designset-record-kept {a refused design leaves an existing record as it was} -body {
    set folder [::support::scratch]
    try {
        set target [::support::write_lines [file join $folder out.record.tcl] {{# earlier}}]
        set result [tool $folder step1 [design_case number_hex_r] --record $target]
        list [expr {[dict get $result status] != 0}] [::support::read_lines $target] \
            [glob -nocomplain -directory $folder *.tmp]
    } finally {
        ::support::discard $folder
    }
} -result {1 {{# earlier}} {}}

test designset-file-missing {a design file that does not exist fails} -body {
    set folder [::support::scratch]
    try {
        set result [tool $folder step1 [file join $folder none.tcl] \
            --record [file join $folder out.record.tcl]]
        list [expr {[dict get $result status] != 0}] \
            [file exists [file join $folder out.record.tcl]]
    } finally {
        ::support::discard $folder
    }
} -result {1 0}

# A design path that is a folder or is not there is named in one line.
test designset-file-folder {step1 on a folder names it} -body {
    set folder [::support::scratch]
    try {
        set result [tool $folder step1 $folder]
    } finally {
        ::support::discard $folder
    }
    ::support::refusal $result "key design: [string map {. \\.} $folder] is a folder, not a file"
} -result {}

test designset-file-absent {step1 on a path that is not there names it} -body {
    set folder [::support::scratch]
    try {
        set result [tool $folder step1 none.tcl --record out.record.tcl]
        set written [file exists [file join $folder out.record.tcl]]
    } finally {
        ::support::discard $folder
    }
    list [::support::refusal $result {key design: none\.tcl does not exist}] $written
} -result {{} 0}

# A record that is the design file, by the same path, a link or ../, or
# an empty record path, is refused and leaves the design file as it was.
foreach {name record pattern} {
    same-path  design.tcl                     {key record: design\.tcl is the design file design\.tcl}
    link       link.tcl                       {key record: link\.tcl is the design file design\.tcl}
    dot-dot    ../FOLDER/design.tcl           {key record: \.\./\S+/design\.tcl is the design file design\.tcl}
    empty      {}                             {key record: empty value}
} {
    test designset-record-refuses-$name "step1 refuses --record $name and keeps the design file" -body {
        set folder [::support::scratch]
        try {
            file copy [design_case valid] [file join $folder design.tcl]
            file link -symbolic [file join $folder link.tcl] design.tcl
            set before [::support::slurp [file join $folder design.tcl]]
            set target [string map [list FOLDER [file tail $folder]] $record]
            set result [tool $folder step1 design.tcl --record $target]
            set after [::support::slurp [file join $folder design.tcl]]
            set left [::support::contents $folder]
        } finally {
            ::support::discard $folder
        }
        list [::support::refusal $result $pattern] [expr {$before eq $after}] $left
    } -result {{} 1 {design.tcl link.tcl stderr.txt stdout.txt}}
}

# RECORD.tmp is a file of the user's, not of the tool: it stays through a
# refused and a written record, and the tool leaves no file of its own.
test designset-record-foreign-tmp {step1 keeps a RECORD.tmp beside the record and leaves no temporary file} -body {
    set folder [::support::scratch]
    try {
        set target [file join $folder out.record.tcl]
        ::support::write_lines $target.tmp {{# the user's}}
        set failed [tool $folder step1 [design_case number_hex_r] --record $target]
        set kept_failed [::support::read_lines $target.tmp]
        set left_failed [::support::temporaries $folder]
        set written [tool $folder step1 [design_case valid] --record $target]
        set kept_written [::support::read_lines $target.tmp]
        set left_written [::support::temporaries $folder]
        ::classe::record::read $target
    } finally {
        ::support::discard $folder
    }
    list [expr {[dict get $failed status] != 0}] $kept_failed $left_failed \
        [dict get $written status] $kept_written $left_written
} -result {1 {{# the user's}} {} 0 {{# the user's}} {}}

# step1 prints each value with the record's unit, then the path it wrote.
test designset-file-printed-units {step1 prints the record's values with their units and the path it wrote} -body {
    set folder [::support::scratch]
    try {
        set target [file join $folder out.record.tcl]
        set result [tool $folder step1 [design_case valid] --record $target]
        set record [::classe::record::read $target]
    } finally {
        ::support::discard $folder
    }
    set lines [split [string trim [dict get $result stdout]] \n]
    set misses {}
    dict for {key entry} $record {
        lassign $entry value unit
        set line [expr {$unit eq "-" ? "$key = $value" : "$key = $value $unit"}]
        if {$line ni $lines} {
            lappend misses "no line '$line'"
        }
    }
    list [join $misses \n] [expr {[llength $lines] - [dict size $record]}] [lindex $lines end] \
        [lsearch -inline $lines {lsh = *}]
} -match glob -result {{} 1 {wrote */out.record.tcl} {lsh = 1.49444 nH}}

# ----------------------------------------------------------------------------
# Design space
# ----------------------------------------------------------------------------
# At the slides' inputs the interval's lower edge is where the peak reaches
# 2 V and its upper edge where I_DC = sqrt(P KP / R) reaches 150 mA.
test designset-space-edges {the interval edges sit on the limits that bind there} -body {
    set grid {}
    for {set index 0} {$index <= 14} {incr index} {
        lappend grid [expr {0.8 + 0.05 * $index}]
    }
    lassign [::classe::designset::space 0.5 990e6 0.07 3.87 $grid \
        {idc_max 0.15 lsh_max 2e-9 vpeak_max 2}] rows intervals
    if {[llength $intervals] != 1} {
        return "intervals: $intervals"
    }
    lassign [lindex $intervals 0] r low high
    set low_set  [::classe::designset::solve 0.5 [lindex $low 0]]
    set high_set [::classe::designset::solve 0.5 [lindex $high 0]]
    set misses [::support::compare [dict create \
        peak_low [expr {[dict get $low_set peak_factor] * sqrt(0.07 * 3.87 / [dict get $low_set KP])}] \
        idc_high [expr {sqrt(0.07 * [dict get $high_set KP] / 3.87)}]] {
        peak_low 2    1e-4 rel
        idc_high 0.15 1e-4 rel}]
    if {[lindex $low 1] ne "vpeak_max" || [lindex $high 1] ne "idc_max"} {
        lappend misses "binding limits [lindex $low 1] and [lindex $high 1]"
    }
    join $misses \n
} -result {}

# The lower edge moves to whichever of L_SH and the peak binds first.
foreach {name limits binding} {
    lsh-binds  {idc_max 0.15 lsh_max 2e-9   vpeak_max 2.1} lsh_max
    peak-binds {idc_max 0.15 lsh_max 2.5e-9 vpeak_max 2}   vpeak_max
} {
    test designset-space-$name "the lower edge names $binding" -body {
        lassign [::classe::designset::space 0.5 990e6 0.07 3.87 {0.8 0.9 1.0 1.1} $limits] \
            rows intervals
        lindex $intervals 0 1 1
    } -result $binding
}

test designset-space-no-design {a q without a solution is a row and closes the interval} -body {
    lassign [::classe::designset::space 0.5 990e6 0.07 3.87 {1.9 2.0 2.1} \
        {idc_max 10 lsh_max 1e-6 vpeak_max 100}] rows intervals
    list [dict exists [lindex $rows 2] error] [lindex $intervals 0 2 1]
} -result {1 solution}

test designset-space-missing-limit {a missing limit fails naming it} -body {
    catch {::classe::designset::space 0.5 990e6 0.07 3.87 {1.0} \
        {idc_max 0.15 vpeak_max 2}} message
    regexp {lsh_max} $message
} -result 1

::support::discard_cases
cleanupTests
