# ============================================================================
# power_up.test : power-up clear figures against hand values
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::support::root benches power_up.tcl]

set script [file join $::support::root benches power_up.tcl]

# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------
# Files as power_up.sp writes them at slow_ramp 0 (the DC sweep of VDD from
# 0 to 3.6 V in 10 mV steps, in two parts that meet at 1.0 V, and the 10 us
# ramp) or at slow_ramp 1 (the 1 ms ramp), each ramp of 361 samples from 0
# to 3.6 V. In
# each run CLR follows VDD up to the run's release voltage (the first
# sample at or above it is low) and is 0 after it. `runs` gives per run
# {release gates icc}: gates is a list of {bit vdd volts} single-sample
# gate values, icc a list of {vdd amps}; every other gate sample is 1 mV
# and every other VCC current -1 nA. `wiggle` adds, per run, a list of
# {from to} VDD stretches where CLR is at 0 before the release.
proc pu_files {folder args} {
    set options [dict merge {
        runs {
            dc   {1.40 {} {}}
            10us {1.41 {} {}}
            1ms  {1.39 {} {}}
        }
        wiggle {}
        slow   0
    } $args]
    dict with options {}
    foreach {name files scale} [dict get $::power_up::runs $slow] {
        lassign [dict get $runs $name] release gates icc
        set lines [list [join [lmap column [list $scale v(vdd) v(xdut.g0) v(xdut.g1) \
            v(xdut.g2) i(vvcc) v(xdut.clr)] {format %-15s $column}] ""]]
        for {set index 0} {$index <= 360} {incr index} {
            set vdd [expr {$index * 0.01}]
            set x [expr {$scale eq "time" ? $index * 1e-8 : $vdd}]
            set clear [expr {$vdd < $release - 1e-9 ? $vdd : 0.0}]
            if {[dict exists $wiggle $name]} {
                foreach {from to} [dict get $wiggle $name] {
                    if {$vdd >= $from - 1e-9 && $vdd <= $to + 1e-9} {
                        set clear 0.0
                    }
                }
            }
            set g {0.001 0.001 0.001}
            foreach item $gates {
                lassign $item bit at volts
                if {abs($at - $vdd) < 1e-9} {
                    lset g $bit $volts
                }
            }
            set current -1e-9
            foreach item $icc {
                lassign $item at amps
                if {abs($at - $vdd) < 1e-9} {
                    set current $amps
                }
            }
            lappend lines [join [lmap value [list $x $vdd {*}$g $current $clear] \
                {format "% .7e" $value}] " "]
        }
        if {[llength $files] == 1} {
            ::support::write_lines [file join $folder $files] $lines
        } else {
            # rows 0 to 1.0 V and 1.0 to 3.6 V, after the header
            ::support::write_lines [file join $folder [lindex $files 0]] [lrange $lines 0 101]
            ::support::write_lines [file join $folder [lindex $files 1]] \
                [concat [lrange $lines 0 0] [lrange $lines 101 end]]
        }
    }
    return $folder
}

proc in_scratch {body} {
    upvar 1 folder folder
    set folder [::support::scratch]
    try {
        uplevel 1 $body
    } finally {
        ::support::discard $folder
    }
}

proc measured {folder} {
    return [::power_up::all $folder]
}

proc near {figures expected} {
    set misses {}
    dict for {name value} $expected {
        if {![dict exists $figures $name]} {
            lappend misses "$name missing"
        } elseif {abs([dict get $figures $name] - $value) > 1e-6 * max(1.0, abs($value))} {
            lappend misses "$name [dict get $figures $name], expected $value"
        }
    }
    return $misses
}

# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------
test power_up-clean {gates at 1 mV, 1 nA, releases at 1.40 and 1.41 V} -body {
    in_scratch {
        near [measured [pu_files $folder]] {
            gate_max_v 0.001 icc_max_ua 0.001
            release_dc_v 1.40 release_10us_v 1.41
            release_low_v 1.40 release_high_v 1.41
        }
    }
} -result {}

test power_up-clean-slow {the 1 ms ramp alone, released at 1.39 V} -body {
    in_scratch {
        near [measured [pu_files $folder slow 1]] {
            gate_max_v 0.001 icc_max_ua 0.001 release_1ms_v 1.39
            release_low_v 1.39 release_high_v 1.39
        }
    }
} -result {}

# The row's limit is 0.4 V: a gate 1 mV past it is printed as it is.
test power_up-gate-past-limit {gate 2 at 0.401 V at VDD 2.5 V in the 1 ms run} -body {
    in_scratch {
        near [measured [pu_files $folder slow 1 runs {
            dc {1.40 {} {}} 10us {1.41 {} {}} 1ms {1.39 {{2 2.5 0.401}} {}}
        }]] {gate_max_v 0.401 gate_max_1ms_v 0.401}
    }
} -result {}

