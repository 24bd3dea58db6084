# ============================================================================
# switch.tcl : switch technology parameters, width and segments
# ============================================================================

namespace eval ::classe::switch {
    variable pi [expr {acos(-1)}]
}

# ----------------------------------------------------------------------------
# Corners and kit
# ----------------------------------------------------------------------------
# The kit and the [[corner]] tables of the limits file. Every corner must
# give its name, process, VDD and temperature.
proc ::classe::switch::limits {path} {
    set toml [::classe::toml::read $path]
    if {![dict exists $toml top kit]} {
        error "switch: $path: no kit"
    }
    set corners [::classe::toml::tables $toml corner]
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "switch: $path: a corner has no $key"
            }
        }
    }
    return [dict create kit [dict get $toml top kit] corners $corners]
}

proc ::classe::switch::corner {limits name} {
    foreach corner [dict get $limits corners] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "switch: corner $name: not among [join [lmap corner [dict get $limits corners] {dict get $corner name}] {, }]"
}

# Model files and osdi modules of a kit under PDK_ROOT.
proc ::classe::switch::kit {name} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "switch: kit $name: PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $name libs.tech ngspice]
    set models [file join $root models cornerMOShv.lib]
    if {![file readable $models]} {
        error "switch: kit $name: no $models"
    }
    set init {}
    foreach module {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $root osdi $module.osdi]
        if {![file readable $path]} {
            error "switch: kit $name: no $path"
        }
        lappend init "osdi $path"
    }
    return [dict create models $models init $init]
}

# ----------------------------------------------------------------------------
# Driver supply
# ----------------------------------------------------------------------------
# VDD range of the switch device sg13_hv_nmos: above 0 and at most vdd_max.
# The kit states 3.3 V as the device's maximum: the SG13G2 Process
# Specification (Rev. 1.2, section 2.4 HV-NMOS) gives V_GS <= 3.3 V
# (maximum) at 27 C for L_G >= 0.6 um, and the header of the kit's
# ngspice models of the high-voltage MOS transistors a maximum
# drain-source voltage of 3.3 V. Neither states a supply tolerance, and
# the fast corners of the locked limits drive the gates at 3.6 V, so the
# range is 3.3 V plus 10 %, 3.63 V.
variable ::classe::switch::vdd_max 3.63

proc ::classe::switch::vdd_range {vdd {where {}}} {
    variable vdd_max
    if {![::classe::record::finite $vdd]} {
        error "switch: key vdd: not a number: $vdd"
    }
    if {$vdd <= 0 || $vdd > $vdd_max} {
        error "switch: key vdd: $vdd V$where is outside the range of sg13_hv_nmos,\
            above 0 V and at most $vdd_max V"
    }
    return $vdd
}

# ----------------------------------------------------------------------------
# a and b
# ----------------------------------------------------------------------------
# One finger of the switch device, source and bulk at ground. a is the gate
# charge from 0 to VDD over width and VDD with the drain at ground, as at
# zero-voltage turn-on; b is R_on W at V_GS = VDD and V_DS = 10 mV.
proc ::classe::switch::header {kit corner title} {
    return [join [list "* $title" \
        ".lib [dict get $kit models] mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]"] \n]
}

proc ::classe::switch::device {drain gate length finger {count 1}} {
    set width [expr {$finger * $count}]
    return "xm $drain $gate 0 0 sg13_hv_nmos w=${width}u l=${length}u ng=$count"
}

# One finger with its gate and drain sources, the analysis lines after it.
proc ::classe::switch::finger_run {folder kit corner title gate drain length finger lines names {count 1}} {
    set deck [join [concat \
        [list [header $kit $corner $title] "vg g 0 $gate" "vd d 0 $drain" \
            [device d g $length $finger $count]] \
        $lines [list ".end"]] \n]\n
    return [::classe::spice::run $folder $deck $names -init [dict get $kit init]]
}

proc ::classe::switch::options {arguments defaults} {
    set options [dict merge $defaults $arguments]
    foreach key [dict keys $options] {
        if {![dict exists $defaults $key]} {
            error "switch: unknown option $key"
        }
    }
    return $options
}

