# ============================================================================
# optimise.tcl : step 4 pattern search and its outside level
# ============================================================================

namespace eval ::classe::optimise {
    variable here [file dirname [file normalize [info script]]]

    # Margins held on the binding rows, in each row's unit. The peak rows
    # keep 0.10 V for the code steps and start-up that the switching row
    # judges on top of the steady state.
    variable margins {
        pout_typical                               0.2
        pout_corners                               0.2
        drain_efficiency                           0.5
        vdrain_peak                                0.10
        vdrain_peak_long_duty                      0.10
        vdrain_peak_inductor_ends                  0.10
        vdrain_peak_inductor_ends_ff_cold_high     0.10
        vdrain_peak_inductor_ends_ff_cold_high_bcs 0.10
        pout_settled                               0.005
        pout_settled_long_duty                     0.005
    }

    # Figures kept in the log for every run
    variable kept {pout_dbm drain_eff_pct pae_pct vdrain_peak pout_drift_db pvcc_mw pvdd_mw pin_mw}

    # The outside level's variables, as factors on the start point, with
    # the bounds of the sizing document (section 5).
    variable outside {
        vcc_nom 1.0 0.9 1.6
        lsh     1.0 0.6 1.6
        ls      1.0 0.5 1.3
    }
    variable polled {lsh ls}

    # Corners and inductor ends of one candidate's runs, and the PAE
    # screen: the two slow corners, lowest in PAE at every point so far.
    variable corners   {tt ss_hot_low ff_cold_high ss_hot_low_wcs ff_cold_high_bcs}
    variable fast      {ff_cold_high ff_cold_high_bcs}
    variable ends      {0.95 1.05}
    variable screen    {ss_hot_low_wcs ss_hot_low}

