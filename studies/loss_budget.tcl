# ============================================================================
# loss_budget.tcl : where the supply power of the extracted stage goes
# ============================================================================
# tclsh studies/loss_budget.tcl [FOLDER [CORNER [NAME=VALUE ...]]]
# Run from the project root after `make views`. The power bench's own deck,
# as `signoff sim` composes it for CORNER at the record's duty, with the
# given parameters set as `signoff sim --at` sets them, is run again on the
# rc-extracted
# netlist with 0 V probes in the gate lead of every switch finger and in
# the supply lead of every PMOS, and with the channel current of every
# switch finger and the power of every resistor saved.

source [file join [file dirname [info script]] .. benches measure.tcl]
source [file join [file dirname [info script]] extraction_loss.tcl]

namespace eval ::budget {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable gates {g0 g1 g2}

    # gate levels that bound the switch phases, as fractions of the gate's
    # own high level
    variable low  0.1
    variable high 0.9

    # the parts must add up to the power bench's supply powers within this
    variable tolerance 0.01

    # VDD loads, by the net on the other side of a PMOS's supply lead
    variable roles {
        last     {^g([0-2])$}
        nand     {^d([0-2])s0$}
        stage    {^d([0-2])s([1-9])$}
        latch    {^l[abq]([0-2])p?$}
        buffer   {^inb[0-2]$}
        clear    {^(porx|pora|porb|clr)$}
    }
}

