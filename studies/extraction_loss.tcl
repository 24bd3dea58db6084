# ============================================================================
# extraction_loss.tcl : power-bench losses by netlist and net group
# ============================================================================
# tclsh studies/extraction_loss.tcl [FOLDER]
# Run from the project root after `make views`. Each netlist is simulated by
# `signoff sim` with the sign-off corners, so the figures match a sign-off
# run of the same netlist.

lappend auto_path [file join [file dirname [file normalize [info script]]] .. sizer]
package require classe

namespace eval ::loss {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # The upper source band ends 6.3 um above the top of the switch fingers,
    # so VSS metal up to there belongs to the switch source.
    variable band_reach 6.3

    # Net groups. The logic group holds every net that no other group names.
    variable groups {
        drain   {DRAIN}
        source  {VSS}
        ground  {VSS}
        gates   {g0 g1 g2}
        vdd     {VDD}
        output  {TANK RFOUT}
        logic   {}
    }
}

# ----------------------------------------------------------------------------
# Extracted netlist and node positions
# ----------------------------------------------------------------------------
# Node name in the netlist -> x and y in um. Magic's resistance file names a node
# label7x.t238 where the netlist has VSS__label7xt238, and the bare port node
# VSS where the file has label7x, so both spellings are keyed.
proc ::loss::positions {resext ports} {
    set text [::classe::spice::slurp $resext]
    set lines [split $text \n]
    if {![regexp {^scale\s+\S+\s+\S+\s+(\S+)} [lindex $lines 0] -> lambda]
            || ![string is double -strict $lambda]} {
        error "loss: $resext: no scale line"
    }
    set unit [expr {$lambda / 100.0}]
    set found [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![string match "rnode *" $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 7
                || ![string is double -strict [lindex $line 4]]
                || ![string is double -strict [lindex $line 5]]} {
            error "loss: $resext line $number: unparsed node: $line"
        }
        set name [lindex $line 1]
        dict set found [string map {. ""} $name] \
            [list [expr {[lindex $line 4] * $unit}] [expr {[lindex $line 5] * $unit}]]
    }
    if {![dict size $found]} {
        error "loss: $resext holds no nodes"
    }
    dict for {port label} $ports {
        if {[dict exists $found $label]} {
            dict set found $port [dict get $found $label]
        }
    }
    return $found
}

# Port name -> Magic's label node. The sign-off netlist names each piece of
# a labelled net NET__labelNx..., which gives the pairs. Magic's own port
# order is not the schematic's.
proc ::loss::port_labels {netlist ports} {
    set map [dict create]
    foreach {- net label} [regexp -all -inline {(\w+)__(label\d+x)} $netlist] {
        foreach port $ports {
            if {[string equal -nocase $port $net]} {
                if {[dict exists $map $port] && [dict get $map $port] ne $label} {
                    error "loss: port $port has pieces of $label and [dict get $map $port]"
                }
                dict set map $port $label
            }
        }
    }
    return $map
}

proc ::loss::split_node {node} {
    set at [string first __ $node]
    if {$at < 0} {
        return [list $node ""]
    }
    return [list [string range $node 0 [expr {$at - 1}]] [string range $node [expr {$at + 2}] end]]
}

# The power bench composed by signoff sim for one corner in FOLDER/sim,
# with the given NAME=VALUE settings as `signoff sim --at` takes them.
# signoff sim exits non-zero when a row is missed at this corner, so its
# status says nothing here. A run that did not finish leaves no composed
# deck, which the reads that follow refuse. Returns the sim folder.
proc ::loss::compose {folder corner settings} {
    puts "composing the power bench at $corner [join $settings { }]"
    set sim [file join $folder sim]
    file delete -force $sim
    set at {}
    foreach setting $settings {
        lappend at --at $setting
    }
    catch {exec signoff sim signoff/classe_pa.toml power --corner $corner --samples 0 {*}$at \
        --out $sim >@ stdout 2>@ stderr}
    return $sim
}