test power_up-gate-larger-first {gate 0 at 0.9 V in the DC run, gate 1 at 0.2 V in the 10 us run} -body {
    in_scratch {
        near [measured [pu_files $folder runs {
            dc {1.40 {{0 2.0 0.9}} {}} 10us {1.41 {{1 3.0 0.2}} {}} 1ms {1.39 {} {}}
        }]] {gate_max_v 0.9 gate_max_dc_v 0.9 gate_max_10us_v 0.2}
    }
} -result {}

test power_up-gate-larger-last {gate 0 at 0.2 V in the DC run, gate 1 at 0.9 V in the 10 us run} -body {
    in_scratch {
        near [measured [pu_files $folder runs {
            dc {1.40 {{0 2.0 0.2}} {}} 10us {1.41 {{1 3.0 0.9}} {}} 1ms {1.39 {} {}}
        }]] {gate_max_v 0.9 gate_max_dc_v 0.2 gate_max_10us_v 0.9}
    }
} -result {}

# A gate driven below ground is not off either.
test power_up-gate-negative {gate 2 at -0.5 V against gate 0 at 0.2 V} -body {
    in_scratch {
        near [measured [pu_files $folder runs {
            dc {1.40 {{2 1.0 -0.5} {0 2.0 0.2}} {}} 10us {1.41 {} {}} 1ms {1.39 {} {}}
        }]] {gate_max_v 0.5}
    }
} -result {}

test power_up-icc-negative-larger {VCC current -1.001 mA against +0.2 mA, in both orders} -body {
    set misses {}
    foreach {first second} {{2.0 -1.001e-3} {3.0 0.2e-3} {2.0 0.2e-3} {3.0 -1.001e-3}} {
        in_scratch {
            lappend misses {*}[near [measured [pu_files $folder runs [list \
                dc {1.40 {} {}} 10us [list 1.41 {} [list $first $second]] 1ms {1.39 {} {}}]]] \
                {icc_max_ua 1001 icc_max_10us_ua 1001}]
        }
    }
    return $misses
} -result {}

test power_up-icc-across-runs {1.5 mA in the DC run against 0.3 mA in the 10 us run, and the other way} -body {
    set misses {}
    foreach {dc ramp} {1.5e-3 0.3e-3 0.3e-3 1.5e-3} {
        in_scratch {
            lappend misses {*}[near [measured [pu_files $folder runs [list \
                dc [list 1.40 {} [list [list 2.0 $dc]]] \
                10us [list 1.41 {} [list [list 2.0 $ramp]]] 1ms {1.39 {} {}}]]] {icc_max_ua 1500}]
        }
    }
    return $misses
} -result {}

test power_up-release-highest-each-order {2.71 V in the DC run or in the 10 us run} -body {
    set misses {}
    foreach {dc ramp} {2.71 1.39 1.39 2.71} {
        in_scratch {
            lappend misses {*}[near [measured [pu_files $folder runs [list \
                dc [list $dc {} {}] 10us [list $ramp {} {}] 1ms {1.41 {} {}}]]] \
                {release_high_v 2.71 release_low_v 1.39}]
        }
    }
    return $misses
} -result {}

test power_up-release-last-fall {CLR at 0 from 0.2 to 0.3 V on leakage, then released at 1.4 V} -body {
    in_scratch {
        near [measured [pu_files $folder wiggle {dc {0.2 0.3}}]] {release_dc_v 1.40}
    }
} -result {}

test power_up-release-never-held {a CLR that is never high releases at the first VDD} -body {
    in_scratch {
        near [measured [pu_files $folder runs {
            dc {0.0 {} {}} 10us {1.41 {} {}} 1ms {1.39 {} {}}
        }]] {release_dc_v 0.0 release_low_v 0.0}
    }
} -result {}

# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------
proc command_line {folder args} {
    return [::support::run $folder [list [info nameofexecutable] $::script {*}$args]]
}

proc refused {folder pattern} {
    set result [command_line $folder $folder]
    set misses {}
    if {[dict get $result status] == 0} {
        lappend misses "exited 0"
    }
    if {[regexp -line {^\w+ = } [dict get $result stdout]]} {
        lappend misses "printed figures"
    }
    set message [string trim [dict get $result stderr]]
    if {![regexp -- $pattern $message]} {
        lappend misses "message does not match '$pattern': $message"
    }
    return $misses
}

test power_up-refuses-never-released {CLR still high at 3.6 V in the 10 us run} -body {
    in_scratch {
        pu_files $folder runs {dc {1.40 {} {}} 10us {9.0 {} {}} 1ms {1.39 {} {}}}
        refused $folder {10us run CLR never lets go}
    }
} -result {}

