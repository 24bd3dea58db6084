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
    set handle [open $path.tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.tmp $path
}

proc ::classe::spice::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------
# Options: -init {lines} adds lines to the folder's .spiceinit (the kit's
# osdi loads, for example). HOME points into the folder, so no user
# .spiceinit is read, and both thread settings are held at one.
proc ::classe::spice::run {path deck names args} {
    variable program
    set options [dict merge {-init {}} $args]
    foreach key [dict keys $options] {
        if {$key ni {-init}} {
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

    set log [file join $path run.log]
    set here [pwd]
    cd $path
    try {
        set status 0
        if {[catch {exec env HOME=[file join $path home] OMP_NUM_THREADS=1 \
                $program -b run.sp >& $log} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "spice: cannot run $program: $message"
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
    }
    set text [slurp $log]
    if {$status != 0} {
        error "spice: $program exited with $status in $path:\n[tail $text]"
    }
    return [values $text $names $log]
}

proc ::classe::spice::tail {text {count 12}} {
    return [join [lrange [split [string trimright $text] \n] end-[expr {$count - 1}] end] \n]
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
# Every name must appear once as 'name = number'. An error line, a failed
# measure or a value that is not a finite number stops the read.
proc ::classe::spice::values {text names {where log}} {
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*(error|fatal)\y} $line]
                || [regexp -nocase {\yfailed\y} $line]} {
            error "spice: $where line $number: $line"
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {$name ni $names} {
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
