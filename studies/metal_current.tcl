# ============================================================================
# metal_current.tcl : driver and rail currents of the extracted stage
# ============================================================================
# tclsh studies/metal_current.tcl [FOLDER [CORNER [CODE [NAME=VALUE ...]]]]
# Run from the project root after `make views`. The power bench's own deck,
# as `signoff sim` composes it for CORNER (ff_cold_high) at the longest IN
# duty with the given parameters set as `signoff sim --at` sets them, is
# run again at the segment code CODE (7) with a 0 V probe at the
# drain and source of every last-stage finger and every switch finger of
# the rc-extracted netlist.

source [file join [file dirname [info script]] .. benches measure.tcl]
source [file join [file dirname [info script]] extraction_loss.tcl]

namespace eval ::current {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable gates  {g0 g1 g2}

    # how far above the switch fingers' top edge the gate straps reach (um)
    variable reach  3.7

    # Ratings in mA of the metal behind each row, SG13G2 Process
    # Specification, section 2.15, at the drawn widths (datasheet, section
    # 7). A stripe between two driver fingers carries both, so those rows
    # count twice the finger current. Every switch finger's stripes are
    # drawn for 3.57 mA. The drain bus is 14 um of TopMetal1; the switch
    # source returns on the TopMetal2 plate and the 9 um TopMetal1 spine,
    # rated here by the spine alone.
    variable ratings {
        vdd_rail     {1 53.6}
        strap        {1 6.9}
        ns_finger    {2 2.36}
        ps_finger    {2 2.16}
        nd_finger    {2 1.18}
        pd_finger    {2 1.08}
        sw_drain     {1 3.57}
        sw_source    {1 3.57}
        drain_bus    {1 210}
        vss_spine    {1 135}
    }
}

proc ::current::net {node} {
    return [string tolower [lindex [::loss::split_node $node] 0]]
}

# ----------------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------------
# A last-stage finger has its drain on a gate net and its own gate off it.
# Each probe is named vp<terminal>_<segment>_<kind>_<index>; its current is
# positive into the device terminal.
proc ::current::probe {netlist} {
    variable gates
    set out {}
    set probes {}
    set switches {}
    set counts [dict create]
    set number 0
    foreach line [split $netlist \n] {
        incr number
        if {![regexp -nocase {^x} $line]} {
            lappend out $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6} {
            error "current: netlist line $number: unparsed device: $line"
        }
        lassign $words name drain gate source body model
        if {![regexp {^sg13_hv_([np])mos$} $model -> kind]} {
            lappend out $line
            continue
        }
        # Magic may list the gate-net side of a finger as its source.
        set segment [lsearch -exact $gates [net $drain]]
        set swapped 0
        if {$segment < 0} {
            set segment [lsearch -exact $gates [net $source]]
            set swapped 1
        }
        # switch finger: its gate on a gate net and a terminal on DRAIN
        set driven [lsearch -exact $gates [net $gate]]
        if {$kind eq "n" && $driven >= 0 && "drain" in [list [net $drain] [net $source]]} {
            if {[net $drain] ne "drain"} {
                lassign [list $source $drain] drain source
                set words [lreplace $words 1 3 $drain $gate $source]
            }
            dict incr counts sw$driven
            set tag ${driven}_[dict get $counts sw$driven]
            lappend out "vwd_$tag $drain wd_$tag 0" "vws_$tag $source ws_$tag 0"
            lappend out [join [lreplace $words 1 3 wd_$tag $gate ws_$tag] " "]
            lappend switches vwd_$tag vws_$tag
            continue
        }
        if {$segment < 0 || [net $gate] in $gates} {
            lappend out $line
            continue
        }
        if {$swapped} {
            lassign [list $source $drain] drain source
        }
        dict incr counts $segment$kind
        set index [dict get $counts $segment$kind]
        set tag ${segment}_${kind}_$index
        lappend out "vpd_$tag $drain pd_$tag 0" "vps_$tag $source ps_$tag 0"
        set nodes [expr {$swapped ? [list ps_$tag $gate pd_$tag] : [list pd_$tag $gate ps_$tag]}]
        lappend out [join [lreplace $words 1 3 {*}$nodes] " "]
        lappend probes vpd_$tag vps_$tag
    }
    if {![llength $probes]} {
        error "current: no last-stage finger found on the gate nets"
    }
    return [list [join $out \n] $probes $switches]
}

