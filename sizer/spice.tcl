# ============================================================================
# spice.tcl : ngspice runs in their own folders
# ============================================================================

namespace eval ::classe::spice {
    variable program ngspice
}

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
# The folder must not hold an earlier run, so that no stale log is read.
proc ::classe::spice::folder {path} {
    if {[file exists [file join $path run.log]]} {
        error "spice: $path already holds a run"
    }
    file mkdir [file join $path home]
    return [file normalize $path]
}

proc ::classe::spice::save {path text} {
    ::classe::record::replace $path $text
}

proc ::classe::spice::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "spice: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The lines of a start-up file that signoff wrote, as -init takes them
proc ::classe::spice::init_lines {path} {
    return [lsearch -all -inline -not -exact [split [slurp $path] \n] {}]
}

# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------
# Options: -init {lines} adds lines to the folder's .spiceinit (the kit's
# osdi loads, for example), -files {name text ...} writes more files into
# the folder and -links {name target ...} links files into it. HOME points
# into the folder, so no user .spiceinit is read, and both thread settings
# are held at one. Returns the values NAMES from the log.
proc ::classe::spice::run {path deck names args} {
    variable program
    set options [dict merge {-init {} -files {} -links {}} $args]
    foreach key [dict keys $options] {
        if {$key ni {-init -files -links}} {
            error "spice: unknown option $key"
        }
    }
    if {[auto_execok $program] eq ""} {
        error "spice: $program is not on PATH"
    }
    set path [folder $path]
    save [file join $path .spiceinit] \
        [join [concat {{set num_threads=1}} [dict get $options -init]] \n]\n
    save [file join $path run.sp] $deck
    dict for {name text} [dict get $options -files] {
        save [file join $path $name] $text
    }
    dict for {name target} [dict get $options -links] {
        if {![file exists $target]} {
            error "spice: cannot link $name to $target, which does not exist"
        }
        file link -symbolic [file join $path $name] [file normalize $target]
    }

    set log [file join $path run.log]
    set here [pwd]
    cd $path
    try {
        set status [status env HOME=[file join $path home] OMP_NUM_THREADS=1 \
            $program -b run.sp >& $log]
    } finally {
        cd $here
    }
    set text [slurp $log]
    if {$status != 0} {
        error "spice: $program exited with $status in $path:\n[tail $text]"
    }
    return [values $text $names $log]
}

# Exit status of a command given as exec takes it, redirections included.
# A command that cannot start is an error.
proc ::classe::spice::status {args} {
    if {[catch {exec {*}$args} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "spice: cannot run [lindex $args 0]: $message"
        }
        return [lindex $code 2]
    }
    return 0
}

proc ::classe::spice::tail {text {count 12}} {
    return [join [lrange [split [string trimright $text] \n] end-[expr {$count - 1}] end] \n]
}

# The failure rule of every run: a line that holds the word error, fatal,
# failed or aborted, in any case, or a time step too small. ngspice goes on
# after most of these and exits 0, and a transient it aborted still writes
# its vectors up to the stop.
proc ::classe::spice::failure {text where} {
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {\y(error|fatal|failed|aborted)\y|timestep too small} $line]} {
            error "spice: $where line $number: [string trim $line]"
        }
    }
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
# Every name must appear once as 'name = number'. In a log, other lines are
# passed over but a line of the failure rule stops the read. With EVERY,
# as in a post script's output, each line that is not blank must be
# 'name = number' and every name found is returned; NAMES must be among
# them.
proc ::classe::spice::values {text names {where log} {every 0}} {
    if {!$every} {
        failure $text $where
    }
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$every} {
            if {[string trim $line] eq ""} {
                continue
            }
            if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
                error "spice: $where line $number: unparsed line: $line"
            }
        } elseif {![regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {!$every && $name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "spice: $where line $number: $name given twice"
        }
        if {![::classe::record::finite $value]} {
            error "spice: $where line $number: $name is not a number: $value"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "spice: $where: no value for $name"
        }
    }
    return $values
}

# ----------------------------------------------------------------------------
# Composed decks
# ----------------------------------------------------------------------------
# A deck that signoff composed, rewritten by rules {pattern count lines
# ?until?}. Each line that matches PATTERN (case is ignored) is replaced by
# LINES, where & stands for the line itself; with UNTIL, the lines after
# it up to and including the next line that matches UNTIL go too. COUNT is
# how many lines must match, or * for any number.
proc ::classe::spice::rewrite {text rules} {
    set lines [split $text \n]
    foreach rule $rules {
        lassign $rule pattern count replacement until
        set out {}
        set found 0
        set skipping 0
        foreach line $lines {
            if {$skipping} {
                if {[regexp -nocase -- $until $line]} {
                    set skipping 0
                }
                continue
            }
            if {![regexp -nocase -- $pattern $line]} {
                lappend out $line
                continue
            }
            incr found
            foreach item $replacement {
                lappend out [expr {$item eq "&" ? $line : $item}]
            }
            if {$until ne ""} {
                set skipping 1
            }
        }
        if {$skipping} {
            error "spice: the composed deck has no line matching '$until' after '$pattern'"
        }
        if {$count ne "*" && $found != $count} {
            error "spice: the composed deck has $found lines matching '$pattern', expected $count"
        }
        set lines $out
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Worker
# ----------------------------------------------------------------------------
# tclsh sizer/spice.tcl run TASK: one run as a worker of the pool. The
# task gives deck, names and the options of ::classe::spice::run; the
# folder is the task's own, which the pool made.
if {[info exists argv0] && [file tail $argv0] eq "spice.tcl"} {
    foreach file {record.tcl workers.tcl} {
        source [file join [file dirname [file normalize [info script]]] $file]
    }
    if {[lindex $argv 0] eq "run" && [llength $argv] == 2} {
        if {[catch {
            set task [::classe::workers::task [lindex $argv 1]]
            set options {}
            foreach key {init files links} {
                if {[dict exists $task $key]} {
                    lappend options -$key [dict get $task $key]
                }
            }
            set names [expr {[dict exists $task names] ? [dict get $task names] : {}}]
            set values [::classe::spice::run [file join [dict get $task folder] spice] \
                [dict get $task deck] $names {*}$options]
        } message]} {
            puts stderr $message
            exit 1
        }
        puts [dict merge {ran 1} $values]
        exit 0
    }
    puts stderr "usage: tclsh sizer/spice.tcl run TASK"
    exit 2
}
