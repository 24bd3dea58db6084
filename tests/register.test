# ============================================================================
# register.test : Icarus Verilog testbench of the segment-enable register
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]

set bench_source [file join $::support::tests register_tb.v]
set bench_rtl    [file join $::support::root rtl segment_register.v]
set bench_folder ""
set bench_images [dict create]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# PATH is searched on every call because auto_execok keeps what it found.
proc tool_path {name} {
    set search [expr {[info exists ::env(PATH)] ? $::env(PATH) : ""}]
    foreach directory [split $search :] {
        if {$directory eq ""} {
            continue
        }
        set path [file join $directory $name]
        if {[file isfile $path] && [file executable $path]} {
            return $path
        }
    }
    error "register: $name is not on PATH"
}

proc bench_folder {} {
    global bench_folder
    if {$bench_folder eq ""} {
        set bench_folder [::support::scratch]
    }
    return $bench_folder
}

proc checked_run {folder command} {
    set run [::support::run $folder $command]
    set name [file tail [lindex $command 0]]
    set status [dict get $run status]
    if {$status == 124} {
        error "register: $name timed out"
    }
    if {$status != 0} {
        error "register: $name exited with $status:\n[::support::tail [dict get $run stdout][dict get $run stderr]]"
    }
    return $run
}

# compile the testbench on rtl into an image named name
proc build_bench {folder rtl name args} {
    global bench_source
    set iverilog [tool_path iverilog]
    set image [file join $folder $name.vvp]
    checked_run $folder [list $iverilog -g2012 {*}$args -o $image $bench_source $rtl]
    if {![file isfile $image]} {
        error "register: iverilog wrote no $name.vvp"
    }
    return $image
}

# one image per build, kept for the whole file
proc bench_image {name args} {
    global bench_images bench_rtl
    if {![dict exists $bench_images $name]} {
        dict set bench_images $name [build_bench [bench_folder] $bench_rtl $name {*}$args]
    }
    return [dict get $bench_images $name]
}

proc run_bench {image args} {
    set vvp [tool_path vvp]
    set run [checked_run [file dirname $image] [list $vvp -n $image {*}$args]]
    return [dict get $run stdout]
}

# counts of the last line
proc bench_counts {text} {
    set lines [split [string trimright $text \n] \n]
    if {![llength $lines]} {
        error "register: the testbench printed nothing"
    }
    set last [lindex $lines end]
    if {![regexp {^(\d+) passed, (\d+) failed$} $last -> passed failed]} {
        error "register: unparsed last line from the testbench: $last"
    }
    return [list [scan $passed %d] [scan $failed %d]]
}

proc bench_verdict {text} {
    lassign [bench_counts $text] passed failed
    if {$failed > 0} {
        set misses [lsearch -all -inline -regexp [split $text \n] {^FAIL }]
        error "register: $failed failed\n[join $misses \n]"
    }
    if {$passed == 0} {
        error "register: no case passed"
    }
    return $passed
}

# A mutant is the register with one edit, written to the scratch folder
# under a first line that names it as a deliberate bug.
proc mutant {name description map} {
    global bench_rtl
    set text [::support::slurp $bench_rtl]
    set edited [string map $map $text]
    if {$edited eq $text} {
        error "register: the $name edit matches nothing in segment_register.v"
    }
    set folder [bench_folder]
    set path [file join $folder segment_register_$name.v]
    set handle [open $path w]
    puts -nonewline $handle "// Deliberate test bug: $description\n$edited"
    close $handle
    return [build_bench $folder $path mutant_$name]
}

# failed count and whether a FAIL line names the check
proc caught {text check} {
    lassign [bench_counts $text] passed failed
    list [expr {$failed > 0}] [regexp -line -- "^FAIL .*$check" $text]
}

# ----------------------------------------------------------------------------
# Tools and parsing
# ----------------------------------------------------------------------------
test register-tool-missing {a PATH without iverilog stops the build with an error} -body {
    set folder [::support::scratch]
    set saved $::env(PATH)
    set ::env(PATH) $folder
    try {
        set refused [catch {build_bench $folder $bench_rtl missing} message]
    } finally {
        set ::env(PATH) $saved
        ::support::discard $folder
    }
    list $refused [regexp {iverilog is not on PATH} $message]
} -result {1 1}

test register-parse-good {a clean last line gives the passed count} -body {
    bench_verdict "power-on\n412 passed, 0 failed\n"
} -result 412

foreach {name text pattern} {
    failures  "FAIL turn one LSB: 1 changes\n3 passed, 1 failed\n"  {1 failed}
    garbled   "3 passed, 0 failed\nvvp: finished\n"                 {unparsed last line}
    spacing   "3 passed,0 failed\n"                                 {unparsed last line}
    empty     ""                                                    {printed nothing}
    none      "0 passed, 0 failed\n"                                {no case passed}
} {
    test register-parse-$name "a $name result is an error" -body {
        list [catch {bench_verdict $text} message] [regexp -- $pattern $message]
    } -result {1 1}
}

# ----------------------------------------------------------------------------
# Scenarios
# ----------------------------------------------------------------------------
test register-bench-wake-at-seven {from 7, por_n clears en with IN stopped and no step follows} -body {
    expr {[bench_verdict [run_bench [bench_image wake -DWAKE_AT_SEVEN] +scenario=power-on]] > 0}
} -result 1

foreach scenario {power-on clear-from-seven pairs reset turn strobe-edge} {
    test register-bench-$scenario "the $scenario scenario has no failed case" -body {
        expr {[bench_verdict [run_bench [bench_image plain] +scenario=$scenario]] > 0}
    } -result 1
}

# ----------------------------------------------------------------------------
# Mutants
# ----------------------------------------------------------------------------
test register-mutant-spacing {steps two IN periods apart fail the spacing check} -body {
    set image [mutant spacing "steps two IN periods apart" \
        {{spacing == 2'd2} {spacing == 2'd1} {spacing != 2'd2} {spacing != 2'd1}}]
    caught [run_bench $image +scenario=pairs] spacing
} -result {1 1}

test register-mutant-jump {en jumping to the target fails the one-LSB check} -body {
    set image [mutant jump "en jumps straight to the target" \
        {{(en < goal) ? en + 3'd1 : en - 3'd1} goal}]
    caught [run_bench $image +scenario=pairs] {one LSB}
} -result {1 1}

test register-mutant-clear {a clear that waits for IN fails the power-on check} -body {
    set image [mutant clear "por_n acts only on an IN edge" \
        {{always @(posedge in or negedge por_n)} {always @(posedge in)}}]
    caught [run_bench $image +scenario=power-on] {en 0 at once}
} -result {1 1}

::support::discard $bench_folder
cleanupTests
