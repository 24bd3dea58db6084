# ============================================================================
# driver.tcl : gate-driver chains of the switch segments
# ============================================================================

namespace eval ::classe::driver {
    variable pi       [expr {acos(-1)}]
    variable here     [file dirname [file normalize [info script]]]

    # chain
    variable first    0.7
    variable ratio    1.5
    variable nand     0.75
    variable widest   3.0
    variable lengths  {n 0.45 p 0.40}

    # ranked candidates whose smaller segments are tried
    variable tries    12

    # candidate grid: inverter count, taper, last-stage P/N ratio and the
    # NAND's width, which sets the load on IN
    variable counts   {1 3 5}
    variable tapers {
        1 {8 12 16 24}
        3 {2.5 3 3.5 4 4.5 5}
        5 {2 2.4 2.8 3.2 3.6}
    }
    variable ratios   {0.4 0.5 0.6 0.8 1.0 1.25}
    variable firsts   {0.7 1.4 2.8 5.6}

    # limits at the sizing corner
    variable gate_min 95.0
    variable fall_max 100.0
    variable duty_min 0.0

    # bench
    variable f0       990e6
    variable edge     20e-12
    variable periods  8
    variable timing   6
    variable samples  64
}

# ----------------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------------
# Total width near the target, split into fingers of at most the widest
# finger. The finger is rounded up to 10 nm, so that the fingers routine of
# devices.tcl finds the same finger count again.
proc ::classe::driver::width {target {widest {}}} {
    if {$widest eq ""} {
        set widest $::classe::driver::widest
    }
    set count [expr {max(1, int(ceil($target / $widest - 1e-9)))}]
    set finger [expr {min($widest, ceil(double($target) / $count * 100 - 1e-6) / 100.0)}]
    set total [string trimright [string trimright [format %.2f [expr {$count * $finger}]] 0] .]
    if {[::classe::devices::fingers $total $widest] != $count} {
        error "driver: width $total um does not keep $count fingers"
    }
    return $total
}

# Stage widths from the NAND up, each taper times the one before. The
# inverters before the last have the fixed P/N ratio. The NAND pulls down
# through two NMOS in series, so its P/N ratio is half that, or its output
# falls slowly and the gate's on-time shrinks.
proc ::classe::driver::widths {count taper last_ratio {first {}}} {
    variable ratio
    variable nand
    if {$first eq ""} {
        set first $::classe::driver::first
    }
    if {$count < 1 || $count % 2 == 0} {
        error "driver: $count inverters make the gate path inverting"
    }
    set wn {}
    set wp {}
    for {set stage 0} {$stage <= $count} {incr stage} {
        set n [width [expr {$first * pow($taper, $stage)}]]
        lappend wn $n
        set share [expr {$stage == $count ? $last_ratio : ($stage == 0 ? $nand : $ratio)}]
        lappend wp [width [expr {$n * $share}]]
    }
    return [list $wn $wp]
}

# Devices of one segment as devices.tcl builds them, with the latched
# enable replaced by VDD and the switch gate on its own node behind the
# current probe.
proc ::classe::driver::chain {segment fingers wn wp {widest {}} {switch_finger 10} {switch_length 0.45}} {
    if {$widest eq ""} {
        set widest $::classe::driver::widest
    }
    if {[llength $wn] != [llength $wp] || [llength $wn] < 2 || [llength $wn] % 2} {
        error "driver: [llength $wn] NMOS and [llength $wp] PMOS widths, an even count of at least 2 needed"
    }
    variable lengths
    set length $lengths
    set devices {}

    set stage D${segment}S0
    foreach {suffix kind drain gate source} [list \
        NN1  n  $stage         IN   D${segment}NX \
        NN2  n  D${segment}NX  VDD  VSS \
        NP1  p  $stage         IN   VDD \
        NP2  p  $stage         VDD  VDD \
    ] {
        lappend devices [::classe::devices::mos XD$segment$suffix $kind $drain $gate $source \
            [lindex [set w$kind] 0] [dict get $length $kind] $widest \
            segment $segment role nand stage 0]
    }

    set last [expr {[llength $wn] - 1}]
    for {set index 1} {$index <= $last} {incr index} {
        set input $stage
        set stage [expr {$index == $last ? "G$segment" : "D${segment}S$index"}]
        foreach kind {n p} rail {VSS VDD} {
            lappend devices [::classe::devices::mos XD${segment}I$index[string toupper $kind] \
                $kind $stage $input $rail [lindex [set w$kind] $index] \
                [dict get $length $kind] $widest segment $segment stage $index \
                role [expr {$index == $last ? "last" : "inverter"}]]
        }
    }

    lappend devices [::classe::devices::mos XSW$segment n DRAIN G${segment}SW VSS \
        [expr {$fingers * $switch_finger}] $switch_length $switch_finger segment $segment role switch]
    return $devices
}

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
# A bench setting: corner and kit dicts as switch.tcl gives them, the drain
# supply and the design set of the drain waveform.
proc ::classe::driver::setting {limits name vcc duty q args} {
    set corner [::classe::switch::corner $limits $name]
    foreach {key value} $args {
        if {$key ni {drv_wf sw_wf sw_l}} {
            error "driver: unknown setting $key"
        }
    }
    return [dict merge [dict create name $name corner $corner \
        kit [::classe::switch::kit [dict get $limits kit]] \
        vcc $vcc duty $duty q $q] $args]
}