proc ::classe::switch::measure {folder limits name args} {
    set corner [corner $limits $name]
    set kit [kit [dict get $limits kit]]
    set options [options $args [dict create -vdd [dict get $corner vdd] -length 0.45 -finger 10]]
    dict with options {}
    set width [expr {${-finger} * 1e-6}]
    set vdd [vdd_range ${-vdd}]

    set charge [finger_run [file join $folder charge] $kit $corner "Gate charge of sg13_hv_nmos" \
        "pwl(0 0 0.5n 0 1.5n $vdd 3n $vdd)" 0 ${-length} ${-finger} [list \
            ".tran 1p 3n" \
            ".meas tran qg integ i(vg) from=0.2n to=2.5n" \
            ".meas tran qfinal integ i(vg) from=2n to=2.5n"] {qg qfinal}]

    set current [finger_run [file join $folder resistance] $kit $corner "On-resistance of sg13_hv_nmos" \
        $vdd 0.01 ${-length} ${-finger} [list \
            ".dc vd 0 0.02 0.005" \
            ".meas dc id find i(vd) at=0.01"] {id}]

    set q [expr {-[dict get $charge qg]}]
    set i [expr {-[dict get $current id]}]
    if {$q <= 0 || $i <= 0} {
        error "switch: corner $name: gate charge $q C or drain current $i A is not positive"
    }
    # Charge still flowing once the ramp has ended means the ramp was not slow enough.
    if {abs([dict get $charge qfinal]) > 1e-3 * $q} {
        error "switch: corner $name: the gate is still charging after the ramp"
    }
    return [dict create corner $name vdd $vdd \
        a [expr {$q / ($width * $vdd)}] \
        b [expr {0.01 / $i * $width}]]
}

# Second measurements: a from the small-signal gate capacitance integrated
# over the gate bias, b from the slope of the drain current near V_DS = 0.
proc ::classe::switch::check {folder limits name args} {
    variable pi
    set corner [corner $limits $name]
    set kit [kit [dict get $limits kit]]
    set options [options $args [dict create -vdd [dict get $corner vdd] -length 0.45 \
        -finger 10 -points 24]]
    dict with options {}
    set width [expr {${-finger} * 1e-6}]
    set vdd [vdd_range ${-vdd}]
    set points ${-points}

    set lines [list \
        ".control" \
        "let point = 0" \
        "while point <= $points" \
        "  alter vg dc = $vdd * point / $points" \
        "  ac lin 1 1e6 1e6" \
        "  let cgg = -imag(i(vg)) / (2 * $pi * 1e6)" \
        "  echo \"cgg_\$&point = \$&cgg\"" \
        "  destroy" \
        "  let point = point + 1" \
        "end" \
        ".endc"]
    set names {}
    for {set index 0} {$index <= $points} {incr index} {
        lappend names cgg_$index
    }
    set capacitance [finger_run [file join $folder capacitance] $kit $corner \
        "Gate capacitance of sg13_hv_nmos over the gate bias" "dc 0 ac 1" 0 \
        ${-length} ${-finger} $lines $names]
    set charge 0.0
    for {set index 0} {$index < $points} {incr index} {
        set charge [expr {$charge + 0.5 * ([dict get $capacitance cgg_$index] \
            + [dict get $capacitance cgg_[expr {$index + 1}]]) * $vdd / $points}]
    }

    set slope [finger_run [file join $folder slope] $kit $corner "Drain-current slope of sg13_hv_nmos" \
        $vdd 0 ${-length} ${-finger} [list \
            ".dc vd 0 0.02 0.0025" \
            ".meas dc ilow find i(vd) at=0.005" \
            ".meas dc ihigh find i(vd) at=0.015"] {ilow ihigh}]
    set conductance [expr {([dict get $slope ilow] - [dict get $slope ihigh]) / 0.01}]
    if {$charge <= 0 || $conductance <= 0} {
        error "switch: corner $name: gate charge $charge C or conductance $conductance S is not positive"
    }
    return [dict create corner $name vdd $vdd \
        a [expr {$charge / ($width * $vdd)}] \
        b [expr {$width / $conductance}]]
}

