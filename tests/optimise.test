# ============================================================================
# optimise.test : step 4 search, judgement and the checks of its log
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
foreach file {record.tcl toml.tcl devices.tcl netlist.tcl spice.tcl workers.tcl switch.tcl pipeline.tcl optimise.tcl} {
    source [file join $::support::root sizer $file]
}
set limits [::classe::switch::limits [file join $::support::root signoff classe_pa.limits.toml]]
set runs   [::classe::optimise::runs $limits]
set bounds [::classe::optimise::bounds [list [file join $::support::root signoff classe_pa.limits.toml] \
    [file join $::support::root signoff classe_pa.toml]]]
set margins $::classe::optimise::margins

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

# A closed-form evaluator: each point's objective from SCRIPT with the
# variables set, feasible where CONSTRAINT holds. Counts its points.
proc closed_form {script constraint points} {
    set list {}
    foreach point $points {
        incr ::evaluated
        dict with point {}
        set objective [expr $script]
        set feasible [expr $constraint]
        lappend list [dict create status ok feasible $feasible objective $objective \
            violation [expr {$feasible ? 0.0 : 1.0}] missed {}]
    }
    return $list
}

# Figures of every run of a candidate that holds every row with room,
# PAE at each nominal-duty run from the list given.
proc passing {{pae {31 30 32 29 33}}} {
    set figures [dict create]
    set index 0
    foreach run $::runs {
        set name [dict get $run name]
        set values [dict create pout_dbm 14.5 drain_eff_pct 55 vdrain_peak 3.0 pout_drift_db 0.001]
        if {[dict get $run duty_shift] == 0} {
            dict set values pae_pct [lindex $pae $index]
            incr index
        }
        dict set figures $name $values
    }
    return $figures
}

proc judged {figures} {
    return [::classe::optimise::judge $figures $::runs $::bounds $::margins]
}

proc ok {objective} {
    return [dict create status ok feasible 1 objective $objective violation 0.0 missed {}]
}

# ----------------------------------------------------------------------------
# Pattern search
# ----------------------------------------------------------------------------
test optimise-closed-form {the search finds the peak of a smooth function within 1 % of each variable} -body {
    set ::evaluated 0
    set found [::classe::optimise::search {x 1.0 0.3 3.0 y 1.0 0.3 3.0 z 1.0 0.3 3.0} \
        [list closed_form {0.0 - log($x/1.7)**2 - log($y/0.6)**2 - log($z/1.25)**2} 1] \
        -evaluations 300 -step 0.2 -last 0.001]
    set best [dict get $found best]
    list [expr {abs([dict get $best x] / 1.7 - 1) < 0.01}] [expr {abs([dict get $best y] / 0.6 - 1) < 0.01}] \
        [expr {abs([dict get $best z] / 1.25 - 1) < 0.01}]
} -result {1 1 1}

test optimise-closed-form-bound {with the optimum on a constraint, the search ends within 2 % of it} -body {
    set ::evaluated 0
    set found [::classe::optimise::search {x 0.5 0.1 4.0 y 0.5 0.1 4.0} \
        [list closed_form {$x * $y} {$x + $y <= 2.0}] -evaluations 400 -step 0.2 -last 0.0005]
    set best [dict get $found best]
    list [expr {abs([dict get $best x] - 1.0) < 0.02}] [expr {abs([dict get $best y] - 1.0) < 0.02}] \
        [expr {[dict get $best x] + [dict get $best y] <= 2.0}]
} -result {1 1 1}

# The outside level's shape: the objective rises with vcc and peaks in ls
# at 0.7, and the peak vcc * ls^0.35 may not pass 1.2. The optimum is
# ls = 0.3904 and vcc = 1.6678 (d/d ln ls of 1.2 ls^-0.35 - 0.5 ln(ls/0.7)^2
# is zero there).
set ridge_objective {$vcc - 0.5 * log($ls / 0.7)**2}
set ridge_constraint {$vcc * pow($ls, 0.35) <= 1.2}

test optimise-ridge-both {searched over vcc and ls, the ridge optimum is found within 2 %} -body {
    set found [::classe::optimise::search {vcc 1.0 0.5 3.0 ls 1.0 0.2 2.0} \
        [list closed_form $ridge_objective $ridge_constraint] -evaluations 300 -step 0.2 -last 0.0005]
    set best [dict get $found best]
    list [expr {abs([dict get $best ls] / 0.3904 - 1) < 0.02}] [expr {abs([dict get $best vcc] / 1.6678 - 1) < 0.02}]
} -result {1 1}

test optimise-ridge-projected {searched over ls with vcc set by the constraint, the ridge optimum is found within 1 %} -body {
    set evaluate {apply {{points} {
        set list {}
        foreach point $points {
            set ls [dict get $point ls]
            set vcc [expr {1.2 / pow($ls, 0.35)}]
            lappend list [dict create status ok feasible 1 objective [expr {$vcc - 0.5 * log($ls / 0.7)**2}] \
                violation 0.0 missed {}]
        }
        return $list
    }}}
    set found [::classe::optimise::search {ls 1.0 0.2 2.0} $evaluate -evaluations 100 -step 0.2 -last 0.0005]
    expr {abs([dict get $found best ls] / 0.3904 - 1) < 0.01}
} -result 1

test optimise-count-stops {the evaluation count stops the search, the start point included} -body {
    set ::evaluated 0
    set found [::classe::optimise::search {x 1.0 0.3 3.0 y 1.0 0.3 3.0} \
        [list closed_form {0.0 - log($x/1.7)**2 - log($y/0.6)**2} 1] -evaluations 9 -step 0.2 -last 1e-6]
    list $::evaluated [dict get $found evaluations] [llength [dict get $found log]]
} -result {9 9 9}

test optimise-count-one {a count of one judges the start point alone} -body {
    set ::evaluated 0
    set found [::classe::optimise::search {x 1.0 0.3 3.0} [list closed_form {-$x} 1] -evaluations 1]
    list $::evaluated [dict get $found best]
} -result {1 {x 1.0}}

test optimise-first-step {a first step under 10 % is refused} -body {
    refused {::classe::optimise::search {x 1.0 0.3 3.0} [list closed_form {-$x} 1] -step 0.099} {at least 0.1}
} -result {}

