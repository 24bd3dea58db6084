# ============================================================================
# runner.test : every caller of the ngspice runner on a failed run
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
lappend auto_path [file join $::support::root sizer]
package require classe
source [file join $::support::root studies latch_window.tcl]

set limits  [::classe::switch::limits [file join $::support::root signoff classe_pa.limits.toml]]
set typical [::classe::driver::setting $limits tt 1.06 0.5 1.1]
set design  [::classe::record::read [file join $::support::root designs study990.tcl]]
lassign [::classe::designset::step $design] - - values
set network [::classe::matching::network $values 50 990e6]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# SCRIPT with a stand-in ngspice first on PATH, in a scratch folder that
# it sees as $folder. Returns "" when the script fails with a message that
# names the fault, else what went wrong.
proc failed_run {stand_in pattern script} {
    set folder [::support::scratch]
    set path $::env(PATH)
    set ::env(PATH) [file join $::support::cases $stand_in]:$path
    try {
        set status [catch {uplevel 1 [list set folder $folder] \; $script} message]
    } finally {
        set ::env(PATH) $path
        ::support::discard $folder
    }
    if {!$status} {
        return "accepted: $message"
    }
    if {![regexp -- $pattern $message]} {
        return "message does not match '$pattern': $message"
    }
    return ""
}

# The composed power bench as the optimiser finds it
proc template {folder} {
    set template [file join $folder compose spec power tt]
    file mkdir [file join $template benches] [file join $folder compose spice]
    ::classe::spice::save [file join $folder compose spice .spiceinit] "set num_threads=1\n"
    ::classe::spice::save [file join $template benches design.sp] ".param vcc_nom = 1\n"
    ::classe::spice::save [file join $template run.sp] \
        "* template\n.include \"[file join $template benches design.sp]\"\n.include cells.spice\n.end\n"
    ::classe::spice::save [file join $template cells.spice] "* none\n"
    ::classe::spice::save [file join $template post.log.cmd] "bash -c 'echo pae_pct = 1'"
    return $template
}

set callers {
    spice-run {
        ::classe::spice::run [file join $folder run] "* divider\n.end\n" {vmid}
    }
    designset-ideal {
        ::classe::designset::ideal_run [file join $folder run] $::values 990e6 0.5
    }
    matching-ac {
        ::classe::matching::ac_run [file join $folder run] $::network 990e6
    }
    switch-measure {
        ::classe::switch::measure [file join $folder run] $::limits tt
    }
    driver-bench {
        lassign [::classe::driver::widths 3 3 0.5] wn wp
        ::classe::driver::bench [file join $folder bench] $::typical 0 2 $wn $wp
    }
    optimise-worker {
        set template [template $folder]
        file mkdir [file join $folder run]
        ::classe::optimise::run [dict create folder [file join $folder run] template $template \
            design ".param vcc_nom = 1\n"]
    }
    study-pool {
        ::latch::run_all [list [dict create folder [file join $folder run] deck "* deck\n.end\n" \
            names {vmid}]] 1
    }
}

# ----------------------------------------------------------------------------
# Failed runs
# ----------------------------------------------------------------------------
foreach {stand_in pattern} {ngspice_fatal {Fatal error} ngspice_exit {exited with 1}} {
    foreach {caller script} $callers {
        test runner-$stand_in-$caller "$caller fails on a run of $stand_in" -body {
            failed_run $stand_in $pattern $script
        } -result {}
    }
}

# ----------------------------------------------------------------------------
# Command worker
# ----------------------------------------------------------------------------
test runner-command-status {the command worker hands back the exit status and the output} -body {
    set folder [::support::scratch]
    try {
        set command [list [info nameofexecutable] [file join $::support::root sizer workers.tcl] command]
        set results [::classe::workers::run [list \
            [dict create folder [file join $folder a] argv {sh -c "echo out; exit 3"}] \
            [dict create folder [file join $folder b] argv {/nonexistent/program}]] 2 $command]
        list [lindex $results 0] [string trim [::support::slurp [file join $folder a output.log]]] \
            [regexp {cannot run /nonexistent/program} [dict get [lindex $results 1] error]]
    } finally {
        ::support::discard $folder
    }
} -result {{status 3} out 1}

test runner-worker-usage {the runner's worker refuses a call without a task} -body {
    set result [::support::run [::support::scratch] \
        [list [info nameofexecutable] [file join $::support::root sizer spice.tcl] run]]
    list [dict get $result status] [string trim [dict get $result stderr]]
} -result {2 {usage: tclsh sizer/spice.tcl run TASK}}

cleanupTests