test power_up-refuses-missing-file {each of the three files of slow_ramp 0 left out in turn} -body {
    set misses {}
    foreach file {pu_dc_low.dat pu_dc_high.dat pu_10us.dat} {
        in_scratch {
            pu_files $folder
            file delete [file join $folder $file]
            foreach miss [refused $folder "cannot read .*$file"] {
                lappend misses "$file: $miss"
            }
        }
    }
    return $misses
} -result {}

test power_up-refuses-empty {a folder without the files of either setting} -body {
    in_scratch {
        refused $folder {cannot read .*pu_dc_low.dat}
    }
} -result {}

test power_up-refuses-mixed {the 1 ms ramp's file beside a file of the other setting} -body {
    set misses {}
    foreach file {pu_dc_low.dat pu_dc_high.dat pu_10us.dat} {
        in_scratch {
            pu_files $folder slow 1
            file copy [file join $folder pu_1ms.dat] [file join $folder $file]
            foreach miss [refused $folder "holds $file beside"] {
                lappend misses "$file: $miss"
            }
        }
    }
    return $misses
} -result {}

test power_up-refuses-missing-column {each used column left out of the 1 ms run in turn} -body {
    set misses {}
    foreach {name column} {v(vdd) 1 v(xdut.g0) 2 v(xdut.g1) 3 v(xdut.g2) 4 i(vvcc) 5 v(xdut.clr) 6} {
        in_scratch {
            pu_files $folder slow 1
            set path [file join $folder pu_1ms.dat]
            set lines [lmap line [::support::read_lines $path] {lreplace $line $column $column}]
            ::support::write_lines $path $lines
            foreach miss [refused $folder [string map {( \\( ) \\)} $name]] {
                lappend misses "$name: $miss"
            }
        }
    }
    return $misses
} -result {}

test power_up-refuses-non-numeric {a letter in i(vvcc) of the DC run, nan in CLR of the 10 us run} -body {
    set misses {}
    foreach {file column value} {pu_dc_high.dat 5 1.0O00000e-09 pu_10us.dat 6 nan} {
        in_scratch {
            pu_files $folder
            set path [file join $folder $file]
            set lines [::support::read_lines $path]
            set row [lindex $lines 100]
            lset row $column $value
            lset lines 100 " [join $row { }]"
            ::support::write_lines $path $lines
            lappend misses {*}[refused $folder {not a number}]
        }
    }
    return $misses
} -result {}

test power_up-refuses-wrong-scale {a DC file whose first column is time} -body {
    in_scratch {
        pu_files $folder
        set path [file join $folder pu_dc_low.dat]
        set lines [::support::read_lines $path]
        lset lines 0 [string map {v-sweep "time   "} [lindex $lines 0]]
        ::support::write_lines $path $lines
        refused $folder {does not start with v-sweep}
    }
} -result {}

test power_up-refuses-dc-parts-columns {the DC sweep's upper part without CLR} -body {
    in_scratch {
        pu_files $folder
        set path [file join $folder pu_dc_high.dat]
        set lines [lmap line [::support::read_lines $path] {lreplace $line 6 6}]
        ::support::write_lines $path $lines
        refused $folder {pu_dc_high.dat has other columns}
    }
} -result {}

test power_up-refuses-dc-parts-order {the DC sweep's parts swapped} -body {
    in_scratch {
        pu_files $folder
        file rename [file join $folder pu_dc_low.dat] [file join $folder swap.dat]
        file rename [file join $folder pu_dc_high.dat] [file join $folder pu_dc_low.dat]
        file rename [file join $folder swap.dat] [file join $folder pu_dc_high.dat]
        refused $folder {pu_dc_high.dat starts below}
    }
} -result {}

# The release in the DC run falls in its upper part; a release in the
# lower part is found as well.
test power_up-release-dc-lower-part {release at 0.8 V, in the part below 1.0 V} -body {
    in_scratch {
        near [measured [pu_files $folder runs {
            dc {0.80 {} {}} 10us {1.41 {} {}} 1ms {1.39 {} {}}
        }]] {release_dc_v 0.80}
    }
} -result {}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
test power_up-command-line {ten figures at slow_ramp 0 and seven at 1, as name = value lines} -body {
    set list {}
    foreach slow {0 1} {
        in_scratch {
            pu_files $folder slow $slow
            set result [command_line $folder $folder]
            set names {}
            foreach line [split [string trim [dict get $result stdout]] \n] {
                if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
                    lappend names $name
                }
            }
            lappend list [dict get $result status] [llength $names] [lsort $names]
        }
    }
    return $list
} -result {0 10 {gate_max_10us_v gate_max_dc_v gate_max_v icc_max_10us_ua icc_max_dc_ua icc_max_ua release_10us_v release_dc_v release_high_v release_low_v} 0 7 {gate_max_1ms_v gate_max_v icc_max_1ms_ua icc_max_ua release_1ms_v release_high_v release_low_v}}

cleanupTests