# The composed deck with the enables of the given code: the segments whose
# bit is clear have their EN source at 0.
proc ::current::code {text code} {
    if {![::classe::record::whole $code] || $code < 1 || $code > 7} {
        error "current: code $code is not 1 to 7"
    }
    set found [regexp -all -line -nocase {^ven[0-2]\s+en[0-2]\s+0\s+\S+\s*$} $text]
    if {$found != 3} {
        error "current: the composed deck has $found enable sources, expected 3"
    }
    set rules {}
    foreach bit {0 1 2} {
        if {!($code >> $bit & 1)} {
            set head [regexp -inline -line -nocase "^ven$bit\\s+en$bit\\s+0\\s+" $text]
            lappend rules [list "^ven$bit\\s+en$bit\\s+0\\s+\\S+\\s*\$" 1 [list "[lindex $head 0]0"]]
        }
    }
    return [::classe::spice::rewrite $text $rules]
}

# The composed deck with the wrdata line of its control block replaced by
# lines that write every branch current and the voltages of the given
# nodes, sixty to a file. The bench's own transient and settings stay, but
# KLU is taken out as for the loss budget's probed deck (design review,
# finding T31).
proc ::current::deck {text {nodes {}}} {
    set writes [list "wrdata currents.dat v(vdd) alli"]
    set index 0
    while {$index < [llength $nodes]} {
        set chunk [lrange $nodes $index [expr {$index + 59}]]
        lappend writes "wrdata nodes[expr {$index / 60}].dat [join [lmap node $chunk {string cat v(xdut. $node )}] { }]"
        incr index 60
    }
    return [::classe::spice::rewrite $text [list [list {^\s*option\s+klu\s*$} * {}] \
        [list {^\s*wrdata\s} 1 $writes]]]
}