test optimise-start-outside {a start outside its bounds is refused} -body {
    refused {::classe::optimise::search {x 4.0 0.3 3.0} [list closed_form {-$x} 1]} {outside}
} -result {}

test optimise-garbled-count {a garbled evaluation count is refused} -body {
    refused {::classe::optimise::search {x 1.0 0.3 3.0} [list closed_form {-$x} 1] -evaluations 4x} {whole number}
} -result {}

test optimise-bounds-held {no point leaves its bounds} -body {
    set found [::classe::optimise::search {x 1.0 0.9 1.1} [list closed_form {$x} 1] -evaluations 20]
    set outside 0
    foreach item [dict get $found log] {
        set x [dict get $item point x]
        if {$x < 0.9 || $x > 1.1} {
            incr outside
        }
    }
    list $outside [dict get $found best x]
} -result {0 1.1}

test optimise-failed-run-kept-out {a point whose run fails is never best, whatever it printed} -body {
    set evaluate {apply {{points} {
        set list {}
        foreach point $points {
            if {[dict get $point x] > 1.0} {
                lappend list [dict create status failed objective 99 feasible 1 violation 0 message "ngspice failed"]
            } else {
                lappend list [dict create status ok feasible 1 objective [dict get $point x] violation 0.0]
            }
        }
        return $list
    }}}
    set found [::classe::optimise::search {x 1.0 0.3 3.0} $evaluate -evaluations 12]
    expr {[dict get $found best x] <= 1.0}
} -result 1

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
test optimise-better-both-orders {of two unequal worst-corner PAEs the higher is kept in both orders} -body {
    list [::classe::optimise::better [ok 30.1] [ok 29.9]] [::classe::optimise::better [ok 29.9] [ok 30.1]]
} -result {1 0}

test optimise-better-tie {a tie keeps the point found first} -body {
    ::classe::optimise::better [ok 30.0] [ok 30.0]
} -result 0

test optimise-better-feasible {a feasible point beats an infeasible one of higher PAE, in both orders} -body {
    set infeasible [dict create status ok feasible 0 objective 40 violation 0.01 missed x]
    list [::classe::optimise::better [ok 20] $infeasible] [::classe::optimise::better $infeasible [ok 20]]
} -result {1 0}

test optimise-better-violation {of two infeasible points the smaller violation wins, in both orders} -body {
    set small [dict create status ok feasible 0 objective 20 violation 0.01 missed x]
    set large [dict create status ok feasible 0 objective 40 violation 0.02 missed x]
    list [::classe::optimise::better $small $large] [::classe::optimise::better $large $small]
} -result {1 0}

test optimise-better-failed {a failed or screened result never wins, in both orders} -body {
    set failed [dict create status failed message x]
    set screened [dict create status screened feasible 1 objective 50 violation 0 missed {}]
    list [::classe::optimise::better $failed [ok 10]] [::classe::optimise::better [ok 10] $failed] \
        [::classe::optimise::better $screened [ok 10]] [::classe::optimise::better [ok 10] $screened]
} -result {0 1 0 1}

# ----------------------------------------------------------------------------
# Judgement of one candidate
# ----------------------------------------------------------------------------
test optimise-runs {a candidate runs five corners at both duties and six inductor ends} -body {
    set ends 0
    foreach run $runs {
        if {[dict exists $run lsh_scale]} {
            incr ends
        }
    }
    list [llength $runs] $ends
} -result {16 6}

test optimise-judge-pass {a candidate that holds every row is feasible, its objective the least PAE} -body {
    set result [judged [passing]]
    list [dict get $result status] [dict get $result feasible] [dict get $result objective]
} -result {ok 1 29}

test optimise-judge-least-pae {the least PAE is taken wherever it stands, in both orders} -body {
    list [dict get [judged [passing {31 28.5 32 29 33}]] objective] \
        [dict get [judged [passing {31 29 32 28.5 33}]] objective]
} -result {28.5 28.5}

test optimise-long-duty-only {a candidate 1 mV over the peak margin at the longest duty only is never best} -body {
    set figures [passing {40 40 40 40 40}]
    dict set figures ff_cold_high_bcs_duty_shift_1 vdrain_peak 3.201
    set result [judged $figures]
    list [dict get $result feasible] [dict get $result missed] \
        [::classe::optimise::better $result [ok 25]]
} -result {0 vdrain_peak_long_duty@ff_cold_high_bcs_duty_shift_1 0}

test optimise-one-end-only {a candidate 1 mV over the peak margin at one inductor end only is never best} -body {
    set figures [passing {40 40 40 40 40}]
    dict set figures ff_cold_high_duty_shift_1_ls_scale_0.95_lsh_scale_1.05 vdrain_peak 3.201
    set result [judged $figures]
    list [dict get $result feasible] [dict get $result missed] [::classe::optimise::better $result [ok 25]]
} -result {0 vdrain_peak_inductor_ends@ff_cold_high_duty_shift_1_ls_scale_0.95_lsh_scale_1.05 0}

test optimise-own-lsh-end {an end with L_SH at the corner's own scale is judged under that corner's row} -body {
    set figures [passing {40 40 40 40 40}]
    dict set figures ff_cold_high_duty_shift_1_ls_scale_0.95_lsh_scale_0.95 vdrain_peak 3.201
    set result [judged $figures]
    list [dict get $result feasible] [dict get $result missed]
} -result {0 vdrain_peak_inductor_ends_ff_cold_high@ff_cold_high_duty_shift_1_ls_scale_0.95_lsh_scale_0.95}

test optimise-runs-distinct {no two runs of a candidate have the same corner, duty and inductor scales} -body {
    set seen {}
    foreach run $runs {
        set corner [dict get $run corner]
        set params [dict get [::classe::switch::corner $limits $corner] params]
        set lsh [expr {[dict exists $run lsh_scale] ? [dict get $run lsh_scale] : [dict get $params lsh_scale]}]
        set ls [expr {[dict exists $run ls_scale] ? [dict get $run ls_scale] : [dict get $params ls_scale]}]
        lappend seen [list $corner [dict get $run duty_shift] [expr {double($lsh)}] [expr {double($ls)}]]
    }
    expr {[llength $seen] - [llength [lsort -unique $seen]]}
} -result 0