# Output capacitance of a device of count fingers: the drain charge from 0
# to vpeak with the gate held at 0, over vpeak. The junction capacitance
# falls as the drain rises, so the charge is taken over the swing the drain
# sees rather than at one bias. Neighbouring fingers share a drain, so the
# device is measured with the finger count it is drawn with.
proc ::classe::switch::output {folder limits name vpeak count args} {
    set corner [corner $limits $name]
    set kit [kit [dict get $limits kit]]
    set options [options $args [dict create -length 0.45 -finger 10]]
    dict with options {}
    positive vpeak $vpeak
    if {![::classe::record::whole $count] || $count < 1} {
        error "switch: $count fingers is not a whole number of at least 1"
    }

    set charge [finger_run [file join $folder output] $kit $corner "Drain charge of sg13_hv_nmos" \
        0 "pwl(0 0 0.5n 0 2.5n $vpeak 4n $vpeak)" ${-length} ${-finger} [list \
            ".tran 1p 4n" \
            ".meas tran qd integ i(vd) from=0.2n to=3.5n" \
            ".meas tran qfinal integ i(vd) from=3n to=3.5n"] {qd qfinal} $count]
    set q [expr {-[dict get $charge qd]}]
    if {$q <= 0} {
        error "switch: corner $name: drain charge $q C is not positive"
    }
    if {abs([dict get $charge qfinal]) > 1e-3 * $q} {
        error "switch: corner $name: the drain is still charging after the ramp"
    }
    return [expr {$q / $vpeak}]
}

# ----------------------------------------------------------------------------
# Width
# ----------------------------------------------------------------------------
proc ::classe::switch::positive {args} {
    foreach {key value} $args {
        if {![::classe::record::finite $value]} {
            error "switch: key $key: not a number: $value"
        }
        if {$value <= 0} {
            error "switch: key $key: $value is not positive"
        }
    }
}

# W_opt balances the conduction loss I_Srms^2 b / W against the drive loss
# alpha a W V_DD^2 f (SI units, width in m).
proc ::classe::switch::wopt {a b alpha vdd f isw_rms} {
    positive a $a b $b alpha $alpha
    vdd_range $vdd
    positive f $f isw_rms $isw_rms
    return [expr {$isw_rms / $vdd * sqrt($b / ($alpha * $a * $f))}]
}

# Conduction and drive loss as shares of the VCC power are c = k_c / W and
# d = k_d W, so their product does not depend on W:
#   c d = (I_Srms / I_DC)^2 alpha a b f V_DD^2 / V_CC^2.
# PAE = (1 - c) / (1 + d) then peaks at c = 1 / (1 + sqrt(1 + 1 / (c d)))
# and d = c + 2 c d, at W = W_opt / sqrt(PAE); no other loss is counted.
proc ::classe::switch::ceiling {ratio alpha a b f vdd vcc} {
    positive isw_rms_ratio $ratio alpha $alpha a $a b $b f $f
    vdd_range $vdd
    positive vcc $vcc
    set product [expr {$ratio * $ratio * $alpha * $a * $b * $f * $vdd * $vdd / ($vcc * $vcc)}]
    set conduction [expr {1.0 / (1.0 + sqrt(1.0 + 1.0 / $product))}]
    set drive [expr {$conduction + 2 * $product}]
    return [dict create product $product conduction $conduction drive $drive \
        pae [expr {(1 - $conduction) / (1 + $drive)}]]
}

# Width whose conduction loss is the given share of the VCC power.
proc ::classe::switch::conduction_width {ratio idc b vcc share} {
    positive isw_rms_ratio $ratio idc $idc b $b vcc $vcc share $share
    return [expr {$ratio * $ratio * $idc * $b / ($share * $vcc)}]
}