# The composed run of the corner at the given duty (nominal or long) that
# signoff sim left, whatever parameters its name carries. The runs of the
# inductor-end row (lsh_scale swept) are left out.
proc ::loss::composed {sim corner duty} {
    set found {}
    foreach path [glob -nocomplain -type d -directory [file join $sim spec power] ${corner}*] {
        set name [file tail $path]
        set long [string match *duty_shift_1* $name]
        if {$long == ($duty eq "long") && [regexp "^${corner}(_|\$)" $name]
                && ![regexp {_sample_|_lsh_scale_} $name] && ![regexp "^${corner}_(wcs|bcs)" $name]} {
            lappend found $path
        }
    }
    if {[llength $found] != 1} {
        error "loss: [llength $found] composed runs of $corner at the $duty duty in $sim"
    }
    return [lindex $found 0]
}

# ----------------------------------------------------------------------------
# Shorting one group
# ----------------------------------------------------------------------------
# Every wire resistor whose two nodes are on the group's nets (and in its
# part of VSS) is dropped and its nodes merged, so the group's metal has no
# resistance while every capacitance stays where Magic put it.
proc ::loss::member {group node} {
    variable groups
    lassign [split_node $node] net
    if {$group eq "logic"} {
        foreach {name nets} $groups {
            if {[lsearch -exact -nocase $nets $net] >= 0} {
                return 0
            }
        }
        return 1
    }
    return [expr {[lsearch -exact -nocase [dict get $groups $group] $net] >= 0}]
}

proc ::loss::height {node positions} {
    lassign [split_node $node] net key
    set name [expr {$key eq "" ? $net : $key}]
    if {![dict exists $positions $name]} {
        error "loss: no position for node $node"
    }
    return [lindex [dict get $positions $name] 1]
}

# A resistor is in a group when both its nodes are. VSS is split between
# the switch source and the rest by the resistor's middle, because Magic
# joins far-apart nodes of one plate by a single resistor.
proc ::loss::shorted {groups first second positions top} {
    variable band_reach
    foreach group $groups {
        if {![member $group $first] || ![member $group $second]} {
            continue
        }
        if {$group ni {source ground}} {
            return 1
        }
        set middle [expr {([height $first $positions] + [height $second $positions]) / 2.0}]
        set inside [expr {$middle <= $top + $band_reach}]
        if {$inside == ($group eq "source")} {
            return 1
        }
    }
    return 0
}

proc ::loss::find {parents node} {
    upvar 1 $parents parent
    while {[info exists parent($node)] && $parent($node) ne $node} {
        set node $parent($node)
    }
    return $node
}

proc ::loss::short {netlist groups positions top} {
    set lines [split $netlist \n]
    array set parent {}
    set kept {}
    set dropped 0
    set number 0
    foreach line $lines {
        incr number
        if {[regexp -nocase {^r} $line]} {
            if {[catch {llength $line} count] || $count != 4
                    || ![string is double -strict [lindex $line 3]]} {
                error "loss: netlist line $number: unparsed resistor: $line"
            }
            lassign $line name first second
            if {[shorted $groups $first $second $positions $top]} {
                set one [find parent $first]
                set two [find parent $second]
                # The bare net name wins, so ports and probes keep their nodes.
                if {[lindex [split_node $two] 1] eq ""} {
                    set parent($one) $two
                } else {
                    set parent($two) $one
                }
                incr dropped
                continue
            }
        }
        lappend kept $line
    }

    set out {}
    foreach line $kept {
        if {[regexp -nocase {^[rcx]} $line]} {
            set words [regexp -all -inline {\S+} $line]
            for {set index 1} {$index < [llength $words]} {incr index} {
                set node [lindex $words $index]
                if {[string first = $node] >= 0} {
                    break
                }
                lset words $index [find parent $node]
            }
            set line [join $words " "]
            if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s} $line -> one two] && $one eq $two} {
                continue
            }
        }
        lappend out $line
    }
    return [list [join $out \n] $dropped]
}