test optimise-rows-in-signoff {every row that a candidate is judged on is a row of the sign-off configuration} -body {
    set names [dict keys $bounds]
    set missing {}
    foreach run $runs {
        foreach row [dict get $run rows] {
            if {$row ni $names} {
                lappend missing $row
            }
        }
    }
    lsort -unique $missing
} -result {}

test optimise-peak-inside {a peak 1 mV inside the margin passes} -body {
    set figures [passing]
    dict set figures ff_cold_high_bcs_duty_shift_1 vdrain_peak 3.199
    dict get [judged $figures] feasible
} -result 1

test optimise-efficiency-edge {drain efficiency just past and just inside its margin} -body {
    set low [passing]
    dict set low ss_hot_low_wcs drain_eff_pct 50.499
    set high [passing]
    dict set high ss_hot_low_wcs drain_eff_pct 50.501
    list [dict get [judged $low] missed] [dict get [judged $high] feasible]
} -result {drain_efficiency@ss_hot_low_wcs 1}

test optimise-pout-typical-edge {the typical output power is held at tt only} -body {
    set low [passing]
    dict set low tt pout_dbm 14.199
    set other [passing]
    dict set other ss_hot_low pout_dbm 13.0
    list [dict get [judged $low] missed] [dict get [judged $other] feasible]
} -result {pout_typical@tt 1}

test optimise-drift-edge {drift past its margin in either sense} -body {
    set up [passing]
    dict set up tt_duty_shift_1 pout_drift_db 0.0151
    set down [passing]
    dict set down ss_hot_low pout_drift_db -0.0151
    list [dict get [judged $up] missed] [dict get [judged $down] missed]
} -result {pout_settled_long_duty@tt_duty_shift_1 pout_settled@ss_hot_low}

test optimise-judge-missing-run {a run with no figures makes the candidate failed} -body {
    set figures [passing]
    dict unset figures ff_cold_high_duty_shift_1_ls_scale_1.05_lsh_scale_1.05
    dict get [judged $figures] status
} -result failed

test optimise-judge-failed-run {a run that failed makes the candidate failed} -body {
    set figures [passing]
    dict set figures tt {error "ngspice in tt: Error: no such vector"}
    dict get [judged $figures] status
} -result failed

test optimise-judge-garbled {a garbled figure makes the candidate failed} -body {
    set figures [passing]
    dict set figures tt vdrain_peak 3.1V
    dict get [judged $figures] status
} -result failed

test optimise-bounds-garbled {a limits file with a garbled bound is refused} -setup {
    set folder [::support::scratch]
    set path [file join $folder limits.toml]
    ::support::write_lines $path {{[[spec]]} {name = "pae"} {min = 3x5}}
} -body {
    refused {::classe::optimise::bounds [list $path]} {line 3: cannot read value '3x5'}
} -cleanup {
    ::support::discard $folder
} -result {}

test optimise-bounds-string {a bound given as a string is refused} -setup {
    set folder [::support::scratch]
    set path [file join $folder limits.toml]
    ::support::write_lines $path {{[[spec]]} {name = "pae"} {min = "35"}}
} -body {
    refused {::classe::optimise::bounds [list $path]} {min}
} -cleanup {
    ::support::discard $folder
} -result {}

test optimise-bounds-missing {a missing limits file is refused} -body {
    refused {::classe::optimise::bounds [list /nonexistent/limits.toml]} {cannot read}
} -result {}

# ----------------------------------------------------------------------------
# Netlist digest
# ----------------------------------------------------------------------------
set netlist_a {* extracted
.subckt classe_pa IN DRAIN VSS
X1 DRAIN__label9xt32 IN VSS__label7xt1 VSS sg13_hv_nmos w=10u l=0.45u
Rw1 DRAIN__label9xt32 DRAIN 0.5
Rw2 DRAIN__label9xt5 DRAIN__label9xt32 0.25
Cw0 DRAIN__label9xn61 VSS 2.1e-13
.ends}
set netlist_b {* extracted
.subckt classe_pa IN DRAIN VSS
X1 DRAIN__label9xt7 IN VSS__label7xt1 VSS sg13_hv_nmos w=10u l=0.45u
Rw9 DRAIN__label9xt7 DRAIN__label9xt40 0.25
Rw8 DRAIN__label9xt40 DRAIN 0.5
Cw3 DRAIN__label9xn2 VSS 2.1e-13
.ends}

test optimise-digest-renumbered {the digest ignores Magic's numbering of a net's pieces} -setup {
    set folder [::support::scratch]
    ::classe::spice::save [file join $folder a.spice] $netlist_a
    ::classe::spice::save [file join $folder b.spice] $netlist_b
} -body {
    expr {[::classe::optimise::digest [file join $folder a.spice]] eq [::classe::optimise::digest [file join $folder b.spice]]}
} -cleanup {
    ::support::discard $folder
} -result 1

test optimise-digest-value {the digest sees a changed wire resistance} -setup {
    set folder [::support::scratch]
    ::classe::spice::save [file join $folder a.spice] $netlist_a
    ::classe::spice::save [file join $folder c.spice] [string map {{ 0.25} { 0.26}} $netlist_a]
} -body {
    expr {[::classe::optimise::digest [file join $folder a.spice]] eq [::classe::optimise::digest [file join $folder c.spice]]}
} -cleanup {
    ::support::discard $folder
} -result 0

# The same net's wire split into other pieces and values, as Magic gave
# for the driver nets D0S0 to D1S2 in two extractions of one GDS.
test optimise-digest-split {the digest ignores how a net's wire is split into resistors} -setup {
    set folder [::support::scratch]
    ::classe::spice::save [file join $folder a.spice] $netlist_a
    ::classe::spice::save [file join $folder s.spice] [string map {
        "Rw2 DRAIN__label9xt5 DRAIN__label9xt32 0.25"
        "Rw2 DRAIN__label9xt5 DRAIN__label9xt33 0.11\nRw3 DRAIN__label9xt33 DRAIN__label9xt32 0.19"} $netlist_a]
} -body {
    expr {[::classe::optimise::digest [file join $folder a.spice]] eq [::classe::optimise::digest [file join $folder s.spice]]}
} -cleanup {
    ::support::discard $folder
} -result 1

