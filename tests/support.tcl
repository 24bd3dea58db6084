# ============================================================================
# support.tcl : helpers shared by the test files
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] sizer record.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] sizer spice.tcl]
configure -verbose {body pass skip start error}

namespace eval ::support {
    variable tests   [file dirname [file normalize [info script]]]
    variable root    [file dirname $tests]
    variable cases   [file join $tests cases]
    variable serial  0
    variable case_folder ""
    variable limit   300
}

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
proc ::support::scratch {} {
    variable serial
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base rioswitch-test-[pid]-[clock microseconds]-[incr serial]]
    file mkdir $folder
    return $folder
}

# Temporary files that the tool left in a folder (::classe::record::own_file).
proc ::support::temporaries {folder} {
    return [glob -nocomplain -directory $folder .classe-size-*]
}

# Names of the files in a folder, with the tool's temporary files.
proc ::support::contents {folder} {
    return [lsort [concat [glob -nocomplain -tails -directory $folder *] \
        [glob -nocomplain -tails -directory $folder .classe-size-*]]]
}

proc ::support::discard {folder} {
    if {$folder ne "" && [string match */rioswitch-test-* $folder]} {
        file delete -force $folder
    }
}

# ----------------------------------------------------------------------------
# Child processes
# ----------------------------------------------------------------------------
# timeout exits with 124 when the limit is reached.
proc ::support::run {folder command} {
    variable limit
    if {[auto_execok timeout] eq ""} {
        error "support: timeout is not on PATH"
    }
    set out [file join $folder stdout.txt]
    set err [file join $folder stderr.txt]
    set here [pwd]
    cd $folder
    try {
        set status [::classe::spice::status timeout $limit {*}$command > $out 2> $err]
    } finally {
        cd $here
    }
    return [dict create status $status stdout [slurp $out] stderr [slurp $err]]
}

# A refusal of the tool: non-zero exit, nothing on stdout, one line on
# stderr that matches the pattern. Returns the misses, one a line.
proc ::support::refusal {result pattern} {
    set misses {}
    set message [string trim [dict get $result stderr]]
    if {[dict get $result status] == 0} {
        lappend misses "exited with 0"
    }
    if {[llength [split $message \n]] != 1} {
        lappend misses "not one line: $message"
    }
    if {![regexp -- $pattern $message]} {
        lappend misses "message does not match '$pattern': $message"
    }
    if {[string trim [dict get $result stdout]] ne ""} {
        lappend misses "printed: [string trim [dict get $result stdout]]"
    }
    return [join $misses \n]
}

proc ::support::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ::support::tail {text {count 15}} {
    return [join [lrange [split [string trimright $text] \n] end-[expr {$count - 1}] end] \n]
}

# Give ngspice an empty HOME so that no user .spiceinit is read.
proc ::support::ngspice {deck folder} {
    if {[auto_execok ngspice] eq ""} {
        error "support: ngspice is not on PATH"
    }
    file copy -force $deck $folder
    set home [file join $folder home]
    file mkdir $home
    set result [run $folder [list env HOME=$home OMP_NUM_THREADS=1 \
        ngspice -b [file tail $deck]]]
    set log [dict get $result stdout][dict get $result stderr]
    set status [dict get $result status]
    if {$status == 124} {
        error "support: ngspice timed out on [file tail $deck]"
    }
    if {$status != 0} {
        error "support: ngspice exited with $status on [file tail $deck]:\n[tail $log]"
    }
    return $log
}

# ----------------------------------------------------------------------------
# Power-bench measurement
# ----------------------------------------------------------------------------
proc ::support::measure_raw {folder data args} {
    variable root
    set script [file join $root benches measure.tcl]
    return [run $folder [list [info nameofexecutable] $script $data {*}$args]]
}

proc ::support::measure {folder data args} {
    set result [measure_raw $folder $data {*}$args]
    if {[dict get $result status] != 0} {
        error "support: measure.tcl exited with [dict get $result status]:\
            [string trim [dict get $result stderr]]"
    }
    return [::classe::spice::values [dict get $result stdout] {} measure.tcl 1]
}

# deck .param values
proc ::support::deck_params {deck} {
    set params [dict create]
    foreach line [split [slurp $deck] \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "support: $deck: .param $name is not a plain number: $value"
            }
            dict set params $name $value
        }
    }
    return $params
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
# rows: name, hand value, tolerance, rel or abs
proc ::support::compare {figures expected} {
    set misses {}
    foreach {name want tolerance kind} $expected {
        if {![dict exists $figures $name]} {
            lappend misses "$name: not in the output"
            continue
        }
        set got [dict get $figures $name]
        set error [expr {abs($got - $want)}]
        if {$kind eq "rel"} {
            set error [expr {$error / abs($want)}]
        }
        if {!($error <= $tolerance)} {
            lappend misses [format "%s: got %.6g, hand value %.6g, off by %.3g (%s), limit %g" \
                $name $got $want $error $kind $tolerance]
        }
    }
    return $misses
}

