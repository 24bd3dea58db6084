# ============================================================================
# power_up.tcl : power-up clear figures from the runs of power_up.sp
# ============================================================================
# tclsh benches/power_up.tcl DIR
# DIR holds either pu_dc_low.dat, pu_dc_high.dat (the DC sweep of VDD in two
# parts, 0 to 1.0 V and 1.0 to 3.6 V) and pu_10us.dat (a VDD ramp), or
# pu_1ms.dat alone (the slow ramp), each with v(vdd), the three switch
# gates, i(vvcc) and CLR.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval ::power_up {
    # run name, its files in order, first column, for each setting of
    # slow_ramp
    variable runs {
        0 {
            dc    {pu_dc_low.dat pu_dc_high.dat}  v-sweep
            10us  pu_10us.dat                     time
        }
        1 {
            1ms   pu_1ms.dat                      time
        }
    }
}

# One run from its files, joined in order. The parts must have the same
# columns and follow on: each part starts at or after the last VDD of the
# one before it.
proc ::power_up::load {dir files scale} {
    set joined {}
    foreach file $files {
        set part [::measure::load [file join $dir $file] $scale]
        if {$joined eq ""} {
            set joined $part
            continue
        }
        if {[lsort [dict keys $part]] ne [lsort [dict keys $joined]]} {
            error "power_up: $file has other columns than [lindex $files 0]"
        }
        if {[lindex [dict get $part v(vdd)] 0] < [lindex [dict get $joined v(vdd)] end] - 1e-9} {
            error "power_up: $file starts below the VDD where the part before it ends"
        }
        dict for {name values} $part {
            dict lappend joined $name {*}$values
        }
    }
    return $joined
}

# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------
# Largest switch gate voltage magnitude and largest VCC current magnitude (uA), and the
# VDD at which CLR last falls through half of VDD: the sample after the last
# one with CLR above half of VDD. Below a few hundred mV CLR may cross half
# of VDD on leakage alone, so the last fall is the clear's release. A clear
# that is never above half of VDD releases at the first sample's VDD; one
# that is still above it at the end gives -1.
proc ::power_up::figures {data} {
    set vdd [::measure::column $data v(vdd)]
    set gate 0.0
    foreach bit {0 1 2} {
        foreach value [::measure::column $data v(xdut.g$bit)] {
            set gate [expr {max($gate, abs($value))}]
        }
    }
    set icc 0.0
    foreach value [::measure::column $data i(vvcc)] {
        set icc [expr {max($icc, abs($value))}]
    }
    set clear [::measure::column $data v(xdut.clr)]
    set last -1
    foreach supply $vdd level $clear index [lsearch -all $vdd *] {
        if {$level > 0.5 * $supply} {
            set last $index
        }
    }
    if {$last == [llength $vdd] - 1} {
        set release -1
    } else {
        set release [lindex $vdd [expr {$last + 1}]]
    }
    return [dict create gate $gate icc [expr {1e6 * $icc}] release $release]
}

# ----------------------------------------------------------------------------
# All runs
# ----------------------------------------------------------------------------
# The runs of the deck's setting whose files DIR holds: the slow ramp where
# pu_1ms.dat is there, else the sweep and the 10 us ramp. A file of the
# other setting beside them is an error, and a missing one fails its load.
proc ::power_up::runs_in {dir} {
    variable runs
    set slow [file exists [file join $dir pu_1ms.dat]]
    foreach {name files scale} [dict get $runs [expr {!$slow}]] {
        foreach file $files {
            if {[file exists [file join $dir $file]]} {
                error "power_up: $dir holds $file beside the files of the other setting of slow_ramp"
            }
        }
    }
    return [dict get $runs $slow]
}

# Per run gate_max_RUN_v, icc_max_RUN_ua and release_RUN_v; over the runs
# gate_max_v, icc_max_ua, and release_low_v and release_high_v, the lowest
# and highest VDD at which the clear let go. A run whose clear never lets go
# is an error: the latches would stay cleared for good.
proc ::power_up::all {dir} {
    set figures [dict create]
    set gates {}
    set iccs {}
    set releases {}
    foreach {name files scale} [runs_in $dir] {
        set one [figures [load $dir $files $scale]]
        dict with one {}
        if {$release < 0} {
            error "power_up: in the $name run CLR never lets go"
        }
        dict set figures gate_max_${name}_v $gate
        dict set figures icc_max_${name}_ua $icc
        dict set figures release_${name}_v $release
        lappend gates $gate
        lappend iccs $icc
        lappend releases $release
    }
    dict set figures gate_max_v     [tcl::mathfunc::max {*}$gates]
    dict set figures icc_max_ua     [tcl::mathfunc::max {*}$iccs]
    dict set figures release_low_v  [tcl::mathfunc::min {*}$releases]
    dict set figures release_high_v [tcl::mathfunc::max {*}$releases]
    return $figures
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/power_up.tcl DIR"
        exit 2
    }
    if {[catch {set figures [::power_up::all [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