test optimise-digest-capacitance {the digest sees a changed wire capacitance} -setup {
    set folder [::support::scratch]
    ::classe::spice::save [file join $folder a.spice] $netlist_a
    ::classe::spice::save [file join $folder c.spice] [string map {2.1e-13 2.2e-13} $netlist_a]
} -body {
    expr {[::classe::optimise::digest [file join $folder a.spice]] eq [::classe::optimise::digest [file join $folder c.spice]]}
} -cleanup {
    ::support::discard $folder
} -result 0

test optimise-digest-device {the digest sees a changed device size} -setup {
    set folder [::support::scratch]
    ::classe::spice::save [file join $folder a.spice] $netlist_a
    ::classe::spice::save [file join $folder d.spice] [string map {w=10u w=5u} $netlist_a]
} -body {
    expr {[::classe::optimise::digest [file join $folder a.spice]] eq [::classe::optimise::digest [file join $folder d.spice]]}
} -cleanup {
    ::support::discard $folder
} -result 0

test optimise-digest-empty {an empty netlist has no digest} -setup {
    set folder [::support::scratch]
    ::classe::spice::save [file join $folder e.spice] "* nothing\n"
} -body {
    refused {::classe::optimise::digest [file join $folder e.spice]} {no netlist}
} -cleanup {
    ::support::discard $folder
} -result {}

# ----------------------------------------------------------------------------
# One run as a pool worker
# ----------------------------------------------------------------------------
# The template's deck prints its design value, so the figure shows which
# design values the run took.
proc template {folder {includes 1} {init 1}} {
    set template [file join $folder compose spec power tt]
    file mkdir [file join $template benches] [file join $folder compose spice]
    if {$init} {
        ::classe::spice::save [file join $folder compose spice .spiceinit] "set num_threads=1\n"
    }
    ::classe::spice::save [file join $template benches design.sp] ".param vcc_nom = 9.99\n"
    set lines [list "* template" ".param vdd = 3.3"]
    for {set count 0} {$count < $includes} {incr count} {
        lappend lines ".include \"[file join $template benches design.sp]\""
    }
    lappend lines ".include cells.spice" "Xr 1 0 load" "V1 1 0 {vcc_nom}" ".csparam copy = {vcc_nom}" \
        ".control" "op" {echo "pae_pct = $&copy"} {echo "vdrain_peak = $&copy"} \
        "wrdata power.dat v(1)" ".endc" ".end"
    ::classe::spice::save [file join $template run.sp] [join $lines \n]\n
    ::classe::spice::save [file join $template cells.spice] ".subckt load a b\nR1 a b 1k\n.ends\n"
    ::classe::spice::save [file join $template post.log.cmd] \
        "cd / && bash -e -o pipefail -c 'grep -h \"^\[a-z_\]* = \" \$SIGNOFF_DIR/run.log'"
    return $template
}

test optimise-worker-design {a run takes the candidate's design values in place of the composed ones} -setup {
    set folder [::support::scratch]
    set template [template $folder]
    file mkdir [file join $folder run]
} -body {
    set values [::classe::optimise::run [dict create folder [file join $folder run] template $template \
        design ".param vcc_nom = 1.234\n"]]
    list [dict get $values pae_pct] [dict get $values vdrain_peak] [dict exists $values run_seconds]
} -cleanup {
    ::support::discard $folder
} -result {1.234 1.234 1}

test optimise-worker-include-twice {a deck that includes the design values twice is refused} -setup {
    set folder [::support::scratch]
    set template [template $folder 2]
    file mkdir [file join $folder run]
} -body {
    refused {::classe::optimise::run [dict create folder [file join $folder run] template $template \
        design ".param vcc_nom = 1.234\n"]} {2 lines matching}
} -cleanup {
    ::support::discard $folder
} -result {}

test optimise-worker-no-init {composed runs without signoff's start-up file are refused} -setup {
    set folder [::support::scratch]
    set template [template $folder 1 0]
    file mkdir [file join $folder run]
} -body {
    refused {::classe::optimise::run [dict create folder [file join $folder run] template $template \
        design ".param vcc_nom = 1.234\n"]} {spiceinit}
} -cleanup {
    ::support::discard $folder
} -result {}

test optimise-worker-candidate-netlist {a candidate's own extraction stands in for the composed one} -setup {
    set folder [::support::scratch]
    set template [template $folder]
    file mkdir [file join $folder run] [file join $folder broken]
    ::classe::spice::save [file join $folder own.spice] ".subckt load a b\nR1 a b 2k\n.ends\n"
    ::classe::spice::save [file join $folder bad.spice] ".subckt other a b\nR1 a b 1k\n.ends\n"
} -body {
    ::classe::optimise::run [dict create folder [file join $folder run] template $template \
        design ".param vcc_nom = 1.234\n" netlist [file join $folder own.spice]]
    set linked [file link [file join $folder run cells.spice]]
    set failed [catch {::classe::optimise::run [dict create folder [file join $folder broken] \
        template $template design ".param vcc_nom = 1.234\n" netlist [file join $folder bad.spice]]}]
    list [expr {$linked eq [file join $folder own.spice]}] $failed
} -cleanup {
    ::support::discard $folder
} -result {1 1}

test optimise-worker-error {an ngspice error fails the run} -setup {
    set folder [::support::scratch]
    set template [template $folder]
    file mkdir [file join $folder run]
} -body {
    refused {::classe::optimise::run [dict create folder [file join $folder run] template $template \
        design ".param vcc_other = 1.234\n"]} {ngspice}
} -cleanup {
    ::support::discard $folder
} -result {}

test optimise-against-compose {the start point's runs against signoff's give the largest difference of each figure} -setup {
    set folder [::support::scratch]
    set template [template $folder]
    ::classe::spice::save [file join $template post.log] \
        "pout_dbm = 14.0\ndrain_eff_pct = 60\npae_pct = 30.0\nvdrain_peak = 3.0\npout_drift_db = 0.001\npvcc_mw = 40\npvdd_mw = 30\npin_mw = 1\n"
} -body {
    set ours [dict create pout_dbm 14.01 drain_eff_pct 60 pae_pct 29.95 vdrain_peak 3.002 pout_drift_db 0.001 \
        pvcc_mw 40 pvdd_mw 30 pin_mw 1]
    set same [::classe::optimise::against_compose [dict create tt $template] [dict create runs [dict create tt $ours]] \
        ".param vcc_nom = 9.99\n"]
    set other [::classe::optimise::against_compose [dict create tt $template] [dict create runs [dict create tt $ours]] \
        ".param vcc_nom = 1.0\n"]
    list [dict get $same compared] [format %.3f [dict get $same largest pae_pct]] \
        [format %.3f [dict get $same largest vdrain_peak]] [dict get $other compared]
} -cleanup {
    ::support::discard $folder
} -result {1 0.050 0.002 0}