# PWL points of the drain over the run. The off interval of period k starts
# at k T + phase and lasts (1 - D) T, and the drain is at 0 elsewhere.
proc ::classe::driver::drain {vcc duty q phase count} {
    variable pi
    variable f0
    variable samples
    set state [dict get [::classe::designset::solve $duty $q] state]
    set off [dict get $state off]
    set omega [expr {2 * $pi * $f0}]
    set period [expr {1.0 / $f0}]

    set points [list 0 0]
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$k * $period + $phase}]
        for {set index 0} {$index <= $samples} {incr index} {
            set theta [expr {$off + (2 * $pi - $off) * $index / $samples}]
            set value [expr {$index == 0 || $index == $samples ? 0.0
                : $vcc * [lindex [::classe::designset::voltage $state $theta] 0]}]
            lappend points [expr {$start + ($theta - $off) / $omega}] $value
        }
    }

    set previous -1
    foreach {time value} $points {
        if {$time <= $previous} {
            error "driver: drain points do not advance at [format %.4g $time] s"
        }
        set previous $time
    }
    return $points
}

# Measures of the last two periods, suffix 1 for the one before the last.
# The gate of period k falls after IN falls at k T + T/2, so its falling
# edges are searched from there on.
proc ::classe::driver::deck {setting segment fingers wn wp args} {
    variable f0
    variable edge
    variable periods
    set options [dict merge [dict create -periods $periods -drain {}] $args]
    foreach key [dict keys $options] {
        if {$key ni {-periods -drain}} {
            error "driver: unknown option $key"
        }
    }
    set count [dict get $options -periods]
    set corner [dict get $setting corner]
    set vdd [dict get $corner vdd]
    set period [expr {1.0 / $f0}]
    set gate g$segment
    set probe vg$segment

    set lines [list \
        "* driver bench : segment $segment, $fingers fingers, [expr {[llength $wn] - 1}] inverters, [dict get $setting name]" \
        ".lib [dict get $setting kit models] mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "" \
        "* supplies and IN" \
        "Vvdd  VDD 0 $vdd" \
        "Vvss  VSS 0 0" \
        [format "Vin   IN  0 pulse(0 %s 0 %.6g %.6g %.9g %.9g)" \
            $vdd $edge $edge [expr {$period / 2 - $edge}] $period] \
        "" \
        "* chain and switch"]
    set sizes {}
    foreach key {drv_wf sw_wf sw_l} {
        lappend sizes [expr {[dict exists $setting $key] ? [dict get $setting $key] : ""}]
    }
    lassign $sizes widest switch_finger switch_length
    if {$switch_finger eq ""} {
        set switch_finger 10
    }
    if {$switch_length eq ""} {
        set switch_length 0.45
    }
    foreach device [chain $segment $fingers $wn $wp $widest $switch_finger $switch_length] {
        lappend lines [::classe::netlist::line $device]
    }
    lappend lines "V$probe  G$segment G${segment}SW 0"

    lappend lines "" "* drain"
    set points [dict get $options -drain]
    if {[llength $points]} {
        lappend lines "Vdrain DRAIN 0 pwl("
        foreach {time value} $points {
            lappend lines [format "+ %.9g %.6g" $time $value]
        }
        lappend lines "+ )"
    } else {
        lappend lines "Vdrain DRAIN 0 0"
    }

    lappend lines "" ".control" \
        [format "tran 1p %.9g 0 2p" [expr {($count + 0.5) * $period}]] \
        "let igate = (v$probe#branch + abs(v$probe#branch)) / 2" \
        "let pin = -v(IN) * vin#branch"
    foreach window {1 2} {
        set k [expr {$count - 3 + $window}]
        set from [format %.9g [expr {$k * $period}]]
        set to   [format %.9g [expr {($k + 1) * $period}]]
        set fall [format %.9g [expr {($k + 0.5) * $period}]]
        lappend lines \
            "meas tran high_$window max v($gate) from=$from to=$to" \
            "let level = 0.9 * high_$window" \
            "meas tran t90_$window when v($gate)=\$&level fall=1 td=$fall" \
            "let level = 0.1 * high_$window" \
            "meas tran t10_$window when v($gate)=\$&level fall=1 td=$fall" \
            "meas tran t50_$window when v($gate)=[expr {$vdd / 2.0}] fall=1 td=$fall" \
            "meas tran r50_$window when v($gate)=[expr {$vdd / 2.0}] rise=1 td=$from" \
            "meas tran qgate_$window integ igate from=$from to=$to" \
            "meas tran qdd_$window integ vvdd#branch from=$from to=$to" \
            "meas tran pin_$window avg pin from=$from to=$to"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc ::classe::driver::names {} {
    set names {}
    foreach window {1 2} {
        foreach name {high t90 t10 t50 r50 qgate qdd pin} {
            lappend names ${name}_$window
        }
    }
    return $names
}

# Figures of one bench run, with a check that the given figures of the last
# period repeat those of the one before it.
proc ::classe::driver::figures {values vdd {settled {gate_high_pct 0.1 fall_ps 1.0 alpha 0.01 phase 1e-12}}} {
    variable f0
    set figures {}
    foreach window {1 2} {
        foreach name [names] {
            if {[string match *_$window $name]} {
                set [string range $name 0 end-2] [dict get $values $name]
            }
        }
        set qdd [expr {-$qdd}]
        if {$qgate <= 0 || $qdd <= 0} {
            error "driver: gate charge $qgate C or VDD charge $qdd C is not positive"
        }
        if {$t10 <= $t90} {
            error "driver: no whole falling edge of the gate"
        }
        if {$t50 <= $r50} {
            error "driver: the gate falls through VDD/2 before it rises through it"
        }
        lappend figures [dict create \
            gate_high_pct [expr {100.0 * $high / $vdd}] \
            fall_ps       [expr {1e12 * ($t10 - $t90)}] \
            duty_pct      [expr {100.0 * ($t50 - $r50) * $f0}] \
            alpha         [expr {$qdd / $qgate}] \
            power_mw      [expr {1e3 * ($qdd * $vdd * $f0 + $pin)}] \
            pin_mw        [expr {1e3 * $pin}] \
            qgate_pc      [expr {1e12 * $qgate}] \
            phase         [expr {$t50 - floor($t50 * $f0 - 0.5) / $f0}]]
    }
    lassign $figures before last
    foreach {name slack} $settled {
        if {abs([dict get $last $name] - [dict get $before $name]) > $slack} {
            error "driver: $name moved from [format %.4g [dict get $before $name]] to\
                [format %.4g [dict get $last $name]] over the last period, so the run has not settled"
        }
    }
    return $last
}

# Two runs: the first with the drain held at 0 finds where the gate falls
# through VDD/2, and the second places the drain waveform's turn-off there.
# The drain then rises while the switch turns off, as in the stage, and its
# charge through C_gd slows the fall.
proc ::classe::driver::bench {folder setting segment fingers wn wp} {
    variable timing
    variable periods
    variable f0
    variable edge
    set vdd [dict get $setting corner vdd]
    set init [dict get $setting kit init]

    set deck [deck $setting $segment $fingers $wn $wp -periods $timing]
    set first [figures [::classe::spice::run [file join $folder timing] $deck [names] \
        -init $init] $vdd {phase 1e-12}]

    set points [drain [dict get $setting vcc] [dict get $setting duty] [dict get $setting q] \
        [dict get $first phase] [expr {$periods + 1}]]
    set deck [deck $setting $segment $fingers $wn $wp -periods $periods -drain $points]
    set last [figures [::classe::spice::run [file join $folder bench] $deck [names] \
        -init $init] $vdd]
    dict set last delay_ps [expr {1e12 * ([dict get $first phase] - 0.5 / $f0 - $edge / 2)}]
    return $last
}

# ----------------------------------------------------------------------------
# Selection
# ----------------------------------------------------------------------------
# Gate level and fall-time limits, the plan's unless a design gives its own.
# The gate's duty is its time above VDD/2 over the period. A chain that
# rises slowly meets the level and fall limits and still shortens the
# switch's on-time, and the stage then draws less current than its design.
proc ::classe::driver::targets {{given {}}} {
    variable gate_min
    variable fall_max
    variable duty_min
    set targets [dict merge [dict create gate_min $gate_min fall_max $fall_max \
        duty_min $duty_min] $given]
    foreach key [dict keys $targets] {
        if {$key ni {gate_min fall_max duty_min}} {
            error "driver: unknown target $key"
        }
        set value [::classe::record::number $key [dict get $targets $key]]
        if {$value <= 0 && $key ne "duty_min"} {
            error "driver: target $key: $value is not positive"
        }
    }
    if {[dict get $targets gate_min] > 100} {
        error "driver: target gate_min: [dict get $targets gate_min] % is above VDD"
    }
    if {[dict get $targets duty_min] < 0 || [dict get $targets duty_min] >= 100} {
        error "driver: target duty_min: [dict get $targets duty_min] % is not from 0 to below 100"
    }
    return $targets
}

# The duty of a chain without the figure counts as 0, which only a
# target of 0 accepts.
proc ::classe::driver::duty_of {figures} {
    if {![dict exists $figures duty_pct]} {
        return 0.0
    }
    return [::classe::record::number duty_pct [dict get $figures duty_pct]]
}

proc ::classe::driver::meets {figures {given {}}} {
    set limits [targets $given]
    dict with limits {}
    set high [::classe::record::number gate_high_pct [dict get $figures gate_high_pct]]
    set fall [::classe::record::number fall_ps [dict get $figures fall_ps]]
    return [expr {$high >= $gate_min && $fall <= $fall_max && [duty_of $figures] >= $duty_min}]
}

# Shortfall against the limits, in parts of each limit.
proc ::classe::driver::shortfall {figures {given {}}} {
    set limits [targets $given]
    dict with limits {}
    set short [expr {max(0.0, ($gate_min - [dict get $figures gate_high_pct]) / $gate_min)
        + max(0.0, ([dict get $figures fall_ps] - $fall_max) / $fall_max)}]
    if {$duty_min > 0} {
        set short [expr {$short + max(0.0, ($duty_min - [duty_of $figures]) / $duty_min)}]
    }
    return $short
}

# Candidates are dicts with gate_high_pct, fall_ps and power_mw, or with an
# error from a run that failed. rank orders the ones that ran: those that
# meet every limit by power, the earlier first on a tie, and then the others
# by their shortfall and power. Each entry is {candidate met}.
proc ::classe::driver::rank {candidates {given {}}} {
    set given [targets $given]
    set rows {}
    set index 0
    foreach candidate $candidates {
        incr index
        if {[dict exists $candidate error]} {
            continue
        }
        foreach name {gate_high_pct fall_ps power_mw} {
            if {![dict exists $candidate $name]} {
                error "driver: candidate $index has no $name"
            }
            ::classe::record::number "candidate $index $name" [dict get $candidate $name]
        }
        if {[dict get $candidate power_mw] <= 0} {
            error "driver: candidate $index draws no power: [dict get $candidate power_mw] mW"
        }
        set ok [meets $candidate $given]
        set gap [expr {$ok ? 0.0 : [shortfall $candidate $given]}]
        lappend rows [list [expr {1 - $ok}] $gap [dict get $candidate power_mw] $candidate $ok]
    }
    set rows [lsort -real -index 2 $rows]
    set rows [lsort -real -index 1 $rows]
    set rows [lsort -integer -index 0 $rows]
    return [lmap row $rows {lrange $row 3 4}]
}

# The first of the ranked candidates, and whether it meets the limits.
proc ::classe::driver::pick {candidates {given {}}} {
    set ranked [rank $candidates $given]
    if {![llength $ranked]} {
        error "driver: every one of the [llength $candidates] candidates failed to run"
    }
    return [lindex $ranked 0]
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
proc ::classe::driver::candidates {} {
    variable counts
    variable tapers
    variable ratios
    variable firsts
    set list {}
    foreach count $counts {
        foreach taper [dict get $tapers $count] {
            foreach last_ratio $ratios {
                foreach first $firsts {
                    lassign [widths $count $taper $last_ratio $first] wn wp
                    lappend list [dict create count $count taper $taper last_ratio $last_ratio \
                        first $first wn $wn wp $wp]
                }
            }
        }
    }
    return $list
}

# Bench runs through the worker pool. Returns the figures, or error and
# message, in task order.
proc ::classe::driver::parallel {tasks workers {label ""}} {
    variable here
    set command [list [info nameofexecutable] [file join $here driver.tcl] bench]
    set list {}
    foreach result [::classe::workers::run $tasks $workers $command $label] {
        if {![dict exists $result error] && ![dict exists $result fall_ps]} {
            set result [dict create error "worker output has no fall_ps: [string range $result 0 200]"]
        }
        lappend list $result
    }
    return $list
}

# Every grid candidate for one segment, at the setting's corner.
proc ::classe::driver::search {folder setting segment fingers {workers 8} {given {}}} {
    set grid [candidates]
    set tasks {}
    set index 0
    foreach candidate $grid {
        lappend tasks [dict create folder [file join $folder [format c%03d [incr index]]] \
            setting $setting segment $segment fingers $fingers \
            wn [dict get $candidate wn] wp [dict get $candidate wp]]
    }
    set table {}
    foreach candidate $grid result [parallel $tasks $workers "driver grid"] {
        lappend table [dict merge $candidate $result]
    }
    lassign [pick $table $given] chosen met
    set failed 0
    foreach row $table {
        if {[dict exists $row error]} {
            incr failed
        }
    }
    return [dict create chosen $chosen met $met table $table \
        runs [expr {2 * [llength $table]}] failed $failed]
}

# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------
# Stage widths times a factor. Scaled down, a stage keeps its finger width
# and takes the finger count times the factor, rounded up, because a
# narrower finger drives less per um. A stage left with under one finger
# gets one finger of the scaled width, no narrower than the first stage.
# Scaled up, the width is split again. Fingers are at most WIDEST, the
# chain's own limit unless a record's drv_wf is given.
proc ::classe::driver::scaled {widths factor {widest {}}} {
    variable first
    if {$widest eq ""} {
        set widest $::classe::driver::widest
    }
    if {![::classe::record::finite $factor] || $factor <= 0} {
        error "driver: scale factor $factor is not above 0"
    }
    return [lmap value $widths {
        set count [::classe::devices::fingers $value $widest]
        if {$factor > 1} {
            width [expr {$value * $factor}] $widest
        } elseif {$count * $factor < 1} {
            width [expr {max($first, $value * $factor)}] $widest
        } else {
            set finger [expr {double($value) / $count}]
            set total [expr {int(ceil($count * $factor - 1e-9)) * $finger}]
            string trimright [string trimright [format %.2f $total] 0] .
        }
    }]
}

# The grid is searched for the widest segment, of 4n fingers, at one corner,
# and the segments of n and 2n get that chain scaled by 1/4 and 1/2. A chain
# scaled with its load is not quite as fast (segment 1 fell 10 % slower than
# segment 0 when scaled up), so the scaling goes down from the slowest
# segment. With -chain, a chain found before for another width is scaled
# to this one in place of the search. Every chain is run at every corner.
proc ::classe::driver::size {unit folder args} {
    variable widest
    set options [dict merge [dict create \
        -limits   [file join [file dirname $::classe::driver::here] signoff classe_pa.limits.toml] \
        -corner   ss_hot_low \
        -others   {tt ff_cold_high} \
        -duty     0.5 \
        -q        1.05 \
        -vcc_nom  1.06 \
        -sw_wf    10 \
        -sw_l     0.45 \
        -targets  {} \
        -chain    {} \
        -workers  8] $args]
    foreach key [dict keys $options] {
        if {$key ni {-limits -corner -others -duty -q -vcc_nom -sw_wf -sw_l -targets -chain -workers}} {
            error "driver: unknown option $key"
        }
    }
    dict with options {}
    set given [targets ${-targets}]
    if {![::classe::record::whole $unit] || $unit < 1} {
        error "driver: unit of $unit fingers is not a whole number of at least 1"
    }
    if {[file exists $folder]} {
        error "driver: $folder already exists"
    }
    set fingers [::classe::record::segment_fingers $unit]
    set indices [lsearch -all $fingers *]
    set widest_segment [lindex $indices end]
    set widest_fingers [lindex $fingers end]
    set limits [::classe::switch::limits ${-limits}]
    set names [concat [list ${-corner}] ${-others}]
    set settings [dict create]
    foreach name $names {
        set scale [dict get [::classe::switch::corner $limits $name] params vcc_scale]
        dict set settings $name [setting $limits $name [expr {${-vcc_nom} * $scale}] ${-duty} ${-q} \
            sw_wf ${-sw_wf} sw_l ${-sw_l} drv_wf $widest]
    }

    if {[llength ${-chain}]} {
        foreach key {count taper first last_ratio wn wp fingers} {
            if {![dict exists ${-chain} $key]} {
                error "driver: the given chain has no $key"
            }
        }
        set factor [expr {double($widest_fingers) / [dict get ${-chain} fingers]}]
        set chosen [dict merge ${-chain} [dict create \
            wn [scaled [dict get ${-chain} wn] $factor] wp [scaled [dict get ${-chain} wp] $factor]]]
        set found [dict create runs 0 failed 0]
    } else {
        set found [search [file join $folder grid] [dict get $settings ${-corner}] $widest_segment \
            $widest_fingers ${-workers} $given]
        ::classe::workers::progress "driver: grid of [llength [dict get $found table]] chains\
            run for $widest_fingers fingers at ${-corner}"
        lassign [smaller $found $unit [file join $folder smaller] [dict get $settings ${-corner}] \
            $given ${-workers}] chosen tried
        dict incr found runs [expr {2 * $tried}]
        ::classe::workers::progress "driver: smaller segments tried on [expr {$tried / 2}] chains"
    }
    dict set chosen fingers $widest_fingers
    set runs [dict get $found runs]

    set tasks {}
    set chains [dict create]
    foreach segment $indices count $fingers {
        set factor [expr {double($count) / $widest_fingers}]
        set wn [scaled [dict get $chosen wn] $factor]
        set wp [scaled [dict get $chosen wp] $factor]
        dict set chains $segment [list $wn $wp]
        foreach name $names {
            lappend tasks [dict create folder [file join $folder s$segment $name] \
                setting [dict get $settings $name] segment $segment \
                fingers $count wn $wn wp $wp]
        }
    }
    set results [parallel $tasks ${-workers}]
    incr runs [expr {2 * [llength $results]}]
    ::classe::workers::progress "driver: chains run at [join $names {, }]"

    set entries [dict create drv_wf [list $widest um]]
    set segments [dict create]
    foreach segment $indices count $fingers {
        lassign [dict get $chains $segment] wn wp
        dict set entries drv${segment}_wn [list $wn um]
        dict set entries drv${segment}_wp [list $wp um]
        set corners [dict create]
        foreach name $names {
            set results [lassign $results result]
            if {[dict exists $result error]} {
                error "driver: segment $segment at $name: [dict get $result error]"
            }
            dict set corners $name [figures_of $result]
        }
        dict set segments $segment [dict create fingers $count \
            met [meets [dict get $corners ${-corner}] $given] \
            count [dict get $chosen count] taper [dict get $chosen taper] first [lindex $wn 0] \
            last_ratio [dict get $chosen last_ratio] failed [dict get $found failed] \
            corners $corners]
    }
    return [dict create entries $entries segments $segments runs $runs targets $given \
        chain [dict filter $chosen key count taper first last_ratio wn wp fingers]]
}

# The scaled chains of the n and 2n segments are run at the sizing corner
# for the ranked candidates in turn, and the first whose two chains meet the
# targets as well is taken (for an unmet candidate, the first whose chains
# run). Past the tries, or when none qualifies, the first candidate whose
# two chains ran is taken. Returns the candidate and the runs made.
proc ::classe::driver::smaller {found unit folder setting given workers} {
    variable tries
    set ranked [rank [dict get $found table] $given]
    set fallback {}
    set tried 0
    set fingers [::classe::record::segment_fingers $unit]
    set widest [lindex $fingers end]
    foreach entry [lrange $ranked 0 [expr {$tries - 1}]] {
        lassign $entry candidate met
        set tasks {}
        foreach segment [lrange [lsearch -all $fingers *] 0 end-1] count [lrange $fingers 0 end-1] {
            set factor [expr {double($count) / $widest}]
            lappend tasks [dict create folder [file join $folder [format t%02d $tried] s$segment] \
                setting $setting segment $segment fingers $count \
                wn [scaled [dict get $candidate wn] $factor] wp [scaled [dict get $candidate wp] $factor]]
        }
        set results [parallel $tasks $workers]
        incr tried 2
        set ran 1
        set both 1
        foreach result $results {
            if {[dict exists $result error]} {
                set ran 0
            } elseif {![meets $result $given]} {
                set both 0
            }
        }
        if {$ran && $fallback eq ""} {
            set fallback $candidate
        }
        if {$ran && ($both || !$met)} {
            return [list $candidate $tried]
        }
    }
    if {$fallback eq ""} {
        error "driver: the smaller segments' chains failed to run for the first\
            [expr {$tried / 2}] candidates"
    }
    return [list $fallback $tried]
}

# Power and alpha of several chains together, alpha weighted by each
# chain's gate charge.
proc ::classe::driver::combined {figures} {
    set power 0.0
    set supplied 0.0
    set gate 0.0
    foreach row $figures {
        set power [expr {$power + [dict get $row power_mw]}]
        set supplied [expr {$supplied + [dict get $row alpha] * [dict get $row qgate_pc]}]
        set gate [expr {$gate + [dict get $row qgate_pc]}]
    }
    if {$gate <= 0} {
        error "driver: no gate charge in the figures of [llength $figures] chains"
    }
    return [dict create power_mw $power alpha [expr {$supplied / $gate}]]
}

proc ::classe::driver::figures_of {row} {
    return [dict filter $row key gate_high_pct fall_ps duty_pct alpha power_mw pin_mw qgate_pc delay_ps]
}

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
# tclsh sizer/driver.tcl bench TASK          one bench, as a search worker
# tclsh sizer/driver.tcl size UNIT FOLDER [WORKERS]
if {[info exists argv0] && [file tail $argv0] eq "driver.tcl"} {
    foreach file {record.tcl devices.tcl netlist.tcl spice.tcl workers.tcl designset.tcl switch.tcl} {
        source [file join $::classe::driver::here $file]
    }
    set command [lindex $argv 0]
    if {$command eq "bench" && [llength $argv] == 2} {
        if {[catch {
            set task [::classe::workers::task [lindex $argv 1]]
            dict with task {}
            set result [::classe::driver::bench $folder $setting $segment $fingers $wn $wp]
        } message]} {
            puts stderr $message
            exit 1
        }
        puts $result
        exit 0
    }
    if {$command eq "size" && [llength $argv] in {3 4}} {
        lassign $argv - unit folder workers
        if {$workers eq ""} {
            set workers 8
        }
        set start [clock milliseconds]
        if {[catch {::classe::driver::size $unit $folder -workers $workers} result]} {
            puts stderr $result
            exit 1
        }
        dict for {key entry} [dict get $result entries] {
            puts [format "%-15s %-40s %s" $key [list [lindex $entry 0]] [lindex $entry 1]]
        }
        dict for {segment row} [dict get $result segments] {
            puts [format "segment %d: %d fingers, NAND %s um, %d inverters, taper %s, last P/N %s, met %d, failed runs %d" \
                $segment [dict get $row fingers] [dict get $row first] [dict get $row count] [dict get $row taper] \
                [dict get $row last_ratio] [dict get $row met] [dict get $row failed]]
            dict for {name figures} [dict get $row corners] {
                puts [format "  %-13s high %6.2f %%  fall %6.1f ps  alpha %5.3f  power %6.3f mW  qgate %6.3f pC  delay %5.0f ps" \
                    $name {*}[lmap key {gate_high_pct fall_ps alpha power_mw qgate_pc delay_ps} {
                        dict get $figures $key}]]
            }
        }
        puts "runs = [dict get $result runs]"
        puts "seconds = [expr {([clock milliseconds] - $start) / 1000.0}]"
        exit 0
    }
    puts stderr "usage: tclsh sizer/driver.tcl size UNIT FOLDER \[WORKERS\]"
    exit 2
}