# ----------------------------------------------------------------------------
# Gate straps
# ----------------------------------------------------------------------------
# The gate strap of a segment runs along the top of its switch, from 0.1 um
# to REACH above the fingers' top edge. Returns segment -> strap node -> x,
# and segment -> the strap's wire resistors that run more along it than
# across {first second ohms x_first x_second}.
proc ::current::straps {netlist positions top reach} {
    variable gates
    set nodes [dict create]
    set edges [dict create]
    foreach line [split $netlist \n] {
        if {![regexp -nocase {^r} $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 4 || ![string is double -strict [lindex $line 3]]} {
            error "current: unparsed resistor: $line"
        }
        lassign $line name first second ohms
        set segment [lsearch -exact $gates [net $first]]
        if {$segment < 0} {
            continue
        }
        set inside 1
        set places {}
        set heights {}
        foreach node [list $first $second] {
            lassign [::loss::split_node $node] - key
            set key [expr {$key eq "" ? [net $node] : $key}]
            if {![dict exists $positions $key]} {
                error "current: no position for node $node"
            }
            lassign [dict get $positions $key] x y
            lappend places $x
            lappend heights $y
            if {$y < $top + 0.1 || $y > $top + $reach} {
                set inside 0
            }
        }
        # Vias and drops into the strap run up and down, not along it.
        lassign $places one two
        lassign $heights low high
        if {$inside && abs($one - $two) > abs($low - $high)} {
            dict lappend edges $segment [list $first $second $ohms {*}$places]
            dict set nodes $segment $first [lindex $places 0]
            dict set nodes $segment $second [lindex $places 1]
        }
    }
    return [list $nodes $edges]
}

# Largest current along the strap: at each cut between two node columns,
# the sum over the wire resistors that cross it, left to right.
proc ::current::lateral {data edges first last} {
    set cuts {}
    set waves {}
    foreach edge $edges {
        lassign $edge a b ohms xa xb
        if {$xa == $xb} {
            continue
        }
        lappend cuts [expr {($xa + $xb) / 2.0}]
        set left  [lrange [node $data [expr {$xa < $xb ? $a : $b}]] $first [expr {$last - 1}]]
        set right [lrange [node $data [expr {$xa < $xb ? $b : $a}]] $first [expr {$last - 1}]]
        lappend waves [list [expr {min($xa, $xb)}] [expr {max($xa, $xb)}] \
            [lmap u $left v $right {expr {($u - $v) / $ohms}}]]
    }
    if {![llength $cuts]} {
        error "current: no wire resistor runs along the strap"
    }
    set count [expr {$last - $first}]
    set worst [list 0.0 0.0 {}]
    foreach cut [lsort -real -unique $cuts] {
        set crossing {}
        foreach wave $waves {
            lassign $wave low high values
            if {$low < $cut && $high > $cut} {
                lappend crossing $values
            }
        }
        set total [sum $crossing]
        set value [rms $total 0 $count]
        if {$value > [lindex $worst 0]} {
            set worst [list $value [peak $total 0 $count] $cut]
        }
    }
    return $worst
}

proc ::current::node {data node} {
    set name [string tolower "v(xdut.$node)"]
    if {![dict exists $data $name]} {
        error "current: no waveform of node $node"
    }
    return [dict get $data $name]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
proc ::current::rms {values first last} {
    return [expr {sqrt([::measure::mean_product $values $values $first $last])}]
}

proc ::current::peak {values first last} {
    set most 0.0
    foreach value [lrange $values $first [expr {$last - 1}]] {
        set most [expr {max($most, abs($value))}]
    }
    return $most
}

proc ::current::column {data pattern} {
    set names [lsearch -all -inline -glob [dict keys $data] $pattern]
    if {[llength $names] != 1} {
        error "current: [llength $names] vectors match $pattern"
    }
    return [dict get $data [lindex $names 0]]
}

# Sum of several waveforms, sample by sample.
proc ::current::sum {waves} {
    set total [lindex $waves 0]
    foreach wave [lrange $waves 1 end] {
        set total [lmap a $total b $wave {expr {$a + $b}}]
    }
    return $total
}

proc ::current::figures {data probes f0 {edges {}} {switches {}}} {
    set time [::measure::column $data time]
    lassign [::measure::window $time $f0 4] first last

    set rows {}
    set vdd [column $data vvdd#branch]
    lappend rows [list vdd_rail [rms $vdd $first $last] [peak $vdd $first $last]]

    foreach segment {0 1 2} {
        set drains {}
        foreach kind {n p} {
            foreach terminal {d s} {
                set worst_rms 0.0
                set worst_peak 0.0
                foreach probe [lsearch -all -inline -glob $probes vp${terminal}_${segment}_${kind}_*] {
                    set wave [column $data *$probe#branch]
                    if {$terminal eq "d"} {
                        lappend drains $wave
                    }
                    set worst_rms  [expr {max($worst_rms,  [rms $wave $first $last])}]
                    set worst_peak [expr {max($worst_peak, [peak $wave $first $last])}]
                }
                lappend rows [list ${kind}${terminal}_finger_$segment $worst_rms $worst_peak]
            }
        }
        set gate [sum $drains]
        lappend rows [list gate_$segment [rms $gate $first $last] [peak $gate $first $last]]
        if {[dict exists $edges $segment]} {
            lassign [lateral $data [dict get $edges $segment] $first $last] value most cut
            lappend rows [list strap_$segment $value $most [format "at x = %.1f um" $cut]]
        }
    }

    # switch fingers by segment, and their sums in the drain bus and the
    # source return
    if {[llength $switches]} {
        set sums [dict create d {} s {}]
        foreach segment {0 1 2} {
            foreach terminal {d s} name {sw_drain sw_source} {
                set worst_rms 0.0
                set worst_peak 0.0
                set found [lsearch -all -inline -glob $switches vw${terminal}_${segment}_*]
                if {![llength $found]} {
                    error "current: no switch finger probes of segment $segment"
                }
                foreach probe $found {
                    set wave [column $data *$probe#branch]
                    dict lappend sums $terminal $wave
                    set worst_rms  [expr {max($worst_rms,  [rms $wave $first $last])}]
                    set worst_peak [expr {max($worst_peak, [peak $wave $first $last])}]
                }
                lappend rows [list ${name}_$segment $worst_rms $worst_peak]
            }
        }
        foreach terminal {d s} name {drain_bus vss_spine} {
            set total [sum [dict get $sums $terminal]]
            lappend rows [list $name [rms $total $first $last] [peak $total $first $last]]
        }
    }
    return $rows
}

# Use of each rated row, in %, from its rms current: the rows with the
# rating's name and the use appended.
proc ::current::use {rows} {
    variable ratings
    set rated {}
    foreach row $rows {
        lassign $row name rms
        regsub {_[0-2]$} $name "" kind
        if {![dict exists $ratings $kind]} {
            continue
        }
        lassign [dict get $ratings $kind] factor rating
        if {![string is double -strict $rms] || $rms < 0} {
            error "current: row $name has no current"
        }
        lappend rated [list $name [expr {100.0 * $factor * 1e3 * $rms / $rating}]]
    }
    return $rated
}

# The row of the highest use, and the rows over their rating.
proc ::current::verdict {rated} {
    set worst {}
    set over {}
    foreach row $rated {
        lassign $row name percent
        if {$worst eq "" || $percent > [lindex $worst 1]} {
            set worst $row
        }
        if {$percent > 100.0} {
            lappend over $name
        }
    }
    return [list $worst $over]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
proc ::current::main {folder reach corner code settings} {
    variable root
    cd $root
    file mkdir $folder

    set sim [::loss::compose $folder $corner $settings]
    set composed [::loss::composed $sim $corner long]
    set init [file join $sim spice .spiceinit]

    set extracted [::classe::spice::slurp [file join $composed cells.spice]]
    set resext [file join $sim cells classe_pa rc flat.res.ext]
    set positions [::loss::positions $resext \
        [::loss::port_labels $extracted {VSS VDD DRAIN g0 g1 g2}]]
    set record [::classe::record::check [::classe::record::read designs/pa990.record.tcl]]
    lassign [straps $extracted $positions [::classe::record::value $record sw_wf] $reach] nodes edges
    foreach segment {0 1 2} {
        if {![dict exists $edges $segment]} {
            error "current: no gate strap found for segment $segment within $reach um of the switch"
        }
    }
    set names {}
    foreach segment [dict keys $nodes] {
        lappend names {*}[dict keys [dict get $nodes $segment]]
    }

    lassign [probe $extracted] netlist probes switches
    set deck [deck [code [::classe::spice::slurp [file join $composed run.sp]] $code] $names]
    set init [::classe::spice::init_lines $init]

    puts "running ngspice at code $code with [expr {[llength $probes] + [llength $switches]}] probes"
    set probed [file join $folder probed]
    file delete -force $probed
    ::classe::spice::run $probed $deck {} -init $init -files [list cells.spice $netlist]
    set data [::measure::load [file join $probed currents.dat]]
    foreach path [glob -nocomplain -directory $probed nodes*.dat] {
        set more [::measure::load $path]
        if {[dict get $more time] ne [dict get $data time]} {
            error "current: $path has another time axis"
        }
        set data [dict merge $data $more]
    }
    set rows [figures $data $probes 990e6 $edges $switches]

    # The probes must leave the circuit as it was: at code 7, the rail
    # current of the power bench's own run, without them, agrees within 2 %.
    if {$code == 7} {
        set plain [::measure::load [file join $composed power.dat]]
        lassign [::measure::window [::measure::column $plain time] 990e6 4] first last
        set check [rms [::measure::column $plain i(vvdd)] $first $last]
        set probed [lindex [lsearch -inline -index 0 $rows vdd_rail] 1]
        if {abs($probed - $check) > 0.02 * $check} {
            error [format "current: VDD rail %.3f mA rms with probes, %.3f mA in the power bench" \
                [expr {1e3 * $probed}] [expr {1e3 * $check}]]
        }
        puts [format "VDD rail without probes: %.3f mA rms" [expr {1e3 * $check}]]
    }
    set rated [use $rows]
    set lines {}
    foreach row $rows {
        lassign $row name rms peak where
        set found [lsearch -inline -index 0 $rated $name]
        set percent [expr {$found eq "" ? "" : [format "use %5.1f %%" [lindex $found 1]]}]
        lappend lines [string trimright [format "%-16s rms_ma = %8.3f  peak_ma = %8.3f  %-11s %s" \
            $name [expr {1e3 * $rms}] [expr {1e3 * $peak}] $percent $where]]
    }
    lassign [verdict $rated] worst over
    lappend lines [format "highest use: %s at %.1f %% of its rating" {*}$worst]
    if {[llength $over]} {
        lappend lines "over the rating: [join $over {, }]"
    }
    ::classe::spice::save [file join $folder currents.txt] [join $lines \n]\n
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : "build/currents"}]
    set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "ff_cold_high"}]
    set code   [expr {[llength $argv] > 2 ? [lindex $argv 2] : 7}]
    if {[catch {::current::main [file normalize $folder] $::current::reach $corner $code \
            [lrange $argv 3 end]} message]} {
        puts stderr $message
        exit 1
    }
}