test optimise-rounder {a point is rounded to the record's four decimals} -body {
    set factor [dict get [::classe::optimise::rounder {vcc_nom 0.8398} {vcc_nom 1.23456789}] vcc_nom]
    format %.10f [expr {$factor * 0.8398}]
} -result 1.0368000000

test optimise-with-values {the record takes the values in its own units and four decimals} -body {
    set record [::classe::optimise::with_values {vcc_nom {0.8398 V} ls {5.5963 nH}} {vcc_nom 1.03859 ls 4.66358}]
    list [dict get $record vcc_nom] [dict get $record ls]
} -result {{1.0386 V} {4.6636 nH}}

# ----------------------------------------------------------------------------
# Search log and the checks of the committed record
# ----------------------------------------------------------------------------
proc entry {index point objective {feasible 1} {digest d1} {stage full}} {
    return [dict create index $index iteration 0 level outside digest $digest point $point status ok \
        stage $stage feasible $feasible objective $objective violation [expr {$feasible ? 0 : 0.1}] \
        missed [expr {$feasible ? {} : {vdrain_peak@ff_cold_high}}] runs {}]
}

proc header {best {digest d1}} {
    return [dict create level outside netlist $digest budget_core_hours 6 run_seconds 100 evaluations 3 \
        start_against_signoff {} margins $::margins start {vcc_nom 0.8398 lsh 2.9453 ls 5.5963} best $best]
}

proc record_of {vcc lsh ls {extra {}}} {
    return [dict merge [dict create design {pa990 -} origin {all -} vcc_nom [list $vcc V] \
        lsh [list $lsh nH] ls [list $ls nH] sw_nf0 {17 fingers}] $extra]
}

set good_log [dict create header [header 1] entries [list \
    [entry 0 {vcc_nom 1.0 lsh 1.0 ls 1.0} 25.0] \
    [entry 1 {vcc_nom 1.2 lsh 1.0 ls 0.8} 30.0] \
    [entry 2 {vcc_nom 1.4 lsh 1.0 ls 0.8} 33.0 0] \
    [entry 3 {vcc_nom 1.3 lsh 1.0 ls 0.8} 34.0 1 d1 screen]]]

test optimise-log-round-trip {a written log reads back as written} -setup {
    set folder [::support::scratch]
} -body {
    set path [file join $folder log.txt]
    ::classe::optimise::write_log $path "test" [dict get $good_log header] [dict get $good_log entries]
    set back [::classe::optimise::read_log $path]
    list [expr {[dict get $back entries] eq [dict get $good_log entries]}] [dict get $back header best]
} -cleanup {
    ::support::discard $folder
} -result {1 1}

test optimise-log-garbled {a garbled log line fails the read} -setup {
    set folder [::support::scratch]
    set path [file join $folder log.txt]
    ::classe::optimise::write_log $path "test" [dict get $good_log header] [dict get $good_log entries]
    set handle [open $path a]
    puts $handle "eval \{index 4 level"
    close $handle
} -body {
    refused {::classe::optimise::read_log $path} {unparsed line}
} -cleanup {
    ::support::discard $folder
} -result {}

test optimise-log-no-header {a log with no netlist line fails the read} -setup {
    set folder [::support::scratch]
    set path [file join $folder log.txt]
    ::classe::optimise::write_log $path "test" [dict get $good_log header] [dict get $good_log entries]
    ::support::write_lines $path [lsearch -all -inline -not [::support::read_lines $path] netlist*]
} -body {
    refused {::classe::optimise::read_log $path} {no netlist line}
} -cleanup {
    ::support::discard $folder
} -result {}

test optimise-log-missing {a missing log fails the read} -body {
    refused {::classe::optimise::read_log /nonexistent/log.txt} {cannot read}
} -result {}

test optimise-best-of {the best is the feasible row judged in full, not the infeasible or screened ones} -body {
    dict get [::classe::optimise::best_of $good_log outside d1] index
} -result 1

test optimise-best-of-stale {rows on another netlist are left out, and none left fails} -body {
    refused {::classe::optimise::best_of $good_log outside d2} {no evaluation judged in full}
} -result {}

test optimise-check-record-pass {the committed record of the best point passes} -body {
    ::classe::optimise::check_record [record_of 0.8398 2.9453 5.5963] [record_of 1.0078 2.9453 4.4770] $good_log
} -result {}

test optimise-check-record-moved {a committed value off the best point fails, above and below} -body {
    list [llength [::classe::optimise::check_record [record_of 0.8398 2.9453 5.5963] \
              [record_of 1.0079 2.9453 4.4770] $good_log]] \
         [llength [::classe::optimise::check_record [record_of 0.8398 2.9453 5.5963] \
              [record_of 1.0077 2.9453 4.4770] $good_log]]
} -result {1 1}

test optimise-check-record-other-key {a key that steps 1 to 3 set otherwise fails} -body {
    ::classe::optimise::check_record [record_of 0.8398 2.9453 5.5963] \
        [record_of 1.0078 2.9453 4.4770 {sw_nf0 {18 fingers}}] $good_log
} -result {{key sw_nf0: steps 1 to 3 give 17, the record holds 18}}

test optimise-check-record-start {a search that started elsewhere than steps 1 to 3 fails} -body {
    ::classe::optimise::check_record [record_of 0.8400 2.9453 5.5963] [record_of 1.0078 2.9453 4.4770] $good_log
} -result {{key vcc_nom: steps 1 to 3 give 0.8400, the search started from 0.8398}}

test optimise-check-record-best-line {a best line that names another row fails} -body {
    set log [dict replace $good_log header [header 0]]
    ::classe::optimise::check_record [record_of 0.8398 2.9453 5.5963] [record_of 1.0078 2.9453 4.4770] $log
} -result {{the log names evaluation 0 as best, its rows give 1}}

