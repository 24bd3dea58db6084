# ============================================================================
# run.tcl : run every test file and count the cases
# ============================================================================

set tests  [file dirname [file normalize [info script]]]
set root   [file dirname $tests]
set limit  1800

# ----------------------------------------------------------------------------
# Known misses
# ----------------------------------------------------------------------------
proc known_misses {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set misses [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+)\t+(\S.*)$} $line -> name reason]} {
            error "$path line $number: expected a case name, a tab and a reason"
        }
        dict set misses $name $reason
    }
    return $misses
}

# ----------------------------------------------------------------------------
# One test file
# ----------------------------------------------------------------------------
# Anything short of a clean exit with a tcltest summary that agrees with
# the cases seen adds a failed case named after the file.
proc run_file {path} {
    global limit
    set file [file tail $path]
    if {[auto_execok timeout] eq ""} {
        return [list [list $file failed "timeout is not on PATH, so the file was not run"]]
    }

    set pipe [open |[list timeout $limit [info nameofexecutable] $path 2>@1] r]
    set cases {}
    set started {}
    set finished {}
    set capture ""
    set detail {}
    set total ""
    set output {}
    while {[gets $pipe line] >= 0} {
        lappend output $line
        if {$capture ne ""} {
            if {$line eq "==== $capture FAILED"} {
                lappend cases [list $capture failed [join $detail \n]]
                lappend finished $capture
                set capture ""
            } else {
                lappend detail $line
            }
            continue
        }
        if {[regexp {^---- (\S+) start$} $line -> name]} {
            lappend started $name
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            lappend cases [list $name passed ""]
            lappend finished $name
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> name why]} {
            lappend cases [list $name failed "skipped ($why); a case that cannot run fails"]
            lappend finished $name
        } elseif {[regexp {^==== (\S+) .*FAILED$} $line -> name]} {
            set capture $name
            set detail {}
        } elseif {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                $line -> total]} {
        }
    }

    set status 0
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }

    if {$capture ne ""} {
        lappend cases [list $capture failed "output ended inside the failure report"]
        lappend finished $capture
    }
    foreach name $started {
        if {$name ni $finished} {
            lappend cases [list $name failed "started and did not finish"]
        }
    }

    set tail [join [lrange $output end-14 end] \n]
    if {$status == 124} {
        lappend cases [list $file failed "timed out after $limit s:\n$tail"]
    } elseif {$status != 0} {
        lappend cases [list $file failed "exited with status $status:\n$tail"]
    } elseif {$total eq ""} {
        lappend cases [list $file failed "no tcltest summary line:\n$tail"]
    } elseif {$total != [llength $finished]} {
        lappend cases [list $file failed "tcltest counted $total cases, [llength $finished] reported"]
    }
    return $cases
}

# ----------------------------------------------------------------------------
# All files
# ----------------------------------------------------------------------------
cd $root
set passed 0
set failed 0
set missed {}
set seen {}

if {[catch {known_misses [file join $tests known_misses.txt]} listed]} {
    puts "known_misses.txt: $listed"
    set listed [dict create]
    incr failed
}

set files [lsort [glob -nocomplain -directory $tests *.test]]
if {![llength $files]} {
    puts "no test files in $tests"
    incr failed
}

foreach path $files {
    puts [file tail $path]
    foreach case [run_file $path] {
        lassign $case name verdict detail
        if {$name in $seen} {
            set verdict failed
            set detail "the case name is used twice\n$detail"
        }
        lappend seen $name

        if {[dict exists $listed $name]} {
            set shown [expr {$verdict eq "passed" ? "known miss (passes now)" : "known miss"}]
            puts [format "  %-44s %s" $name $shown]
            lappend missed $name
            continue
        }
        puts [format "  %-44s %s" $name $verdict]
        if {$verdict eq "passed"} {
            incr passed
        } else {
            incr failed
            foreach line [split [string trim $detail \n] \n] {
                puts "      $line"
            }
        }
    }
}

dict for {name reason} $listed {
    if {$name ni $seen} {
        puts [format "  %-44s %s" $name "failed: listed in known_misses.txt, no such case ran"]
        incr failed
    }
}

puts ""
puts "[llength $missed] known [expr {[llength $missed] == 1 ? "miss" : "misses"}][expr {[llength $missed] ? ": [join $missed {, }]" : ""}]"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