    # The peak screen is the highest inductor end of each fast corner in
    # the start point's composed runs, and VCC is scaled to put it 5 mV
    # inside the margin of the long-duty peak row.
    variable peak_screen {ff_cold_high_duty_shift_1 ff_cold_high_bcs_duty_shift_1_ls_scale_1.05_lsh_scale_0.95}
    variable guard       0.005
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
# 1 when result A is strictly better than B. A run that failed is never
# better; a feasible point beats an infeasible one; two infeasible points
# compare by violation and two feasible ones by objective. A tie keeps B.
proc ::classe::optimise::better {a b} {
    set a_ok [expr {[dict get $a status] eq "ok"}]
    set b_ok [expr {[dict get $b status] eq "ok"}]
    if {!$a_ok} {
        return 0
    }
    if {!$b_ok} {
        return 1
    }
    set a_feasible [dict get $a feasible]
    set b_feasible [dict get $b feasible]
    if {$a_feasible != $b_feasible} {
        return $a_feasible
    }
    if {!$a_feasible} {
        return [expr {[dict get $a violation] < [dict get $b violation]}]
    }
    return [expr {[dict get $a objective] > [dict get $b objective]}]
}

# The best of a list of results whose area is known: the best worst-corner
# PAE among the feasible ones, then the least area among those within
# SPREAD points of it. Without a feasible result, the best by `better`.
# Returns "" when no result ran.
proc ::classe::optimise::pick_best {results {spread 0.1}} {
    set best ""
    foreach result $results {
        if {$best eq "" || [better $result $best]} {
            set best $result
        }
    }
    if {$best eq "" || [dict get $best status] ne "ok"} {
        return ""
    }
    if {![dict get $best feasible]} {
        return $best
    }
    set floor [expr {[dict get $best objective] - $spread}]
    set least $best
    foreach result [concat [list $best] $results] {
        if {[dict get $result status] ne "ok" || ![dict get $result feasible]
                || [dict get $result objective] < $floor} {
            continue
        }
        if {![dict exists $result area_um2] || ![::classe::record::finite [dict get $result area_um2]]} {
            error "optimise: a result within $spread points of the best PAE has no area"
        }
        if {[dict get $result area_um2] < [dict get $least area_um2]} {
            set least $result
        }
    }
    return $least
}

# ----------------------------------------------------------------------------
# VCC reset
# ----------------------------------------------------------------------------
# The VCC at which the worst peak meets TARGET, from TRIALS, a list of
# {vcc peak} runs of the peak cases, latest last. One trial scales VCC in
# proportion, as the peak nearly is; two or more take the secant of the
# last two. A peak that does not rise with VCC gives no reset.
proc ::classe::optimise::vcc_reset {trials target} {
    foreach trial $trials {
        lassign $trial vcc peak
        foreach {name value} [list vcc $vcc peak $peak] {
            if {![::classe::record::finite $value] || $value <= 0} {
                error "optimise: VCC reset: $name $value is not a positive number"
            }
        }
    }
    if {![llength $trials]} {
        error "optimise: VCC reset: no trial"
    }
    if {[llength $trials] == 1} {
        lassign [lindex $trials 0] vcc peak
        return [expr {$vcc * $target / $peak}]
    }
    lassign [lindex $trials end-1] first_vcc first_peak
    lassign [lindex $trials end] last_vcc last_peak
    if {$last_vcc == $first_vcc} {
        error "optimise: VCC reset: the last two trials share VCC $last_vcc"
    }
    set slope [expr {($last_peak - $first_peak) / ($last_vcc - $first_vcc)}]

    # the peak must rise at least a tenth as fast as in proportion
    if {$slope < 0.1 * $last_peak / $last_vcc} {
        error [format "optimise: VCC reset: the peak moves %.3g V per V of VCC, so VCC does not set it" $slope]
    }
    return [expr {$last_vcc + ($target - $last_peak) / $slope}]
}

# ----------------------------------------------------------------------------
# Pattern search
# ----------------------------------------------------------------------------
# VARIABLES is a list of name start low high, all positive. A poll moves
# each variable in turn by the factor (1 + step) up and down, and after a
# successful poll the move is repeated once more (the pattern point) in
# place of the polls that would undo it. EVALUATE is called with a
# list of points (dicts of name and value) and returns one result a point.
# The search stops after EVALUATIONS points or below the last step.
proc ::classe::optimise::search {variables evaluate args} {
    set options [dict merge {-evaluations 40 -step 0.2 -last 0.01 -round {} -progress {}} $args]
    dict with options {}
    if {![::classe::record::whole ${-evaluations}] || ${-evaluations} < 1} {
        error "optimise: the evaluation count must be a whole number above 0, not ${-evaluations}"
    }
    if {![::classe::record::finite ${-step}] || ${-step} < 0.1} {
        error "optimise: the first step must be at least 0.1, not ${-step}"
    }
    set names {}
    set bounds [dict create]
    set point [dict create]
    foreach {name start low high} $variables {
        foreach value [list $start $low $high] {
            if {![::classe::record::finite $value] || $value <= 0} {
                error "optimise: variable $name: bounds and start must be positive numbers"
            }
        }
        if {$low > $start || $start > $high} {
            error "optimise: variable $name: start $start is outside $low to $high"
        }
        lappend names $name
        dict set bounds $name [list $low $high]
        dict set point $name $start
    }
    if {![llength $names]} {
        error "optimise: no variables"
    }

    set log {}
    set seen [dict create]
    set used 0
    set step ${-step}
    set iteration 0
    set phase axes

    # start point
    set point [snap $point ${-round}]
    set result [lindex [{*}$evaluate [list $point]] 0]
    lappend log [dict create index 0 iteration 0 point $point result $result]
    dict set seen [key $point] 1
    incr used
    set best $point
    set best_result $result
    set pattern {}

    while {$used < ${-evaluations} && $step >= ${-last}} {
        incr iteration
        set poll {}
        if {[llength $pattern]} {
            lappend poll $pattern
        }
        if {$phase eq "axes"} {
            foreach name $names {
                foreach direction {1 -1} {
                    if {[llength $pattern] && $direction == -[dict get $sense $name]} {
                        continue
                    }
                    lappend poll [moved $best $bounds [list $name $direction] $step]
                }
            }
        } else {
            foreach first $names {
                foreach second [lrange $names [expr {[lsearch -exact $names $first] + 1}] end] {
                    foreach {one two} {1 1 1 -1 -1 1 -1 -1} {
                        lappend poll [moved $best $bounds [list $first $one $second $two] $step]
                    }
                }
            }
        }
        set fresh {}
        foreach candidate $poll {
            set candidate [snap $candidate ${-round}]
            set key [key $candidate]
            if {![dict exists $seen $key] && [llength $fresh] < ${-evaluations} - $used} {
                dict set seen $key 1
                lappend fresh $candidate
            }
        }
        if {![llength $fresh]} {
            lassign [shrink $phase $step [llength $names]] phase step
            set pattern {}
            continue
        }
        set results [{*}$evaluate $fresh]
        set found 0
        set from $best
        foreach candidate $fresh result $results {
            incr used
            lappend log [dict create index [expr {$used - 1}] iteration $iteration point $candidate result $result]
            if {[better $result $best_result]} {
                set best $candidate
                set best_result $result
                set found 1
            }
        }
        set pattern {}
        if {$found} {
            set pattern [dict create]
            set sense [dict create]
            foreach name $names {
                set ratio [expr {[dict get $best $name] / [dict get $from $name]}]
                dict set sense $name [expr {$ratio > 1.0 ? 1 : ($ratio < 1.0 ? -1 : 0)}]
                lassign [dict get $bounds $name] low high
                set value [expr {[dict get $best $name] * [dict get $best $name] / [dict get $from $name]}]
                dict set pattern $name [expr {min($high, max($low, $value))}]
            }
            set phase axes
        } else {
            lassign [shrink $phase $step [llength $names]] phase step
        }
        if {${-progress} ne ""} {
            {*}${-progress} $iteration $used $step $best $best_result
        }
    }
    return [dict create best $best result $best_result log $log evaluations $used iterations $iteration]
}

# BEST with each named variable moved by (1 + step) to the given power,
# held to its bounds
proc ::classe::optimise::moved {best bounds moves step} {
    set point $best
    foreach {name direction} $moves {
        lassign [dict get $bounds $name] low high
        set value [expr {[dict get $best $name] * pow(1.0 + $step, $direction)}]
        dict set point $name [expr {min($high, max($low, $value))}]
    }
    return $point
}

# A failed poll of the axes is followed by one of the pairs at the same
# step, because a binding row that couples two variables (VCC up with
# L_s down) leaves no better point along any one axis. A failed poll of
# the pairs halves the step.
proc ::classe::optimise::shrink {phase step count} {
    if {$phase eq "axes" && $count > 1} {
        return [list pairs $step]
    }
    return [list axes [expr {$step / 2.0}]]
}

# A point rounded by the given command, so that equal records give equal
# points and the log holds the values the record will.
proc ::classe::optimise::snap {point round} {
    if {$round eq ""} {
        return $point
    }
    return [{*}$round $point]
}

proc ::classe::optimise::key {point} {
    set parts {}
    foreach name [lsort [dict keys $point]] {
        lappend parts $name [format %.9g [dict get $point $name]]
    }
    return $parts
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# min and max of every [[spec]] row in the TOML files given.
proc ::classe::optimise::bounds {paths} {
    set rows [dict create]
    foreach path $paths {
        foreach spec [::classe::toml::tables [::classe::toml::read $path] spec] {
            if {![dict exists $spec name] || ![regexp {^\w+$} [dict get $spec name]]} {
                error "optimise: $path: a spec row has no name"
            }
            set name [dict get $spec name]
            dict set rows $name {}
            foreach key {min max} {
                if {[dict exists $spec $key]} {
                    dict set rows $name $key [::classe::record::number "$key of row $name" [dict get $spec $key]]
                }
            }
        }
    }
    return $rows
}

# The runs of one candidate: name, corner, duty_shift, lsh_scale, ls_scale
# and the rows judged there. The inductor ends with the corner's own
# scales are its long-duty run and are not repeated. The ends with L_SH at
# the corner's own scale stand in a row of that corner, as in the
# sign-off configuration.
proc ::classe::optimise::runs {limits} {
    variable corners
    variable fast
    variable ends
    set list {}
    foreach corner $corners {
        set rows {pout_corners drain_efficiency vdrain_peak pout_settled}
        if {$corner eq "tt"} {
            lappend rows pout_typical
        }
        lappend list [dict create name $corner corner $corner duty_shift 0 rows $rows]
    }
    foreach corner $corners {
        lappend list [dict create name ${corner}_duty_shift_1 corner $corner duty_shift 1 \
            rows {vdrain_peak_long_duty pout_settled_long_duty}]
    }
    foreach corner $fast {
        set params [dict get [::classe::switch::corner $limits $corner] params]
        foreach ls $ends {
            foreach lsh $ends {
                set own_lsh [expr {$lsh == [dict get $params lsh_scale]}]
                if {$own_lsh && $ls == [dict get $params ls_scale]} {
                    continue
                }
                set row [expr {$own_lsh ? "vdrain_peak_inductor_ends_$corner" : "vdrain_peak_inductor_ends"}]
                lappend list [dict create name ${corner}_duty_shift_1_ls_scale_${ls}_lsh_scale_${lsh} \
                    corner $corner duty_shift 1 lsh_scale $lsh ls_scale $ls rows [list $row]]
            }
        }
    }
    return $list
}

# The figure each row reads
proc ::classe::optimise::figure_of {row} {
    switch -glob -- $row {
        pout_*ed* { return pout_drift_db }
        pout_*    { return pout_dbm }
        drain_efficiency { return drain_eff_pct }
        vdrain_peak* { return vdrain_peak }
        pae { return pae_pct }
    }
    error "optimise: no figure for row $row"
}

# Judges one candidate from the figures of its runs (run name -> figures,
# or a dict with error). Every row of RUNS must have its figure, so a run
# that is missing or failed makes the candidate failed. Returns status,
# feasible, objective (the least PAE over the nominal-duty runs),
# violation (the sum of each row's miss over its bound, as a fraction of
# the bound) and the rows missed.
proc ::classe::optimise::judge {figures runs bounds margins} {
    set objective ""
    set violation 0.0
    set missed {}
    foreach run $runs {
        set name [dict get $run name]
        if {![dict exists $figures $name]} {
            return [dict create status failed message "no figures of run $name"]
        }
        set values [dict get $figures $name]
        if {[dict exists $values error]} {
            return [dict create status failed message "run $name: [dict get $values error]"]
        }
        set rows [dict get $run rows]
        if {[dict get $run duty_shift] == 0 && ![dict exists $run lsh_scale]} {
            lappend rows pae
        }
        foreach row $rows {
            set figure [figure_of $row]
            if {![dict exists $values $figure] || ![::classe::record::finite [dict get $values $figure]]} {
                return [dict create status failed message "run $name has no $figure"]
            }
            set value [dict get $values $figure]
            if {$row eq "pae"} {
                if {$objective eq "" || $value < $objective} {
                    set objective $value
                }
                continue
            }
            if {![dict exists $bounds $row]} {
                error "optimise: no limit for row $row"
            }
            set margin [dict get $margins $row]
            set limit [dict get $bounds $row]
            if {[dict exists $limit min]} {
                set edge [expr {[dict get $limit min] + $margin}]
                if {$value < $edge} {
                    set violation [expr {$violation + ($edge - $value) / max(abs([dict get $limit min]), 1e-3)}]
                    lappend missed $row@$name
                }
            }
            if {[dict exists $limit max]} {
                set edge [expr {[dict get $limit max] - $margin}]
                if {$value > $edge} {
                    set violation [expr {$violation + ($value - $edge) / max(abs([dict get $limit max]), 1e-3)}]
                    lappend missed $row@$name
                }
            }
        }
    }
    if {$objective eq ""} {
        return [dict create status failed message "no nominal-duty run gave a PAE"]
    }
    return [dict create status ok feasible [expr {![llength $missed]}] objective $objective \
        violation $violation missed $missed]
}

# ----------------------------------------------------------------------------
# Netlist digest
# ----------------------------------------------------------------------------
# SHA-256 of the extracted netlist with element names cut to their letter
# and nodes cut to their net, lines sorted. Magic numbers the pieces of a
# net differently from one extraction of the same GDS to the next, and it
# splits the wire of a driver net into different resistors too (design
# review T24), so a resistor between two pieces of one net counts only by
# its net. Every device and capacitor counts with its values, which a
# change of the layout moves.
proc ::classe::optimise::digest {path} {
    package require sha256
    set text [::classe::spice::slurp $path]
    set lines {}
    set wires [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub -all {__[A-Za-z0-9_]+} $line {} line
        regsub {^([A-Za-z])[A-Za-z]*[0-9]+ } $line {\1 } line
        if {[regexp {^R (\S+) (\S+) \S+$} $line -> first second] && $first eq $second} {
            dict set wires "R $first $first" 1
            continue
        }
        lappend lines $line
    }
    if {[llength $lines] + [dict size $wires] < 3} {
        error "optimise: $path holds no netlist"
    }
    return [::sha2::sha256 -hex [join [lsort [concat $lines [dict keys $wires]]] \n]]
}

# ----------------------------------------------------------------------------
# Outside level
# ----------------------------------------------------------------------------
# The composed decks of the start point, from `signoff sim` of the power
# bench in FOLDER. Returns run name -> run folder, and the netlist digest,
# which every run's cells.spice must share.
proc ::classe::optimise::templates {folder runs} {
    set found [dict create]
    set digest ""
    foreach run $runs {
        set name [dict get $run name]
        set path [file join $folder spec power $name]
        foreach file {run.sp cells.spice post.log.cmd post.log} {
            if {![file isfile [file join $path $file]]} {
                error "optimise: the composed run $name in $folder has no $file"
            }
        }
        set own [digest [file join $path cells.spice]]
        if {$digest eq ""} {
            set digest $own
        } elseif {$own ne $digest} {
            error "optimise: the composed runs in $folder were judged on different netlists"
        }
        dict set found $name $path
    }
    return [list $found $digest]
}

# The start point's own runs against the runs signoff composed, where
# those had the same design values: the largest difference of each
# figure kept, or why none was compared.
proc ::classe::optimise::against_compose {templates result design} {
    variable kept
    set largest [dict create]
    dict for {name path} $templates {
        set deck [::classe::spice::slurp [file join $path run.sp]]
        if {![regexp -line {^\.include\s+"?(\S*benches/design\.sp)"?\s*$} $deck -> included]
                || [regexp -all -inline -line {^\.param.*$} [::classe::spice::slurp $included]] ne
                   [regexp -all -inline -line {^\.param.*$} $design]} {
            return [dict create compared 0 reason "the composed runs had other design values"]
        }
        set theirs [::classe::spice::values [::classe::spice::slurp [file join $path post.log]] {} \
            [file join $path post.log] 1]
        set ours [dict get $result runs $name]
        foreach figure $kept {
            if {![dict exists $theirs $figure] || ![dict exists $ours $figure]} {
                error "optimise: run $name: $figure is missing from one of the two runs"
            }
            set difference [expr {abs([dict get $ours $figure] - [dict get $theirs $figure])}]
            if {![dict exists $largest $figure] || $difference > [dict get $largest $figure]} {
                dict set largest $figure $difference
            }
        }
    }
    return [dict create compared 1 largest $largest]
}

# One run, as a worker: the composed deck with the candidate's design
# values, ngspice with one thread, then the bench's post script from the
# project's root. Returns the figures.
proc ::classe::optimise::run {task} {
    dict with task {}
    set deck [::classe::spice::rewrite [::classe::spice::slurp [file join $template run.sp]] \
        {{{^\.include\s+"?\S*benches/design\.sp"?\s*$} 1 {{.include "design.sp"}}}}]

    # signoff's own start-up file loads the kit's OSDI models
    set init [file join [file dirname [file dirname [file dirname $template]]] spice .spiceinit]
    if {![file isfile $init]} {
        error "optimise: the composed runs have no $init"
    }
    set lines [::classe::spice::init_lines $init]

    # a candidate of the macro level brings its own extraction
    set cells [file join $template cells.spice]
    if {[info exists netlist] && $netlist ne ""} {
        set cells $netlist
    }

    set began [clock milliseconds]
    if {[catch {::classe::spice::run $folder $deck {} -init $lines -files [list design.sp $design] \
            -links [list cells.spice $cells]} message]} {
        error "optimise: ngspice in $folder: $message"
    }
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    if {![file isfile [file join $folder power.dat]]} {
        error "optimise: ngspice in $folder wrote no power.dat"
    }

    # post script as signoff ran it, here on this folder
    set command [::classe::spice::slurp [file join $template post.log.cmd]]
    if {![regexp {'([^']*)'\s*$} [string trim $command] -> post]} {
        error "optimise: cannot read the post command in $template/post.log.cmd"
    }
    set text [exec env SIGNOFF_DIR=[file normalize $folder] bash -e -o pipefail -c $post 2>@1]
    ::classe::spice::save [file join $folder post.log] $text
    set values [::classe::spice::values $text {} "the post script in $folder" 1]
    if {![dict size $values]} {
        error "optimise: the post script printed no figures in $folder"
    }
    dict set values run_seconds $seconds
    return $values
}

# The record with the candidate's values in its own units and precision
proc ::classe::optimise::with_values {record point} {
    dict for {key value} $point {
        dict set record $key [list [format %.4f $value] [::classe::record::unit $record $key]]
    }
    return $record
}

# Rounds a point of factors to values that the record can hold
proc ::classe::optimise::rounder {start point} {
    set rounded [dict create]
    dict for {key factor} $point {
        set value [format %.4f [expr {$factor * [dict get $start $key]}]]
        dict set rounded $key [expr {$value / [dict get $start $key]}]
    }
    return $rounded
}

# Evaluates a batch of network points (factors of lsh and ls on START)
# through the worker pool. VCC is not polled with them, because PAE rises
# with VCC on a fixed network and the peak rows couple it to L_s, which
# leaves a poll along single axes stuck on the peak's edge. Each point is
# first run at the best point's VCC at the peak screen, and VCC is then
# scaled by the target over the worst peak, since the peak is close to
# proportional to VCC. At that VCC the PAE screen runs, and the promising
# points are judged in full, best first, until one is better than the best
# so far. A full judgement whose only misses are peak rows scales VCC once
# more and is judged again. Returns one result a point.
proc ::classe::optimise::batch {context points} {
    variable peak_screen
    variable screen
    variable guard
    dict with context {}
    set target [expr {[dict get $bounds vdrain_peak_long_duty max]
        - [dict get $margins vdrain_peak_long_duty] - $guard}]
    upvar #0 ::classe::optimise::state state
    set parent [dict get $state best point vcc_nom]

    # peak screen at the best point's VCC
    set entries [dict create]
    set wanted {}
    foreach point $points {
        set index [dict get $state count]
        dict incr state count
        set point [dict merge [dict create vcc_nom $parent] $point]
        dict set entries $index point $point
        lappend wanted $index
        evaluate_runs $context $index $point $peak_screen peak
    }
    wait_for $context
    dict for {index entry} $entries {
        set figures [collect $context $index]
        set peak [worst_peak $figures $peak_screen]
        dict set entries $index trial [dict create vcc_nom $parent peak $peak]
        if {$peak eq ""} {
            dict set entries $index result [dict create status failed stage peak \
                message "a peak screen run failed" runs [keep_all $figures]]
            continue
        }
        set point [scaled [dict get $entry point] [expr {$target / $peak}] $context]
        dict set entries $index point $point
        evaluate_runs $context $index $point $screen screen
    }

    # PAE screen at the scaled VCC
    wait_for $context
    set order {}
    dict for {index entry} $entries {
        if {[dict exists $entry result]} {
            continue
        }
        set figures [collect $context $index]
        dict set entries $index figures $figures
        set result [dict merge [judge $figures [pick $all $screen] $bounds $margins] {stage screen}]
        dict set entries $index result $result
        if {[better $result [dict get $state best]]} {
            lappend order [list $index [dict get $result objective]]
        }
    }

    # full judgement, best first
    set rest {}
    foreach run $all {
        if {[dict get $run name] ni $screen} {
            lappend rest [dict get $run name]
        }
    }
    foreach item [lsort -real -decreasing -index 1 $order] {
        set index [lindex $item 0]
        set point [dict get $entries $index point]
        evaluate_runs $context $index $point $rest full
        wait_for $context
        set figures [dict merge [dict get $entries $index figures] [collect $context $index]]
        set result [dict merge [judge $figures $all $bounds $margins] {stage full}]
        if {[dict get $result status] eq "ok" && ![dict get $result feasible]
                && [only_peaks [dict get $result missed]]} {
            set peak [worst_peak $figures [lmap run $all {dict get $run name}]]
            set point [scaled $point [expr {$target / $peak}] $context]
            dict set entries $index point $point
            evaluate_runs $context $index $point [lmap run $all {dict get $run name}] refit
            wait_for $context
            set figures [collect $context $index]
            set result [dict merge [judge $figures $all $bounds $margins] {stage full refit 1}]
        }
        dict set entries $index figures $figures
        dict set entries $index result $result
        if {[better $result [dict get $state best]]} {
            dict set result point $point
            dict set state best $result
            dict set entries $index result $result
            break
        }
    }

    # A point left at its screen is never best, whatever its screen gave.
    set list {}
    foreach index $wanted {
        set entry [dict get $entries $index]
        set result [dict get $entry result]
        if {[dict get $result stage] eq "screen" && [dict get $result status] eq "ok"} {
            dict set result status screened
        }
        if {[dict exists $entry figures]} {
            dict set result runs [keep_all [dict get $entry figures]]
        }
        dict set result index $index
        dict set result point [dict get $entry point]
        dict set result trial [dict get $entry trial]
        lappend list $result
    }
    return $list
}

# The highest drain peak over the named runs, or "" when one failed
proc ::classe::optimise::worst_peak {figures names} {
    set worst ""
    foreach name $names {
        if {![dict exists $figures $name vdrain_peak]
                || ![::classe::record::finite [dict get $figures $name vdrain_peak]]} {
            return ""
        }
        set peak [dict get $figures $name vdrain_peak]
        if {$worst eq "" || $peak > $worst} {
            set worst $peak
        }
    }
    return $worst
}

# The point with VCC times RATIO, held to its bounds and rounded
proc ::classe::optimise::scaled {point ratio context} {
    dict with context {}
    lassign [dict get $limits_of vcc_nom] low high
    set factor [expr {min($high, max($low, [dict get $point vcc_nom] * $ratio))}]
    return [rounder $start [dict replace $point vcc_nom $factor]]
}

proc ::classe::optimise::only_peaks {missed} {
    foreach miss $missed {
        if {![string match vdrain_peak* $miss]} {
            return 0
        }
    }
    return [expr {[llength $missed] > 0}]
}

proc ::classe::optimise::keep_all {figures} {
    set kept_figures [dict create]
    dict for {name values} $figures {
        dict set kept_figures $name [keep $values]
    }
    return $kept_figures
}

# Full judgement of one candidate with no screen (the start point)
proc ::classe::optimise::whole {context points} {
    dict with context {}
    upvar #0 ::classe::optimise::state state
    set list {}
    foreach point $points {
        set index [dict get $state count]
        dict incr state count
        set names {}
        foreach run $all {
            lappend names [dict get $run name]
        }
        evaluate_runs $context $index $point $names full
        wait_for $context
        set figures [collect $context $index]
        set result [dict merge [judge $figures $all $bounds $margins] {stage full}]
        set kept_figures [dict create]
        dict for {name values} $figures {
            dict set kept_figures $name [keep $values]
        }
        dict set result runs $kept_figures
        dict set result index $index
        dict set result point $point
        dict set state best $result
        lappend list $result
    }
    return $list
}

proc ::classe::optimise::keep {values} {
    variable kept
    if {[dict exists $values error]} {
        return [dict create error [dict get $values error]]
    }
    set list [dict create]
    foreach name $kept {
        if {[dict exists $values $name]} {
            dict set list $name [dict get $values $name]
        }
    }
    return $list
}

proc ::classe::optimise::pick {runs names} {
    set list {}
    foreach run $runs {
        if {[dict get $run name] in $names} {
            lappend list $run
        }
    }
    return $list
}

# Queues the runs NAMES of candidate INDEX; wait_for runs the queue
# through the pool and collect hands back each candidate's figures.
proc ::classe::optimise::evaluate_runs {context index point names stage} {
    upvar #0 ::classe::optimise::state state
    dict with context {}
    set values [dict create]
    dict for {key factor} $point {
        dict set values $key [expr {$factor * [dict get $start $key]}]
    }
    set design [::classe::netlist::params [with_values $record $values]]
    set netlist [expr {[dict exists $state netlists $index] ? [dict get $state netlists $index] : ""}]
    foreach name $names {
        set folder [file join $run_folder [format e%03d $index] $stage $name]
        dict lappend state queue [dict create folder $folder template [dict get $templates $name] \
            design $design candidate $index run $name netlist $netlist]
    }
}

proc ::classe::optimise::wait_for {context} {
    variable here
    upvar #0 ::classe::optimise::state state
    dict with context {}
    set tasks [dict get $state queue]
    dict set state queue {}
    if {![llength $tasks]} {
        return
    }

    # With resume, a run whose folder already holds its finished figures
    # for the same design values is taken as it stands.
    set pending {}
    foreach task $tasks {
        set found [expr {$resume ? [finished $task] : ""}]
        if {$found eq ""} {
            if {$resume} {
                file delete -force [dict get $task folder]
            }
            lappend pending $task
        } else {
            record_run $task $found
        }
    }
    if {![llength $pending]} {
        return
    }
    set command [list [info nameofexecutable] [file join $here optimise.tcl] run]
    foreach task $pending result [::classe::workers::run $pending $workers $command] {
        record_run $task $result
    }
}

proc ::classe::optimise::record_run {task result} {
    upvar #0 ::classe::optimise::state state
    dict set state done [dict get $task candidate] [dict get $task run] $result
    dict incr state runs
    if {[dict exists $result run_seconds]} {
        dict lappend state seconds [dict get $result run_seconds]
    }
}

# The figures of a finished run in the task's folder, with its seconds
# from the deck's and the waveform file's times, or "" when the folder
# holds no finished run of the same design values.
proc ::classe::optimise::finished {task} {
    set folder [dict get $task folder]
    foreach file {design.sp run.sp power.dat post.log} {
        if {![file isfile [file join $folder $file]]} {
            return ""
        }
    }
    if {[::classe::spice::slurp [file join $folder design.sp]] ne [dict get $task design]} {
        return ""
    }
    if {[catch {::classe::spice::values [::classe::spice::slurp [file join $folder post.log]] {} \
            post.log 1} values] || ![dict size $values]} {
        return ""
    }
    dict set values run_seconds [expr {[file mtime [file join $folder power.dat]]
        - [file mtime [file join $folder run.sp]]}]
    return $values
}

proc ::classe::optimise::collect {context index} {
    upvar #0 ::classe::optimise::state state
    if {![dict exists $state done $index]} {
        return {}
    }
    set figures [dict get $state done $index]
    dict unset state done $index
    return $figures
}

# ----------------------------------------------------------------------------
# Macro level
# ----------------------------------------------------------------------------
# A macro candidate is judged at tt, at both slow corners and at the peak
# cases (both fast corners at the longest duty, with their inductor ends).
# The fast corners at the record's duty bind no row at any point judged so
# far, so they wait for the sign-off.
variable ::classe::optimise::macro_corners {tt ss_hot_low ss_hot_low_wcs}

proc ::classe::optimise::macro_runs {runs} {
    variable macro_corners
    variable fast
    set list {}
    foreach run $runs {
        set corner [dict get $run corner]
        if {$corner in $macro_corners || ($corner in $fast && [dict get $run duty_shift] == 1)} {
            lappend list $run
        }
    }
    return $list
}

# Evaluates a batch of macro points (factors of the macro variables)
# through the pool: each candidate record is drawn and extracted in a
# folder of its own, VCC is reset twice on the peak screen so that the
# worst peak case meets its bound with the margin, and the candidate is
# judged on its own extraction at that VCC. A candidate whose record,
# drawing, extraction or any run fails is failed, and never best. Returns
# one result a point, with its area, digest, VCC and trials.
proc ::classe::optimise::macro_batch {context points} {
    variable peak_screen
    variable guard
    dict with context {}
    upvar #0 ::classe::optimise::state state
    set target [expr {[dict get $bounds vdrain_peak_long_duty max]
        - [dict get $margins vdrain_peak_long_duty] - $guard}]
    set vcc [dict get $start vcc_nom]

    # candidate records and their drawings
    set entries [dict create]
    set tasks {}
    set drawn {}
    foreach point $points {
        set index [dict get $state count]
        dict incr state count
        dict set entries $index point $point
        set folder [file join $run_folder [format e%03d $index] draw]
        if {[catch {{*}$candidate $record $point} made]} {
            dict set entries $index result [dict create status failed stage candidate message $made]
            continue
        }
        lappend tasks [dict create folder $folder record $made]
        lappend drawn $index
    }
    if {[llength $tasks]} {
        foreach index $drawn result [::classe::workers::run $tasks $workers $draw] {
            if {[dict exists $result error]} {
                dict set entries $index result [dict create status failed stage draw \
                    message [dict get $result error]]
                continue
            }
            if {[catch {digest [dict get $result netlist]} digest]} {
                dict set entries $index result [dict create status failed stage draw message $digest]
                continue
            }
            dict set state netlists $index [dict get $result netlist]
            dict set entries $index drawing [dict merge $result [dict create digest $digest]]
        }
    }

    # VCC from two rounds of the peak screen
    dict for {index entry} $entries {
        dict set entries $index trials {}
    }
    foreach round {1 2} {
        set live {}
        dict for {index entry} $entries {
            if {[dict exists $entry result]} {
                continue
            }
            set trials [dict get $entry trials]
            if {[llength $trials]} {
                if {[catch {vcc_reset $trials $target} next]} {
                    dict set entries $index result [dict create status failed stage vcc message $next]
                    continue
                }
            } else {
                set next $vcc
            }
            dict set entries $index next $next
            evaluate_runs $context $index [dict create vcc_nom [expr {$next / $vcc}]] $peak_screen peak$round
            lappend live $index
        }
        wait_for $context
        foreach index $live {
            set figures [collect $context $index]
            set peak [worst_peak $figures $peak_screen]
            if {$peak eq ""} {
                dict set entries $index result [dict create status failed stage peak$round \
                    message "a peak screen run failed" runs [keep_all $figures]]
                continue
            }
            set trials [dict get $entries $index trials]
            lappend trials [list [dict get $entries $index next] $peak]
            dict set entries $index trials $trials
        }
    }

    # judgement at the reset VCC
    set judged {}
    set names [lmap run $runs {dict get $run name}]
    dict for {index entry} $entries {
        if {[dict exists $entry result]} {
            continue
        }
        if {[catch {vcc_reset [dict get $entry trials] $target} next]} {
            dict set entries $index result [dict create status failed stage vcc message $next]
            continue
        }
        dict set entries $index vcc_nom $next
        evaluate_runs $context $index [dict create vcc_nom [expr {$next / $vcc}]] $names full
        lappend judged $index
    }
    wait_for $context
    foreach index $judged {
        set figures [collect $context $index]
        set result [dict merge [judge $figures $runs $bounds $margins] {stage full}]
        dict set result runs [keep_all $figures]
        dict set entries $index result $result
    }

    set list {}
    dict for {index entry} $entries {
        set result [dict get $entry result]
        dict set result index $index
        dict set result point [dict get $entry point]
        foreach key {trials vcc_nom} {
            if {[dict exists $entry $key]} {
                dict set result $key [dict get $entry $key]
            }
        }
        if {[dict exists $entry drawing]} {
            dict set result area_um2 [dict get $entry drawing area_um2]
            dict set result digest [dict get $entry drawing digest]
            dict set result draw_seconds [dict get $entry drawing seconds]
        }
        lappend list $result
    }
    return $list
}

# ----------------------------------------------------------------------------
# Search log
# ----------------------------------------------------------------------------
variable ::classe::optimise::header_keys {level netlist budget_core_hours run_seconds evaluations start_against_signoff margins start best}

# The log as committed: a header of key and value lines, then one line an
# evaluation, each a Tcl dict.
proc ::classe::optimise::write_log {path generator header entries} {
    variable header_keys
    set lines [list "# Generated by $generator; do not edit"]
    lappend lines "# [string repeat = 76]"
    lappend lines "# [file tail $path] : evaluations of the outside level of step 4"
    lappend lines "# [string repeat = 76]"
    foreach key $header_keys {
        set value [dict get $header $key]
        if {$key in {margins start start_against_signoff}} {
            set value [dict create {*}$value]
        }
        lappend lines [format "%-18s %s" $key [list $value]]
    }
    foreach entry $entries {
        lappend lines "eval [list $entry]"
    }
    file mkdir [file dirname $path]
    ::classe::record::replace $path [join $lines \n]\n
}

proc ::classe::optimise::read_log {path} {
    variable header_keys
    if {![file readable $path]} {
        error "optimise: cannot read the search log $path"
    }
    set header [dict create]
    set entries {}
    set number 0
    foreach line [split [::classe::spice::slurp $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "optimise: $path line $number: unparsed line"
        }
        lassign $line key value
        if {$key eq "eval"} {
            if {[catch {dict size $value}]} {
                error "optimise: $path line $number: the evaluation is not a dict"
            }
            foreach field {index level digest point status} {
                if {![dict exists $value $field]} {
                    error "optimise: $path line $number: the evaluation has no $field"
                }
            }
            if {[dict get $value status] eq "ok"} {
                foreach field {feasible objective violation stage runs} {
                    if {![dict exists $value $field]} {
                        error "optimise: $path line $number: the evaluation has no $field"
                    }
                }
            }
            lappend entries $value
        } elseif {$key in $header_keys} {
            dict set header $key $value
        } else {
            error "optimise: $path line $number: unknown key $key"
        }
    }
    foreach key $header_keys {
        if {![dict exists $header $key]} {
            error "optimise: $path has no $key line"
        }
    }
    if {![llength $entries]} {
        error "optimise: $path holds no evaluations"
    }
    return [dict create header $header entries $entries]
}

# The best evaluation of the log among those judged in full at LEVEL on
# the netlist of DIGEST. An evaluation on another netlist is left out.
proc ::classe::optimise::best_of {log level digest} {
    set best ""
    foreach entry [dict get $log entries] {
        if {[dict get $entry level] ne $level || [dict get $entry digest] ne $digest
                || [dict get $entry status] ne "ok" || [dict get $entry stage] ne "full"} {
            continue
        }
        if {$best eq "" || [better $entry $best]} {
            set best $entry
        }
    }
    if {$best eq ""} {
        error "optimise: the search log has no evaluation judged in full on netlist [string range $digest 0 11]"
    }
    if {![dict get $best feasible]} {
        error "optimise: the best evaluation of the search log misses [join [dict get $best missed] {, }]"
    }
    return $best
}

# ----------------------------------------------------------------------------
# Checks of the committed record
# ----------------------------------------------------------------------------
variable ::classe::optimise::moved {vcc_nom lsh ls}

# The committed record against a fresh one of steps 1 to 3 and the log:
# every key but the moved ones (and origin) as steps 1 to 3 wrote it, the
# fresh values as the log's start, and the committed values as the log's
# best on the log's own netlist.
proc ::classe::optimise::check_record {fresh committed log} {
    variable moved
    set problems {}
    foreach key [lsort -unique [concat [dict keys $fresh] [dict keys $committed]]] {
        if {$key in $moved || $key eq "origin"} {
            continue
        }
        if {![dict exists $fresh $key] || ![dict exists $committed $key]} {
            lappend problems "key $key is in one record only"
        } elseif {[dict get $fresh $key] ne [dict get $committed $key]} {
            lappend problems "key $key: steps 1 to 3 give [lindex [dict get $fresh $key] 0], the record holds [lindex [dict get $committed $key] 0]"
        }
    }
    set header [dict get $log header]
    set best [best_of $log [dict get $header level] [dict get $header netlist]]
    foreach key $moved {
        set start [dict get $header start $key]
        set value [::classe::record::value $fresh $key]
        if {$value != $start} {
            lappend problems "key $key: steps 1 to 3 give $value, the search started from $start"
        }
        set found [format %.4f [expr {[dict get $best point $key] * $start}]]
        if {[::classe::record::value $committed $key] != $found} {
            lappend problems "key $key: the record holds [::classe::record::value $committed $key], the search's best is $found"
        }
    }
    if {[dict get $header best] != [dict get $best index]} {
        lappend problems "the log names evaluation [dict get $header best] as best, its rows give [dict get $best index]"
    }
    return $problems
}

# Tolerances of the record's figures in the log against the sign-off run
# of the same layout. Two extractions of one GDS number the drain's pieces
# differently, which moves P_VCC by about 0.002 mW.
variable ::classe::optimise::tolerances {
    pout_dbm      0.02
    drain_eff_pct 0.1
    pae_pct       0.1
    vdrain_peak   0.005
    pout_drift_db 0.003
}

# Sign-off's per-corner values (spec/values.csv) as row -> where -> value
proc ::classe::optimise::values_csv {path} {
    if {![file readable $path]} {
        error "optimise: cannot read $path"
    }
    set lines [split [string trim [::classe::spice::slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "optimise: $path: unknown header [lindex $lines 0]"
    }
    set table [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![::classe::record::finite [lindex $fields 2]]} {
            error "optimise: $path line $number: unparsed row: $line"
        }
        dict set table [lindex $fields 0] [lindex $fields 1] [lindex $fields 2]
    }
    return $table
}

# Where sign-off names a run: the corner, then each swept parameter but
# a corner's own value, in the order of its run folders.
proc ::classe::optimise::where {run} {
    set text [dict get $run corner]
    if {[dict get $run duty_shift] != 0} {
        append text " duty_shift=1"
    }
    foreach key {ls_scale lsh_scale} {
        if {[dict exists $run $key]} {
            append text " $key=[dict get $run $key]"
        }
    }
    return $text
}

# The best evaluation's run figures against sign-off's report of the
# same layout: the worst of each row in report.json and each corner's
# value in values.csv. Returns the differences past their tolerance.
proc ::classe::optimise::check_signoff {log folder runs} {
    variable tolerances
    set report [file join $folder report.json]
    if {![file readable $report]} {
        error "optimise: cannot read $report"
    }
    package require json
    if {[catch {::json::json2dict [::classe::spice::slurp $report]} json]} {
        error "optimise: $report is not JSON"
    }
    if {![dict exists $json figures]} {
        error "optimise: $report has no figures"
    }
    set netlist [file join $folder netlists classe_pa.spice]
    set digest [digest $netlist]
    set header [dict get $log header]
    if {$digest ne [dict get $header netlist]} {
        error "optimise: the search was judged on netlist [string range [dict get $header netlist] 0 11], sign-off extracted [string range $digest 0 11]"
    }
    set best [best_of $log [dict get $header level] $digest]
    set values [values_csv [file join $folder spec values.csv]]

    set problems {}
    set worst [dict create]
    foreach run $runs {
        set name [dict get $run name]
        if {![dict exists $best runs $name]} {
            error "optimise: the best evaluation has no run $name"
        }
        set figures [dict get $best runs $name]
        set rows [dict get $run rows]
        if {[dict get $run duty_shift] == 0 && ![dict exists $run lsh_scale]} {
            lappend rows pae
        }
        foreach row $rows {
            set figure [figure_of $row]
            set ours [dict get $figures $figure]
            set tolerance [dict get $tolerances $figure]
            set place [where $run]
            if {![dict exists $values $row $place]} {
                lappend problems "sign-off has no value of $row at $place"
                continue
            }
            set theirs [dict get $values $row $place]
            if {abs($ours - $theirs) > $tolerance} {
                lappend problems [format "%s at %s: the log holds %s, sign-off %s (tolerance %s)" \
                    $row $place $ours $theirs $tolerance]
            }
            dict lappend worst $row $ours
        }
    }

    # worst figure of each row as report.json gives it
    dict for {row list} $worst {
        set key spec.$row
        if {![dict exists $json figures $key]} {
            lappend problems "report.json has no figure $key"
            continue
        }
        set theirs [dict get $json figures $key]
        switch -glob -- $row {
            vdrain_peak* { set ours [tcl::mathfunc::max {*}$list] }
            pout_settled* {
                set ours [lindex [lsort -real -decreasing [lmap value $list {expr {abs($value)}}]] 0]
                set theirs [expr {abs($theirs)}]
            }
            default { set ours [tcl::mathfunc::min {*}$list] }
        }
        set tolerance [dict get $tolerances [figure_of $row]]
        if {abs($ours - $theirs) > $tolerance} {
            lappend problems [format "%s: the log's worst is %s, report.json gives %s (tolerance %s)" \
                $row $ours $theirs $tolerance]
        }
    }
    return $problems
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# tclsh sizer/optimise.tcl run TASK     one composed run, as a pool worker
if {[info exists argv0] && [file tail $argv0] eq "optimise.tcl"} {
    foreach file {record.tcl devices.tcl netlist.tcl spice.tcl workers.tcl} {
        source [file join $::classe::optimise::here $file]
    }
    if {[lindex $argv 0] eq "run" && [llength $argv] == 2} {
        if {[catch {
            set task [::classe::workers::task [lindex $argv 1]]
            set result [::classe::optimise::run $task]
        } message]} {
            puts stderr $message
            exit 1
        }
        puts $result
        exit 0
    }
    puts stderr "usage: tclsh sizer/optimise.tcl run TASK"
    exit 2
}