# ----------------------------------------------------------------------------
# Check against a sign-off run
# ----------------------------------------------------------------------------
# A sign-off folder with the netlist, report.json and values.csv of the
# candidate given, each figure moved by the given amounts.
proc signoff_folder {folder figures {moves {}}} {
    file mkdir [file join $folder netlists] [file join $folder spec]
    ::classe::spice::save [file join $folder netlists classe_pa.spice] $::netlist_a
    set lines {row,where,value,unit,netlist}
    set worst [dict create]
    foreach run $::runs {
        set values [dict get $figures [dict get $run name]]
        set rows [dict get $run rows]
        if {[dict get $run duty_shift] == 0 && ![dict exists $run lsh_scale]} {
            lappend rows pae
        }
        foreach row $rows {
            set figure [::classe::optimise::figure_of $row]
            set value [dict get $values $figure]
            if {[dict exists $moves $row]} {
                set value [expr {$value + [dict get $moves $row]}]
            }
            set place [::classe::optimise::where $run]
            lappend lines "$row,$place,$value,-,layout"
            dict lappend worst $row $value
        }
    }
    ::classe::spice::save [file join $folder spec values.csv] [join $lines \n]\n
    set json {}
    dict for {row list} $worst {
        set value [expr {[string match vdrain* $row] || [string match pout_settled* $row] ?
            [tcl::mathfunc::max {*}$list] : [tcl::mathfunc::min {*}$list]}]
        lappend json "\"spec.$row\": $value"
    }
    ::classe::spice::save [file join $folder report.json] "{\"figures\": {[join $json {, }]}}"
}

proc signoff_log {figures {digest ""}} {
    if {$digest eq ""} {
        set digest $::digest_a
    }
    set best [entry 0 {vcc_nom 1.0 lsh 1.0 ls 1.0} 29.0 1 $digest]
    dict set best runs $figures
    return [dict create header [header 0 $digest] entries [list $best]]
}

set scratch_a [::support::scratch]
::classe::spice::save [file join $scratch_a a.spice] $netlist_a
set digest_a [::classe::optimise::digest [file join $scratch_a a.spice]]
::support::discard $scratch_a

test optimise-check-signoff-pass {figures equal to sign-off's pass} -setup {
    set folder [::support::scratch]
    signoff_folder $folder [passing]
} -body {
    ::classe::optimise::check_signoff [signoff_log [passing]] $folder $runs
} -cleanup {
    ::support::discard $folder
} -result {}

test optimise-check-signoff-pae {a PAE just past its tolerance fails, above and below} -setup {
    set up [::support::scratch]
    signoff_folder $up [passing] {pae 0.101}
    set down [::support::scratch]
    signoff_folder $down [passing] {pae -0.101}
    set inside [::support::scratch]
    signoff_folder $inside [passing] {pae 0.099}
} -body {
    list [llength [::classe::optimise::check_signoff [signoff_log [passing]] $up $runs]] \
        [llength [::classe::optimise::check_signoff [signoff_log [passing]] $down $runs]] \
        [llength [::classe::optimise::check_signoff [signoff_log [passing]] $inside $runs]]
} -cleanup {
    foreach folder [list $up $down $inside] {
        ::support::discard $folder
    }
} -result {6 6 0}

test optimise-check-signoff-peak {a peak 6 mV off sign-off's fails, in both senses} -setup {
    set up [::support::scratch]
    signoff_folder $up [passing] {vdrain_peak_inductor_ends 0.006}
    set down [::support::scratch]
    signoff_folder $down [passing] {vdrain_peak_inductor_ends -0.006}
} -body {
    list [lindex [::classe::optimise::check_signoff [signoff_log [passing]] $up $runs] end] \
        [lindex [::classe::optimise::check_signoff [signoff_log [passing]] $down $runs] end]
} -cleanup {
    ::support::discard $up
    ::support::discard $down
} -result {{vdrain_peak_inductor_ends: the log's worst is 3.0, report.json gives 3.006 (tolerance 0.005)} {vdrain_peak_inductor_ends: the log's worst is 3.0, report.json gives 2.994 (tolerance 0.005)}}

test optimise-check-signoff-stale {a log judged on another netlist fails} -setup {
    set folder [::support::scratch]
    signoff_folder $folder [passing]
} -body {
    refused {::classe::optimise::check_signoff [signoff_log [passing] stale0digest] $folder $runs} {sign-off extracted}
} -cleanup {
    ::support::discard $folder
} -result {}

test optimise-check-signoff-no-report {a sign-off folder without report.json fails} -setup {
    set folder [::support::scratch]
    signoff_folder $folder [passing]
    file delete [file join $folder report.json]
} -body {
    refused {::classe::optimise::check_signoff [signoff_log [passing]] $folder $runs} {cannot read}
} -cleanup {
    ::support::discard $folder
} -result {}

test optimise-check-signoff-garbled-csv {a garbled values.csv fails} -setup {
    set folder [::support::scratch]
    signoff_folder $folder [passing]
    set handle [open [file join $folder spec values.csv] a]
    puts $handle "pae,tt,3x1,%,layout"
    close $handle
} -body {
    refused {::classe::optimise::check_signoff [signoff_log [passing]] $folder $runs} {unparsed row}
} -cleanup {
    ::support::discard $folder
} -result {}

test optimise-check-signoff-csv-header {a values.csv with another header fails} -setup {
    set folder [::support::scratch]
    signoff_folder $folder [passing]
    set path [file join $folder spec values.csv]
    ::support::write_lines $path [lreplace [::support::read_lines $path] 0 0 row,where,value]
} -body {
    refused {::classe::optimise::check_signoff [signoff_log [passing]] $folder $runs} {unknown header}
} -cleanup {
    ::support::discard $folder
} -result {}

test optimise-check-signoff-run-missing {a best point without one of the runs fails} -setup {
    set folder [::support::scratch]
    signoff_folder $folder [passing]
} -body {
    set figures [passing]
    dict unset figures tt_duty_shift_1
    refused {::classe::optimise::check_signoff [signoff_log $figures] $folder $runs} {has no run tt_duty_shift_1}
} -cleanup {
    ::support::discard $folder
} -result {}