# ----------------------------------------------------------------------------
# Synthetic waveform files
# ----------------------------------------------------------------------------
# The step is 1/(samples f0) cut to six significant digits, as ngspice
# substitutes it into the power bench. The output is a sum of tones, each a
# harmonic number, an amplitude and a phase in degrees, scaled by the
# window's amplitude. From period `change` on, tones_after replaces tones.
proc ::support::synthetic {path args} {
    set options [dict merge {
        f0          990e6
        periods     8
        samples     500
        vdd         3.3
        highs       {3.3 3.3 3.3}
        falls       {100e-12 100e-12 100e-12}
        rise        50e-12
        width       400e-12
        drain       1.0
        peaks       {}
        amplitudes  {1.0 1.0}
        tones       {1 1.0 0 2 0.01 0}
        tones_after {}
        change      4
    } $args]
    dict with options {}
    if {$tones_after eq ""} {
        set tones_after $tones
    }

    set pi [expr {acos(-1)}]
    set period [expr {1.0 / $f0}]
    set step [format %.6g [expr {$period / $samples}]]
    set count [expr {int(round($periods * $period / $step)) + 1}]
    set names {time v(drain) v(rfout) i(vvcc) i(vvdd) i(vin)
        v(xdut.g0) v(xdut.g1) v(xdut.g2) v(vcc) v(vdd)}

    set lines [list [join [lmap name $names {format %-15s $name}] ""]]
    for {set index 0} {$index < $count} {incr index} {
        set t [expr {$index * $step}]
        set angle [expr {2 * $pi * $f0 * $t}]
        set phase [expr {fmod($t, $period)}]

        set later [expr {$index >= $samples * $change}]
        set amplitude [lindex $amplitudes $later]
        set out 0.0
        foreach {harmonic level degrees} [expr {$later ? $tones_after : $tones}] {
            set out [expr {$out + $amplitude * $level
                * sin($harmonic * $angle + $degrees * $pi / 180.0)}]
        }

        set drain_level $drain
        foreach {at peak} $peaks {
            set bump [expr {1.0 - abs($t - $at * $period) / 20e-12}]
            if {$bump > 0} {
                set drain_level [expr {max($drain_level, $drain + ($peak - $drain) * $bump)}]
            }
        }

        set gates {}
        foreach high $highs fall $falls {
            if {$phase < $rise} {
                set level [expr {$high * $phase / $rise}]
            } elseif {$phase < $rise + $width} {
                set level $high
            } elseif {$phase < $rise + $width + $fall} {
                set level [expr {$high * (1.0 - ($phase - $rise - $width) / $fall)}]
            } else {
                set level 0.0
            }
            lappend gates $level
        }

        set row [list $t $drain_level $out -0.05 -0.002 [expr {-1e-3 * sin($angle)}] {*}$gates 1.0 $vdd]
        lappend lines [join [lmap value $row {format " %.7e" $value}] ""]
    }

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc ::support::read_lines {path} {
    return [split [string trimright [slurp $path] \n] \n]
}

proc ::support::write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# ----------------------------------------------------------------------------
# Record cases
# ----------------------------------------------------------------------------
# Each case is the valid file of a case set (records, designs) with the
# edits that the set's cases.txt lists, written once into a scratch folder
# that the test file discards at its end.

proc ::support::record_edits {name {set records}} {
    variable cases
    set table [file join $cases $set cases.txt]
    set number 0
    foreach line [split [slurp $table] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3} {
            error "$table line $number: expected name, description and edits"
        }
        if {[lindex $line 0] eq $name} {
            return [lindex $line 2]
        }
    }
    error "no case $name in $table"
}

proc ::support::record_case {name {set records}} {
    variable cases
    variable case_folder
    if {$case_folder eq ""} {
        set case_folder [scratch]
    }
    set valid [glob -directory [file join $cases $set] valid.*]
    if {$name eq "valid"} {
        return $valid
    }
    file mkdir [file join $case_folder $set]
    set path [file join $case_folder $set $name[string range [file tail $valid] 5 end]]
    if {[file exists $path]} {
        return $path
    }

    set edits [dict create]
    set added {}
    foreach edit [record_edits $name $set] {
        lassign $edit key text
        if {$key eq "+"} {
            lappend added $text
        } else {
            dict set edits $key $text
        }
    }

    set lines {}
    foreach line [split [slurp $valid] \n] {
        set key [lindex [split [string trim $line]] 0]
        if {[string index $line 0] ne "#" && [dict exists $edits $key]} {
            set line [dict get $edits $key]
            dict unset edits $key
            if {$line eq ""} {
                continue
            }
        }
        lappend lines $line
    }
    if {[dict size $edits] > 0} {
        error "case $name edits keys the valid record lacks: [dict keys $edits]"
    }
    set handle [open $path w]
    puts $handle [join [concat $lines $added] \n]
    close $handle
    return $path
}

proc ::support::discard_cases {} {
    variable case_folder
    discard $case_folder
    set case_folder ""
}