proc ::budget::net {node} {
    return [string tolower [lindex [::loss::split_node $node] 0]]
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
# Role of a PMOS from the net its supply lead serves, with the segment and
# stage where they apply.
proc ::budget::role {other} {
    variable roles
    foreach {role pattern} $roles {
        if {[regexp $pattern $other -> segment stage]} {
            switch -- $role {
                stage   { return "stage$stage" }
                last    { return last }
                default { return $role }
            }
        }
    }
    error "budget: a PMOS supplies net $other, which has no role"
}

# The netlist with the probes in place. Returns the netlist, the switch
# fingers {segment device drain source body}, the gate probes by segment,
# the supply probes by role, the wire resistors and the MIM units.
proc ::budget::probe {netlist} {
    variable gates
    set out {}
    set fingers {}
    set gate_probes [dict create]
    set supply_probes [dict create]
    set wires {}
    set mims {}
    set count 0
    set number 0
    foreach line [split $netlist \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set letter [string tolower [string index [lindex $words 0] 0]]
        if {$letter eq "r" && [string match -nocase rw* [lindex $words 0]]} {
            lappend wires [list [lindex $words 0] [lindex $words 1] [lindex $words 2]]
        }
        if {$letter ne "x"} {
            lappend out $line
            continue
        }
        if {[llength $words] >= 4 && [lindex $words 3] eq "cap_cmim"} {
            lappend mims [lindex $words 0]
            lappend out $line
            continue
        }
        if {[llength $words] < 6} {
            error "budget: netlist line $number: unparsed device: $line"
        }
        lassign $words name drain gate source body model
        if {![regexp {^sg13_hv_([np])mos$} $model -> kind]} {
            lappend out $line
            continue
        }
        incr count

        # switch finger: gate on a gate net and a terminal on DRAIN
        set segment [lsearch -exact $gates [net $gate]]
        if {$kind eq "n" && $segment >= 0 && "drain" in [list [net $drain] [net $source]]} {
            set probe vg_${segment}_$count
            lappend out "$probe $gate pg_$count 0"
            lappend out [join [lreplace $words 2 2 pg_$count] " "]
            dict lappend gate_probes $segment $probe
            if {[net $drain] ne "drain"} {
                lassign [list $source $drain] drain source
            }
            lappend fingers [list $segment $name $drain $source $body]
            continue
        }

        # PMOS supply lead; Magic may list the VDD side as either terminal
        if {$kind eq "p" && "vdd" in [list [net $drain] [net $source]]} {
            set supply [expr {[net $source] eq "vdd" ? 3 : 1}]
            set other [net [lindex $words [expr {4 - $supply}]]]
            set role [role $other]
            set probe vs_${role}_$count
            lappend out "$probe [lindex $words $supply] ps_$count 0"
            lappend out [join [lreplace $words $supply $supply ps_$count] " "]
            dict lappend supply_probes $role $probe
            continue
        }
        lappend out $line
    }
    foreach segment {0 1 2} {
        if {![dict exists $gate_probes $segment]} {
            error "budget: no switch finger found on gate net g$segment"
        }
    }
    if {![dict size $supply_probes]} {
        error "budget: no PMOS found on VDD"
    }
    if {![llength $wires]} {
        error "budget: no wire resistor in the netlist; the bench needs the rc extraction"
    }
    return [list [join $out \n] $fingers $gate_probes $supply_probes $wires $mims]
}

# Wire resistors by net group, as the extraction-loss study groups them.
proc ::budget::wire_groups {wires positions top} {
    set groups [dict create]
    foreach wire $wires {
        lassign $wire name first second
        set found ""
        foreach group {drain source ground gates vdd output} {
            if {[::loss::shorted [list $group] $first $second $positions $top]} {
                set found $group
                break
            }
        }
        if {$found eq ""} {
            set found logic
        }
        dict lappend groups $found $name
    }
    return $groups
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Top-level node of a node of the macro. The macro's ports stand for the
# bench's nodes, and VSS is the bench's ground.
proc ::budget::node {name} {
    set ports {IN in EN0 en0 EN1 en1 EN2 en2 VDD vdd VSS 0 DRAIN drain TANK tank RFOUT rfout}
    if {[dict exists $ports $name]} {
        return "v([dict get $ports $name])"
    }
    return "v(xdut.[string tolower $name])"
}

# Control lines that save what the split needs, sum it into a few vectors
# and write those. Returns the lines and the names of the written vectors.
proc ::budget::control {fingers gate_probes supply_probes groups mims} {
    set saves {}
    set lets {}

    foreach finger $fingers {
        lassign $finger segment name drain source body
        set device "@n.xdut.[string tolower $name].nsg13_hv_nmos"
        lappend saves $device\[ids\] $device\[idb\] $device\[isb\] \
            [node $drain] [node $source] [node $body]
    }
    foreach segment {0 1 2} {
        lappend lets "let psw$segment = 0" "let isw$segment = 0" "let ig$segment = 0" \
            "let pg$segment = 0"
    }
    foreach finger $fingers {
        lassign $finger segment name drain source body
        set device "@n.xdut.[string tolower $name].nsg13_hv_nmos"
        set d [node $drain]
        set s [node $source]
        set b [node $body]
        lappend lets "let psw$segment = psw$segment + ($d - $s) * $device\[ids\]\
            + ($d - $b) * $device\[idb\] + ($s - $b) * $device\[isb\]"
        lappend lets "let isw$segment = isw$segment + $device\[ids\]"
    }
    # Power that enters a finger through its gate: the gate-to-drain
    # capacitance hands part of it to the channel.
    dict for {segment probes} $gate_probes {
        foreach probe $probes {
            regsub {^vg_[0-2]_} $probe pg_ node
            lappend saves "i(v.xdut.$probe)" "v(xdut.$node)"
            lappend lets "let ig$segment = ig$segment + i(v.xdut.$probe)" \
                "let pg$segment = pg$segment + v(xdut.$node) * i(v.xdut.$probe)"
        }
    }
    set written {}
    dict for {role probes} $supply_probes {
        lappend lets "let isup_$role = 0"
        foreach probe $probes {
            lappend saves "i(v.xdut.$probe)"
            lappend lets "let isup_$role = isup_$role + i(v.xdut.$probe)"
        }
        lappend written isup_$role
    }
    dict for {group names} $groups {
        lappend lets "let pw_$group = 0"
        foreach name $names {
            set vector "@r.xdut.[string tolower $name]\[p\]"
            lappend saves $vector
            lappend lets "let pw_$group = pw_$group + $vector"
        }
        lappend written pw_$group
    }
    lappend lets "let pmim = 0"
    foreach name $mims {
        set vector "@r.xdut.[string tolower $name].r1\[p\]"
        lappend saves $vector
        lappend lets "let pmim = pmim + $vector"
    }
    foreach {name vector} {plsh @r.xlsh.rind[p] pls @r.xls.rind[p]} {
        lappend saves $vector
        lappend lets "let $name = $vector"
    }

    set bench {v(drain) v(rfout) i(vvcc) i(vvdd) i(vin) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(vcc) v(vdd)}
    lappend saves {*}$bench
    set written [concat $bench psw0 psw1 psw2 isw0 isw1 isw2 ig0 ig1 ig2 pg0 pg1 pg2 \
        $written pmim plsh pls]

    set lines {}
    for {set index 0} {$index < [llength $saves]} {incr index 40} {
        lappend lines "save [join [lrange $saves $index [expr {$index + 39}]] { }]"
    }
    return [list $lines $lets $written]
}

# The composed deck with the save lines before its transient, and the
# sums and one write after it in place of the bench's own write. The probed
# deck runs on the default solver, because with KLU its transient stopped
# on a time step too small (design review, finding T31).
proc ::budget::deck {text saves lets written} {
    return [::classe::spice::rewrite $text [list \
        [list {^\s*option\s+klu\s*$} * {}] \
        [list {^\s*tran\s} 1 [concat $saves & $lets]] \
        [list {^\s*linearize\y} * [list "linearize [join $written { }]"]] \
        [list {^\s*wrdata\s} 1 [list "wrdata loss.dat [join $written { }]"]]]]
}

# ----------------------------------------------------------------------------
# Split
# ----------------------------------------------------------------------------
# Switch power of one segment by phase, from its gate: conduction above
# HIGH of the gate's own high level, off below LOW, and turn-on or turn-off
# between them by the direction of the gate. Means over [first, last).
proc ::budget::phases {gate power first last} {
    variable low
    variable high
    set level [tcl::mathfunc::max {*}[lrange $gate $first [expr {$last - 1}]]]
    if {!($level > 0)} {
        error "budget: the gate never rises"
    }
    set sums [dict create conduction 0.0 turn_on 0.0 turn_off 0.0 off 0.0]
    set end [expr {[llength $gate] - 1}]
    for {set index $first} {$index < $last} {incr index} {
        set value [lindex $gate $index]
        if {$value >= $high * $level} {
            set phase conduction
        } elseif {$value <= $low * $level} {
            set phase off
        } else {
            set before [lindex $gate [expr {max($index - 1, 0)}]]
            set after  [lindex $gate [expr {min($index + 1, $end)}]]
            set phase [expr {$after >= $before ? "turn_on" : "turn_off"}]
        }
        dict set sums $phase [expr {[dict get $sums $phase] + [lindex $power $index]}]
    }
    set count [expr {$last - $first}]
    dict for {phase sum} $sums {
        dict set sums $phase [expr {$sum / $count}]
    }
    return $sums
}

# Value of WAVE where GATE last crosses the given share of its high level
# in the given direction (rising or falling) inside the window,
# interpolated.
proc ::budget::at_crossing {gate wave share direction first last} {
    set level [tcl::mathfunc::max {*}[lrange $gate $first [expr {$last - 1}]]]
    set half [expr {$share * $level}]
    for {set index [expr {$last - 1}]} {$index > $first} {incr index -1} {
        set a [lindex $gate [expr {$index - 1}]]
        set b [lindex $gate $index]
        if {($direction eq "rising" && $a < $half && $b >= $half)
                || ($direction eq "falling" && $a > $half && $b <= $half)} {
            set part [expr {($half - $a) / ($b - $a)}]
            set u [lindex $wave [expr {$index - 1}]]
            set v [lindex $wave $index]
            return [expr {$u + $part * ($v - $u)}]
        }
    }
    error "budget: no $direction edge of the gate in the window"
}

proc ::budget::summed {data names} {
    set total [::measure::column $data [lindex $names 0]]
    foreach name [lrange $names 1 end] {
        set total [lmap a $total b [::measure::column $data $name] {expr {$a + $b}}]
    }
    return $total
}

proc ::budget::mean_of {data name first last} {
    return [::measure::mean [::measure::column $data $name] $first $last]
}

# The split from the written waveforms. Returns the P_VCC and P_VDD parts
# {name watts}, the supply powers and the edge figures.
proc ::budget::parts {data f0 load} {
    variable tolerance
    set time [::measure::column $data time]
    lassign [::measure::window $time $f0 4] first last
    set powers [::measure::powers $data $load $f0 $first $last]
    dict with powers {}
    if {!($pvcc > 0) || !($pvdd > 0)} {
        error "budget: supply power is not positive"
    }

    # VCC
    set vcc_parts [list \
        output      $pout \
        harmonics   [expr {$pload - $pout}] \
        L_SH        [mean_of $data plsh $first $last] \
        L_s         [mean_of $data pls $first $last]]
    set phases [dict create conduction 0.0 turn_on 0.0 turn_off 0.0 off 0.0]
    foreach segment {0 1 2} {
        set gate [::measure::column $data v(xdut.g$segment)]
        dict for {phase value} [phases $gate [::measure::column $data psw$segment] $first $last] {
            dict set phases $phase [expr {[dict get $phases $phase] + $value}]
        }
    }
    foreach phase {conduction turn_on turn_off off} {
        lappend vcc_parts switch_$phase [dict get $phases $phase]
    }

    # The switch's channel also burns what its gate takes in, which the
    # VDD split counts with the gate charge, so it comes off here.
    set gate_fed 0.0
    foreach segment {0 1 2} {
        set gate_fed [expr {$gate_fed + [mean_of $data pg$segment $first $last]}]
    }
    lappend vcc_parts switch_fed_by_gate [expr {-$gate_fed}]
    foreach group {drain source output} {
        lappend vcc_parts wiring_$group [mean_of $data pw_$group $first $last]
    }
    lappend vcc_parts mim [mean_of $data pmim $first $last]

    # VDD, by the load each PMOS supply lead serves
    set vdd [mean_of $data v(vdd) $first $last]
    set charge 0.0
    foreach segment {0 1 2} {
        set positive [lmap value [::measure::column $data ig$segment] {expr {max($value, 0.0)}}]
        set charge [expr {$charge + [::measure::mean $positive $first $last]}]
    }
    set gates [expr {$vdd * $charge}]
    set vdd_parts [list switch_gates $gates]
    set roles [lsort -decreasing [lmap name [dict keys $data] {
        expr {[regexp {^isup_(.*)$} $name -> role] ? $role : [continue]}}]]
    set roles [concat last [lsearch -all -inline -not -exact $roles last]]
    foreach required {last nand latch buffer} {
        if {$required ni $roles} {
            error "budget: no supply current of the $required devices"
        }
    }
    foreach role $roles {
        set power [expr {$vdd * [mean_of $data isup_$role $first $last]}]
        if {$role eq "last"} {
            set power [expr {$power - $gates}]
            set role last_rest
        }
        lappend vdd_parts $role $power
    }

    # drain voltage and switch current as the widest segment's gate enters
    # its turn-on and its turn-off
    variable low
    variable high
    set widest [::measure::column $data v(xdut.g2)]
    set figures [dict create pvcc $pvcc pvdd $pvdd pin $pin \
        vdrain_turn_on [at_crossing $widest [::measure::column $data v(drain)] \
            $low rising $first $last] \
        iswitch_turn_off [at_crossing $widest [summed $data {isw0 isw1 isw2}] \
            $high falling $first $last]]
    foreach {name parts supply} [list vcc $vcc_parts $pvcc vdd $vdd_parts $pvdd] {
        set total 0.0
        foreach {part value} $parts {
            set total [expr {$total + $value}]
        }
        dict set figures ${name}_sum $total
        dict set figures ${name}_error [expr {($total - $supply) / $supply}]
    }
    return [list $vcc_parts $vdd_parts $figures]
}

# The parts must add up to the supply powers of the power bench's own run.
proc ::budget::check {figures bench} {
    variable tolerance
    foreach {name key} {vcc pvcc_mw vdd pvdd_mw} {
        set supply [expr {1e-3 * [dict get $bench $key]}]
        set total [dict get $figures ${name}_sum]
        if {abs($total - $supply) > $tolerance * $supply} {
            error [format "budget: the %s parts add up to %.3f mW, the power bench draws %.3f mW (%+.2f %%)" \
                [string toupper $name] [expr {1e3 * $total}] [expr {1e3 * $supply}] \
                [expr {100.0 * ($total - $supply) / $supply}]]
        }
    }
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
proc ::budget::table {title parts supply} {
    set lines [list $title]
    foreach {part value} $parts {
        lappend lines [format "  %-22s %8.3f mW  %6.2f %%" $part [expr {1e3 * $value}] \
            [expr {100.0 * $value / $supply}]]
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
proc ::budget::main {folder corner settings} {
    variable root
    cd $root
    file mkdir $folder

    set sim [::loss::compose $folder $corner $settings]
    set composed [::loss::composed $sim $corner nominal]

    set extracted [::classe::spice::slurp [file join $composed cells.spice]]
    set resext [file join $sim cells classe_pa rc flat.res.ext]
    set positions [::loss::positions $resext \
        [::loss::port_labels $extracted {IN EN0 EN1 EN2 VDD VSS DRAIN TANK RFOUT}]]
    set record [::classe::record::check [::classe::record::read designs/pa990.record.tcl]]
    set top [::classe::record::value $record sw_wf]

    lassign [probe $extracted] netlist fingers gate_probes supply_probes wires mims
    set groups [wire_groups $wires $positions $top]
    lassign [control $fingers $gate_probes $supply_probes $groups $mims] saves lets written
    set deck [deck [::classe::spice::slurp [file join $composed run.sp]] $saves $lets $written]\n
    set init [::classe::spice::init_lines [file join $sim spice .spiceinit]]

    puts "running ngspice with [llength $fingers] switch fingers and [llength $wires] wire resistors"
    set probed [file join $folder probed]
    file delete -force $probed
    ::classe::spice::run $probed $deck {} -init $init -files [list cells.spice $netlist\n]

    set post [file join $composed post.log]
    set bench [::classe::spice::values [::classe::spice::slurp $post] {pvcc_mw pvdd_mw} $post 1]

    lassign [parts [::measure::load [file join $probed loss.dat]] 990e6 50] vcc vdd figures
    set lines [table "P_VCC [format %.3f [dict get $bench pvcc_mw]] mW (power bench)" $vcc \
        [expr {1e-3 * [dict get $bench pvcc_mw]}]]
    lappend lines [format "  %-22s %8.3f mW  %+6.2f %%" "sum of the parts" \
        [expr {1e3 * [dict get $figures vcc_sum]}] \
        [expr {100.0 * ([dict get $figures vcc_sum] / (1e-3 * [dict get $bench pvcc_mw]) - 1)}]]
    lappend lines {*}[table "P_VDD [format %.3f [dict get $bench pvdd_mw]] mW (power bench)" $vdd \
        [expr {1e-3 * [dict get $bench pvdd_mw]}]]
    lappend lines [format "  %-22s %8.3f mW  %+6.2f %%" "sum of the parts" \
        [expr {1e3 * [dict get $figures vdd_sum]}] \
        [expr {100.0 * ([dict get $figures vdd_sum] / (1e-3 * [dict get $bench pvdd_mw]) - 1)}]]
    lappend lines [format "drain voltage at turn-on (segment 2 gate at 10 %%)   %.3f V" \
        [dict get $figures vdrain_turn_on]]
    lappend lines [format "switch current at turn-off (segment 2 gate at 90 %%)  %.2f mA" \
        [expr {1e3 * [dict get $figures iswitch_turn_off]}]]
    lappend lines [format "probed run: P_VCC %.3f mW, P_VDD %.3f mW" \
        [expr {1e3 * [dict get $figures pvcc]}] [expr {1e3 * [dict get $figures pvdd]}]]
    ::classe::spice::save [file join $folder budget.txt] [join $lines \n]\n
    puts [join $lines \n]
    check $figures $bench
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : "build/study/loss_budget"}]
    set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "ss_hot_low"}]
    if {[catch {::budget::main [file normalize $folder] $corner [lrange $argv 2 end]} message]} {
        puts stderr $message
        exit 1
    }
}