test optimise-check-signoff-missing-value {a row that sign-off did not report fails} -setup {
    set folder [::support::scratch]
    signoff_folder $folder [passing]
    set path [file join $folder spec values.csv]
    ::support::write_lines $path [lsearch -all -inline -not [::support::read_lines $path] {vdrain_peak_inductor_ends*,ff_cold_high_bcs duty_shift=1 ls_scale=1.05*}]
} -body {
    ::classe::optimise::check_signoff [signoff_log [passing]] $folder $runs
} -cleanup {
    ::support::discard $folder
} -result {{sign-off has no value of vdrain_peak_inductor_ends_ff_cold_high_bcs at ff_cold_high_bcs duty_shift=1 ls_scale=1.05 lsh_scale=0.95} {sign-off has no value of vdrain_peak_inductor_ends at ff_cold_high_bcs duty_shift=1 ls_scale=1.05 lsh_scale=1.05}}

# ----------------------------------------------------------------------------
# The outside level on a stand-in of the composed bench
# ----------------------------------------------------------------------------
# tests/cases/optimise/compose.tcl gives every run closed-form figures with
# the peak proportional to VCC, so one search takes seconds.
# The committed record as steps 1 to 3 wrote it, from the search log's start
proc start_record {path} {
    set record [::classe::record::read [file join $::support::root designs pa990.record.tcl]]
    set log [::classe::optimise::read_log [file join $::support::root doc reports pa990_outside.txt]]
    dict for {key value} [dict get $log header start] {
        dict set record $key [list $value [::classe::record::unit $record $key]]
    }
    dict set record origin {all -}
    ::classe::record::write $path $record "steps 1 to 3" "start record"
}

proc outside_run {folder args} {
    set tool [file join $::support::root bin classe-size]
    set compose [file join $::support::cases optimise compose.tcl]
    exec [info nameofexecutable] $compose [file join $folder compose] $::support::root
    start_record [file join $folder start.tcl]
    return [::support::run $folder [list [info nameofexecutable] $tool optimise \
        [file join $::support::root designs pa990.tcl] --level outside --from start.tcl \
        --record out.tcl --log log.txt --compose compose --run run --workers 4 {*}$args]]
}

test optimise-outside-level {the outside level moves VCC, L_SH and L_s only, and its record passes the record check} -setup {
    set folder [::support::scratch]
} -body {
    set run [outside_run $folder --evaluations 12]
    set tool [file join $::support::root bin classe-size]
    set check [::support::run $folder [list [info nameofexecutable] $tool check-record start.tcl out.tcl log.txt]]
    set start [::classe::record::read [file join $folder start.tcl]]
    set out [::classe::record::read [file join $folder out.tcl]]
    set log [::classe::optimise::read_log [file join $folder log.txt]]
    set moved {}
    dict for {key entry} $out {
        if {$entry ne [dict get $start $key]} {
            lappend moved $key
        }
    }
    list [dict get $run status] [lsort $moved] [dict get $check status] [llength [dict get $log entries]] \
        [expr {[::classe::record::value $out vcc_nom] > [::classe::record::value $start vcc_nom]}] \
        [dict get $log header start_against_signoff compared]
} -cleanup {
    ::support::discard $folder
} -result {0 {ls origin vcc_nom} 0 12 1 1}