# ----------------------------------------------------------------------------
# Study configurations
# ----------------------------------------------------------------------------
# One sign-off configuration a netlist, each with its own name, so that the
# runs of two netlists never share a folder. Each is the project's own
# configuration with its name, parasitics and extracted netlist changed.
proc ::loss::config {folder variant parasitics {extracted ""} {base signoff/classe_pa.toml}} {
    set lines [list "# Generated by studies/extraction_loss.tcl from $base; do not edit" \
        "name = \"study-$variant\""]
    set tables 0
    set changed 0
    foreach line [split [::classe::spice::slurp $base] \n] {
        if {[regexp {^\s*\[} $line]} {
            incr tables
        }
        if {!$tables && [regexp {^\s*name\s*=} $line]} {
            continue
        }
        if {[regexp {^\s*parasitics\s*=} $line]} {
            lappend lines "parasitics = \"$parasitics\""
            if {$extracted ne ""} {
                lappend lines "extracted  = \"$extracted\""
            }
            incr changed
            continue
        }
        lappend lines $line
    }
    if {$changed != 1} {
        error "loss: $base: expected one parasitics line, found $changed"
    }
    set path [file join $folder $variant.toml]
    ::classe::spice::save $path [join $lines \n]\n
    return $path
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# jobs: {variant config options} ...; at most WIDTH run at once through
# the tool's pool. signoff sim exits non-zero when a row is missed, so its
# status says nothing here. A run that did not finish leaves no figures,
# which ::loss::figures refuses.
proc ::loss::run_all {jobs width logs} {
    variable root
    set tasks {}
    foreach job $jobs {
        lassign $job variant config options

        # a folder left by an earlier run must not stand in for this one
        file delete -force [file join build signoff study-$variant.sim.power] [file join $logs $variant]
        lappend tasks [dict create folder [file join $logs $variant] \
            argv [list signoff sim [file normalize $config] power {*}$options]]
    }
    set command [list [info nameofexecutable] [file join $root sizer workers.tcl] command]
    foreach job $jobs result [::classe::workers::run $tasks $width $command "signoff sim"] {
        if {[dict exists $result error]} {
            error "loss: [lindex $job 0]: [dict get $result error]"
        }
    }
}

# Figures of one run, as benches/measure.tcl printed them.
proc ::loss::figures {variant folder} {
    variable root
    set path [file join $root build signoff study-$variant.sim.power spec power $folder post.log]
    return [::classe::spice::values [::classe::spice::slurp $path] \
        {pout_dbm drain_eff_pct pae_pct vdrain_peak pvcc_mw pvdd_mw gate_high_pct gate_fall_ps} $path 1]
}

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
proc ::loss::list_table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

proc ::loss::netlist_table {results corners} {
    set rows {}
    foreach variant {schematic c rc} label {Schematic {C only} {R and C}} {
        foreach corner $corners {
            set nominal [dict get $results $variant $corner]
            set long    [dict get $results $variant ${corner}_duty_shift_1]
            lappend rows [list $label $corner \
                [format %.1f [dict get $nominal pae_pct]] \
                [format %.1f [dict get $nominal drain_eff_pct]] \
                [format %.2f [dict get $nominal pout_dbm]] \
                [format %.2f [dict get $nominal vdrain_peak]] \
                [format %.2f [dict get $long vdrain_peak]] \
                [format %.1f [dict get $nominal pvcc_mw]] \
                [format %.1f [dict get $nominal pvdd_mw]] \
                [format %.1f [dict get $nominal gate_high_pct]] \
                [format %.0f [dict get $nominal gate_fall_ps]]]
        }
    }
    return [list_table {Netlist Corner {PAE (%)} {Drain eff. (%)} {P_out (dBm)} \
        {Peak (V)} {Peak, long duty (V)} {P_VCC (mW)} {P_VDD (mW)} {Gate high (%)} {Gate fall (ps)}} $rows]
}

proc ::loss::group_table {results corner shorted} {
    set rc [dict get $results rc $corner]
    set c  [dict get $results c $corner]
    set pae_loss [expr {[dict get $c pae_pct] - [dict get $rc pae_pct]}]
    set rows {}
    foreach variant [concat rc [lmap group $shorted {string cat rc-$group}] rc-all c] {
        set figures [dict get $results $variant $corner]
        set pae [expr {[dict get $figures pae_pct] - [dict get $rc pae_pct]}]
        set eff [expr {[dict get $figures drain_eff_pct] - [dict get $rc drain_eff_pct]}]
        lappend rows [list $variant \
            [format %.2f [dict get $figures pae_pct]] [format %+.2f $pae] \
            [format %.0f [expr {100.0 * $pae / $pae_loss}]] \
            [format %.2f [dict get $figures drain_eff_pct]] [format %+.2f $eff] \
            [format %.2f [dict get $figures pout_dbm]] \
            [format %.1f [dict get $figures pvdd_mw]] \
            [format %.1f [dict get $figures gate_high_pct]] \
            [format %.0f [dict get $figures gate_fall_ps]]]
    }
    return [list_table {Netlist {PAE (%)} {PAE gained} {Share of rc PAE loss (%)} \
        {Drain eff. (%)} {Drain eff. gained} {P_out (dBm)} {P_VDD (mW)} {Gate high (%)} {Gate fall (ps)}} $rows]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
proc ::loss::main {folder width} {
    variable root
    variable groups
    cd $root
    set record [::classe::record::check [::classe::record::read designs/pa990.record.tcl]]
    set top [::classe::record::value $record sw_wf]
    file mkdir $folder [file join $folder logs]

    puts "extracting"
    exec signoff extract signoff/classe_pa.toml classe_pa >@ stdout 2>@ stderr
    set magic [file join build signoff classe_pa.extract.classe_pa cells classe_pa rc]
    set ports {IN EN0 EN1 EN2 VDD VSS DRAIN TANK RFOUT}
    set netlist [::classe::spice::slurp build/extracted/classe_pa.spice]
    set positions [positions [file join $magic flat.res.ext] [port_labels $netlist $ports]]

    set limits [::classe::switch::limits signoff/classe_pa.limits.toml]
    set corners [lmap corner [dict get $limits corners] {dict get $corner name}]
    set study ss_hot_low
    set shorted [lmap {name nets} $groups {set name}]
    set jobs {}
    lappend jobs [list schematic [config $folder schematic c] {--schematic --samples 0}]
    lappend jobs [list c  [config $folder c  c]  {--samples 0}]
    lappend jobs [list rc [config $folder rc rc] {--samples 0}]
    foreach group [concat $shorted all] {
        set chosen [expr {$group eq "all" ? $shorted : [list $group]}]
        lassign [short $netlist $chosen $positions $top] text dropped
        if {!$dropped} {
            error "loss: group $group has no wire resistor to short"
        }
        puts [format "group %-7s %5d resistors shorted" $group $dropped]
        set path [file join $folder rc-$group.spice]
        ::classe::spice::save $path $text\n
        lappend jobs [list rc-$group [config $folder rc-$group rc $path] [list --samples 0 --corner $study]]
    }
    run_all $jobs $width [file join $folder logs]

    set results [dict create]
    foreach job $jobs {
        set variant [lindex $job 0]
        foreach corner [expr {[string match rc-* $variant] ? [list $study] : $corners}] {
            foreach run [list $corner ${corner}_duty_shift_1] {
                dict set results $variant $run [figures $variant $run]
            }
        }
    }

    set text "[netlist_table $results $corners]\n\n[group_table $results $study $shorted]\n"
    ::classe::spice::save [file join $folder extraction_loss.rst] $text
    puts $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : "build/study"}]
    set width  [expr {[llength $argv] > 1 ? [lindex $argv 1] : 3}]
    if {[catch {::loss::main [file normalize $folder] $width} message]} {
        puts stderr $message
        exit 1
    }
}