# Start of step 4: the wider of the PAE width and the conduction width.
proc ::classe::switch::start_width {wopt pae_target conduction_width} {
    positive wopt $wopt pae_target $pae_target conduction_width $conduction_width
    if {$pae_target >= 1} {
        error "switch: key pae_target: $pae_target is not below 1"
    }
    set pae_width [expr {$wopt / sqrt($pae_target)}]
    if {$pae_width >= $conduction_width} {
        return [list $pae_width pae]
    }
    return [list $conduction_width conduction]
}

# Finger counts of the weighted segments whose total is nearest the width
# (m).
proc ::classe::switch::segments {width finger} {
    positive width $width sw_wf $finger
    set total [::tcl::mathop::+ {*}$::classe::record::weights]
    set unit [expr {max(1, int(round($width / ($total * $finger * 1e-6))))}]
    return [::classe::record::segment_fingers $unit]
}

# ----------------------------------------------------------------------------
# Step 2
# ----------------------------------------------------------------------------
namespace eval ::classe::switch {
    variable step_keys {sw_l um sw_wf um pae_target - conduction_share -}
    variable sizing    ss_hot_low
    variable alpha     1.5
    variable rounds    4
}

proc ::classe::switch::design_value {design key} {
    if {![dict exists $design $key]} {
        error "switch: key $key: missing"
    }
    set value [lindex [dict get $design $key] 0]
    if {![::classe::record::finite $value]} {
        error "switch: key $key: not a number: $value"
    }
    return $value
}

# Figures of one corner at the given alpha. VCC is the design's times the
# corner's vcc_scale, and I_DC follows from KP at the design's R_opt, times
# the measured ratio of the stage's supply current to the lossless one.
proc ::classe::switch::corner_figures {entry set r_opt vcc_nom f0 alpha share {current 1.0}} {
    set vcc [expr {$vcc_nom * [dict get $entry params vcc_scale]}]
    set idc [expr {$current * [dict get $set KP] * $vcc / $r_opt}]
    set ratio [dict get $set isw_rms_ratio]
    set isw [expr {$ratio * $idc}]
    set a [dict get $entry a]
    set b [dict get $entry b]
    set vdd [dict get $entry vdd]
    set limit [ceiling $ratio $alpha $a $b $f0 $vdd $vcc]
    return [dict merge $entry [dict create vcc $vcc idc $idc isw_rms $isw alpha $alpha \
        wopt [wopt $a $b $alpha $vdd $f0 $isw] \
        conduction_width [conduction_width $ratio $idc $b $vcc $share] \
        product [dict get $limit product] ceiling [dict get $limit pae]]]
}

proc ::classe::switch::chain_alpha {driver name} {
    set figures {}
    dict for {segment row} [dict get $driver segments] {
        lappend figures [dict get $row corners $name]
    }
    return [dict get [::classe::driver::combined $figures] alpha]
}