test optimise-outside-edited {a record edited after the search fails the record check} -setup {
    set folder [::support::scratch]
} -body {
    outside_run $folder --evaluations 6
    set out [::classe::record::read [file join $folder out.tcl]]
    dict set out vcc_nom [list [format %.4f [expr {[::classe::record::value $out vcc_nom] + 0.0001}]] V]
    ::classe::record::write [file join $folder edited.tcl] $out test "edited record"
    set tool [file join $::support::root bin classe-size]
    set check [::support::run $folder [list [info nameofexecutable] $tool check-record start.tcl edited.tcl log.txt]]
    list [dict get $check status] [regexp {the search's best is} [dict get $check stderr]]
} -cleanup {
    ::support::discard $folder
} -result {1 1}

# A record that is the design file or the --from file, a log that is the
# design file, and an empty record path are refused before any run and
# change no file.
foreach {name words pattern} {
    record-is-design {--from from.tcl --record design.tcl --log log.txt}         {key record: design\.tcl is the design file design\.tcl}
    record-by-link   {--from from.tcl --record link.tcl --log log.txt}           {key record: link\.tcl is the design file design\.tcl}
    record-is-from   {--from from.tcl --record ../FOLDER/from.tcl --log log.txt} {key record: \.\./\S+/from\.tcl is the from file from\.tcl}
    log-is-design    {--from from.tcl --record out.tcl --log design.tcl}         {key log: design\.tcl is the design file design\.tcl}
    record-empty     {--from from.tcl --record {} --log log.txt}                 {key record: empty value}
} {
    test optimise-outside-refuses-$name "optimise refuses $name and changes no file" -body {
        set folder [::support::scratch]
        try {
            file copy [file join $::support::root designs pa990.tcl] [file join $folder design.tcl]
            file copy [file join $::support::root designs pa990.record.tcl] [file join $folder from.tcl]
            file link -symbolic [file join $folder link.tcl] design.tcl
            set before [lmap file {design.tcl from.tcl} {::support::slurp [file join $folder $file]}]
            set words [string map [list FOLDER [file tail $folder]] $words]
            set run [::support::run $folder [list [info nameofexecutable] \
                [file join $::support::root bin classe-size] optimise design.tcl --level outside \
                {*}$words --run run --evaluations 2]]
            set after [lmap file {design.tcl from.tcl} {::support::slurp [file join $folder $file]}]
            set left [::support::contents $folder]
        } finally {
            ::support::discard $folder
        }
        list [::support::refusal $run $pattern] [expr {$before eq $after}] $left
    } -result {{} 1 {design.tcl from.tcl link.tcl stderr.txt stdout.txt}}
}

test optimise-outside-start {a start record that steps 1 to 3 did not write is refused} -setup {
    set folder [::support::scratch]
    exec [info nameofexecutable] [file join $::support::cases optimise compose.tcl] [file join $folder compose] $::support::root
    file copy [file join $::support::root designs pa990.record.tcl] [file join $folder start.tcl]
} -body {
    set tool [file join $::support::root bin classe-size]
    set run [::support::run $folder [list [info nameofexecutable] $tool optimise \
        [file join $::support::root designs pa990.tcl] --level outside --from start.tcl \
        --record out.tcl --log log.txt --compose compose --run run --evaluations 2]]
    list [dict get $run status] [regexp {not by steps 1 to 3} [dict get $run stderr]] [file exists [file join $folder out.tcl]]
} -cleanup {
    ::support::discard $folder
} -result {1 1 0}

test optimise-outside-no-compose {a compose folder without a run of the level is refused} -setup {
    set folder [::support::scratch]
    exec [info nameofexecutable] [file join $::support::cases optimise compose.tcl] [file join $folder compose] $::support::root
    file delete -force [file join $folder compose spec power ff_cold_high_bcs_duty_shift_1_ls_scale_1.05_lsh_scale_1.05]
    start_record [file join $folder start.tcl]
} -body {
    set tool [file join $::support::root bin classe-size]
    set run [::support::run $folder [list [info nameofexecutable] $tool optimise \
        [file join $::support::root designs pa990.tcl] --level outside --from start.tcl \
        --record out.tcl --log log.txt --compose compose --run run --evaluations 2]]
    list [dict get $run status] [regexp {has no run.sp} [dict get $run stderr]]
} -cleanup {
    ::support::discard $folder
} -result {1 1}

# ----------------------------------------------------------------------------
# VCC reset
# ----------------------------------------------------------------------------
# Stand-in peak of the macro level's peak cases: 0.2 V plus 2.9 times VCC
proc stand_in_peak {vcc} {
    return [expr {0.2 + 2.9 * $vcc}]
}

test optimise-vcc-reset-secant {two trials on a stand-in of known slope meet the target} -body {
    set trials [list [list 1.0 [stand_in_peak 1.0]] [list 1.1 [stand_in_peak 1.1]]]
    set vcc [::classe::optimise::vcc_reset $trials 3.195]
    list [format %.6f $vcc] [format %.6f [stand_in_peak $vcc]] [format %.6f [expr {(3.195 - 0.2) / 2.9}]]
} -result {1.032759 3.195000 1.032759}

test optimise-vcc-reset-proportional {one trial scales VCC in proportion} -body {
    format %.6f [::classe::optimise::vcc_reset {{1.0 3.1}} 3.195]
} -result [format %.6f [expr {3.195 / 3.1}]]

test optimise-vcc-reset-falling {two trials from above the target come down to it} -body {
    set trials [list [list 1.2 [stand_in_peak 1.2]] [list 1.1 [stand_in_peak 1.1]]]
    format %.6f [stand_in_peak [::classe::optimise::vcc_reset $trials 3.195]]
} -result 3.195000

# The slope must reach a tenth of peak over VCC at the last trial, which
# from 3.0 V at 1.0 V to 1.1 V puts the edge at a second peak of
# 30 / (10 - 1 / 11) = 3.027523 V.
foreach {name second result} {
    flat        3.0      refused
    just-under  3.02752  refused
    just-over   3.02753  accepted
    falling     2.9      refused
} {
    test optimise-vcc-reset-slope-$name "a peak that moves $name with VCC" -body {
        expr {[catch {::classe::optimise::vcc_reset [list {1.0 3.0} [list 1.1 $second]] 3.195}] ? "refused" : "accepted"}
    } -result $result
}

foreach {name trials pattern} {
    none      {}                       {no trial}
    garbled   {{1.0 3.1V}}             {peak 3.1V is not a positive number}
    zero-vcc  {{0 3.1}}                {vcc 0 is not a positive number}
    same-vcc  {{1.0 3.0} {1.0 3.1}}    {share VCC}
} {
    test optimise-vcc-reset-refuses-$name "a VCC reset with $name trials fails" -body {
        refused {::classe::optimise::vcc_reset $trials 3.195} $pattern
    } -result {}
}

# ----------------------------------------------------------------------------
# Best of the macro level
# ----------------------------------------------------------------------------
proc macro_result {pae area {feasible 1} {status ok}} {
    return [dict create status $status feasible $feasible objective $pae violation 0.0         missed {} area_um2 $area]
}

test optimise-pick-pae-both-orders {the higher worst-corner PAE wins in either order} -body {
    set a [macro_result 32.0 30000]
    set b [macro_result 32.5 30000]
    list [dict get [::classe::optimise::pick_best [list $a $b]] objective]         [dict get [::classe::optimise::pick_best [list $b $a]] objective]
} -result {32.5 32.5}

test optimise-pick-area-inside {within 0.1 point the smaller macro wins, in either order} -body {
    set a [macro_result 32.50 35000]
    set b [macro_result 32.41 30000]
    list [dict get [::classe::optimise::pick_best [list $a $b]] area_um2]         [dict get [::classe::optimise::pick_best [list $b $a]] area_um2]
} -result {30000 30000}

test optimise-pick-area-outside {0.11 point below the best a smaller macro does not win} -body {
    set a [macro_result 32.50 35000]
    set b [macro_result 32.39 30000]
    list [dict get [::classe::optimise::pick_best [list $a $b]] area_um2]         [dict get [::classe::optimise::pick_best [list $b $a]] area_um2]
} -result {35000 35000}

test optimise-pick-failed-never {a failed candidate with the highest figure is never best} -body {
    set a [macro_result 40.0 20000 1 failed]
    set b [macro_result 32.0 30000]
    list [dict get [::classe::optimise::pick_best [list $a $b]] objective]         [dict get [::classe::optimise::pick_best [list $b $a]] objective]         [::classe::optimise::pick_best [list $a]]
} -result {32.0 32.0 {}}

test optimise-pick-infeasible {a feasible candidate beats an infeasible one of higher PAE and less area} -body {
    set a [macro_result 36.0 20000 0]
    set b [macro_result 32.0 30000]
    dict get [::classe::optimise::pick_best [list $a $b]] objective
} -result 32.0

test optimise-pick-no-area {a candidate within the spread without an area is refused} -body {
    set a [macro_result 32.5 35000]
    set b [dict remove [macro_result 32.45 30000] area_um2]
    refused {::classe::optimise::pick_best [list $a $b]} {has no area}
} -result {}

cleanupTests