# a and b at every corner, then the start width and segments with the
# slides' alpha, the driver for them, and again with the driver's own alpha
# until the segments repeat.
proc ::classe::switch::step {design path folder args} {
    variable step_keys
    variable sizing
    variable alpha
    variable rounds
    set options [options $args [dict create -workers 8 -sizing $sizing -alpha $alpha \
        -rounds $rounds -targets {}]]
    if {[file exists $folder]} {
        error "switch: run folder $folder already exists"
    }
    set inputs [::classe::designset::inputs $design]
    foreach {key -} $step_keys {
        set $key [design_value $design $key]
    }
    positive sw_l $sw_l sw_wf $sw_wf pae_target $pae_target conduction_share $conduction_share
    set current 1.0
    if {[dict exists $design current_ratio]} {
        set current [design_value $design current_ratio]
        positive current_ratio $current
        if {$current > 1} {
            error "switch: key current_ratio: $current is above 1, more than the lossless stage draws"
        }
    }
    if {![dict exists $inputs supply r_opt] || ![dict exists $inputs supply vcc]} {
        error "switch: keys r_opt vcc_nom: step 2 needs both"
    }
    set r_opt   [dict get $inputs supply r_opt]
    set vcc_nom [dict get $inputs supply vcc]
    set f0      [dict get $inputs f0]
    set duty    [dict get $inputs duty]
    set q       [dict get $inputs q]
    set set [::classe::designset::solve $duty $q]
    set limits [limits $path]
    foreach entry [dict get $limits corners] {
        vdd_range [dict get $entry vdd] " at corner [dict get $entry name]"
    }

    set sizing [dict get $options -sizing]
    corner $limits $sizing
    set names [lmap entry [dict get $limits corners] {dict get $entry name}]
    set others [lsearch -all -inline -not -exact $names $sizing]

    set measured [dict create]
    foreach name $names {
        set entry [corner $limits $name]
        set values [measure [file join $folder measure $name] $limits $name -length $sw_l]
        dict set measured $name [dict merge $entry $values]
        ::classe::workers::progress "step 2: a and b measured at $name"
    }

    set history {}
    set unit {}
    set driver {}
    set alphas [dict create]
    foreach name $names {
        dict set alphas $name [dict get $options -alpha]
    }
    for {set round 1} {1} {incr round} {
        set figures [dict create]
        foreach name $names {
            dict set figures $name [corner_figures [dict get $measured $name] $set $r_opt \
                $vcc_nom $f0 [dict get $alphas $name] $conduction_share $current]
        }
        set at [dict get $figures $sizing]
        lassign [start_width [dict get $at wopt] $pae_target [dict get $at conduction_width]] \
            width rule
        set next [segments $width $sw_wf]
        lappend history [dict create round $round alpha [dict get $alphas $sizing] \
            width $width rule $rule unit [lindex $next 0]]
        ::classe::workers::progress [format "step 2: round %d, start width %.4f mm, segments %s" \
            $round [expr {1e3 * $width}] [join $next :]]
        if {$next eq $unit} {
            break
        }
        if {$round > [dict get $options -rounds]} {
            error "switch: segments [join $next :] after $round rounds, still moving from [join $unit :]"
        }
        # Later rounds move the width by a few fingers, so the first round's
        # chain is scaled to it rather than searched again.
        set unit $next
        set chain [expr {$driver eq "" ? {} : [dict get $driver chain]}]
        set driver [::classe::driver::size [lindex $unit 0] [file join $folder driver$round] \
            -limits $path -corner $sizing -others $others \
            -duty $duty -q $q -vcc_nom $vcc_nom -sw_wf $sw_wf -sw_l $sw_l \
            -targets [dict get $options -targets] -chain $chain \
            -workers [dict get $options -workers]]
        foreach name $names {
            dict set alphas $name [chain_alpha $driver $name]
        }
    }
    return [dict create corners $figures width $width rule $rule segments $unit \
        driver $driver history $history sizing $sizing]
}

# The record with step 2's switch and driver keys in place.
proc ::classe::switch::apply {record result sw_l sw_wf {origin step2}} {
    dict set record origin [list $origin -]
    dict set record sw_l  [list $sw_l um]
    dict set record sw_wf [list $sw_wf um]
    foreach segment {0 1 2} count [dict get $result segments] {
        dict set record sw_nf$segment [list $count fingers]
    }
    dict for {key entry} [dict get $result driver entries] {
        dict set record $key $entry
    }
    return [::classe::record::check $record]
}

variable ::classe::switch::sections {
    {Operating point}
        {design origin f0 duty duty_tol vcc_nom vdd_nom r_load}
    {Switch, sg13_hv_nmos, weights 1 : 2 : 4, from step 2}
        {sw_l sw_wf sw_nf0 sw_nf1 sw_nf2}
    {Driver chains from step 2, NAND2 then inverters; each series NMOS of the NAND has the listed width}
        {drv_ln drv_lp drv_wf drv0_wn drv0_wp drv1_wn drv1_wp drv2_wn drv2_wp}
    {Enable latches and IN buffer}
        {lat_wn lat_wp}
    {MIM capacitors, cap_cmim units of w x l}
        {csh_w csh_l csh_n ce_w ce_l ce_n cp_w cp_l cp_n}
    {Outside inductors, for the benches}
        {lsh ls}
}
