# ============================================================================
# pipeline.tcl : steps 1 to 3 into one design record
# ============================================================================

namespace eval ::classe::pipeline {
    # cap_cmim, kit model card cmim_core: CJ per um2 and CJSW per um
    variable area      1.5e-15
    variable perimeter 4e-17

    # corner of the record's nominal values
    variable nominal   tt

    # design keys that only this command reads; their units are the
    # record package's design keys
    variable keys {
        duty_tol vdd_nom vpeak_max peak_ratio current_ratio gate_min fall_max duty_min
        lat_wn lat_wp cap_w drain_wiring
    }
}

proc ::classe::pipeline::positive {key value} {
    if {[::classe::record::number $key $value] <= 0} {
        error "pipeline: key $key: $value is not positive"
    }
    return $value
}

# ----------------------------------------------------------------------------
# MIM units
# ----------------------------------------------------------------------------
proc ::classe::pipeline::mim_value {count width length} {
    variable area
    variable perimeter
    return [expr {$count * ($area * $width * $length + 2 * $perimeter * ($width + $length))}]
}

# The fewest units of the given width whose length stays within the kit's
# range, and that length to 10 nm, for a capacitance in F.
proc ::classe::pipeline::mim {role capacitance width} {
    variable area
    variable perimeter
    lassign $::classe::record::mim_sides shortest longest
    ::classe::record::number $role $capacitance
    positive ${role}_w $width
    if {$width < $shortest || $width > $longest} {
        error "pipeline: key ${role}_w: $width um is outside the cap_cmim range $shortest to $longest um"
    }
    if {$capacitance <= 0} {
        error "pipeline: key $role: [format %.4g [expr {$capacitance * 1e12}]] pF is not positive"
    }
    for {set count 1} {1} {incr count} {
        set each [expr {double($capacitance) / $count}]
        set length [expr {($each - 2 * $perimeter * $width) / ($area * $width + 2 * $perimeter)}]
        if {$length <= $longest + 0.005} {
            break
        }
    }
    set length [expr {round($length * 100) / 100.0}]
    if {$length < $shortest} {
        error "pipeline: key $role: [format %.4g [expr {$capacitance * 1e12}]] pF is less than one\
            unit of $width x [format %g $shortest] um"
    }
    return [list $count [format %g $length]]
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# The design file gives pout and the peak limit with its measured ratio.
# VCC is the peak limit over the ratio and step 1's peak factor, and the
# record of step 1 then follows from pout and VCC.
proc ::classe::pipeline::inputs {design} {
    variable keys
    ::classe::record::design_check $design
    foreach key [concat $keys {pout sw_l sw_wf pae_target conduction_share r_load}] {
        if {![dict exists $design $key]} {
            error "pipeline: key $key: missing"
        }
        set value [lindex [dict get $design $key] 0]
        if {$key eq "drain_wiring"} {
            if {[::classe::record::number $key $value] < 0} {
                error "pipeline: key $key: $value is negative"
            }
        } else {
            positive $key $value
        }
    }
    foreach key {r_opt vcc_nom} {
        if {[dict exists $design $key]} {
            error "pipeline: key $key: set by the pipeline, not by the design file"
        }
    }
    set values [dict create]
    foreach key $keys {
        dict set values $key [lindex [dict get $design $key] 0]
    }
    if {[dict get $values peak_ratio] > 2} {
        error "pipeline: key peak_ratio: [dict get $values peak_ratio] is above 2, not a measured ratio"
    }
    set inputs [::classe::designset::inputs [dict merge $design \
        [dict create vcc_nom {1 V}]]]
    set set [::classe::designset::solve [dict get $inputs duty] [dict get $inputs q]]
    set vcc [expr {[dict get $values vpeak_max] / ([dict get $values peak_ratio] \
        * [dict get $set peak_factor])}]
    dict set design vcc_nom [list [format %.4f $vcc] V]
    return [list $design $values]
}

# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
# MIM part of C_SH, all in F.
proc ::classe::pipeline::shunt {csh coss wiring} {
    foreach key {csh coss wiring} {
        ::classe::record::number $key [set $key]
    }
    if {$coss < 0 || $wiring < 0} {
        error "pipeline: keys coss wiring: [format %.4g $coss] F and [format %.4g $wiring] F,\
            neither may be negative"
    }
    set mim [expr {$csh - $coss - $wiring}]
    if {$mim <= 0} {
        error "pipeline: key csh: C_SH [format %.4g [expr {$csh * 1e12}]] pF is not above the switch\
            output capacitance [format %.4g [expr {$coss * 1e12}]] pF and wiring\
            [format %.4g [expr {$wiring * 1e12}]] pF"
    }
    return $mim
}

# Step 1 from pout and VCC, step 2 at R_opt and VCC, the switch output
# capacitance at the nominal corner over step 1's peak, and step 3.
proc ::classe::pipeline::run {design limits folder args} {
    variable nominal
    set options [dict merge [dict create -workers 8] $args]
    foreach key [dict keys $options] {
        if {$key ni {-workers}} {
            error "pipeline: unknown option $key"
        }
    }
    lassign [inputs $design] design values
    if {[file exists $folder]} {
        error "pipeline: run folder $folder already exists"
    }

    lassign [::classe::designset::step $design] first set circuit
    ::classe::workers::progress "step 1: design set"
    set r_opt [::classe::record::value $first r_opt]
    set sized [dict merge [dict remove $design pout] [dict create r_opt [list $r_opt ohm]]]

    set targets [dict create gate_min [dict get $values gate_min] fall_max [dict get $values fall_max] \
        duty_min [dict get $values duty_min]]
    set second [::classe::switch::step $sized $limits [file join $folder step2] \
        -workers [dict get $options -workers] -targets $targets]
    ::classe::workers::progress "step 2: switch and driver chains"

    set sw_l  [lindex [dict get $design sw_l] 0]
    set sw_wf [lindex [dict get $design sw_wf] 0]
    set table [::classe::switch::limits $limits]
    set vpeak [dict get $circuit vpeak]
    set coss 0.0
    foreach segment {0 1 2} count [dict get $second segments] {
        set coss [expr {$coss + [::classe::switch::output [file join $folder output s$segment] \
            $table $nominal $vpeak $count -length $sw_l -finger $sw_wf]}]
    }
    ::classe::workers::progress "step 2: switch output capacitance"
    set fingers [::tcl::mathop::+ {*}[dict get $second segments]]
    set wiring [expr {[dict get $values drain_wiring] * 1e-15 * $fingers}]

    lassign [::classe::matching::step $sized] network
    set csh [dict get $circuit csh]
    set mim [shunt $csh $coss $wiring]
    ::classe::workers::progress "step 3: output network"
    return [dict create first $first set $set circuit $circuit second $second \
        network $network values $values design $design \
        coss $coss wiring $wiring fingers $fingers csh $csh mim $mim]
}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------
proc ::classe::pipeline::record {result} {
    dict with result {}
    set get [list ::classe::record::value $first]
    set width [dict get $values cap_w]
    set record [dict create \
        design   [list [{*}$get design] -] \
        origin   {all -} \
        f0       [list [lindex [dict get $design f0] 0] Hz] \
        duty     [list [{*}$get duty] -] \
        duty_tol [list [dict get $values duty_tol] -] \
        vcc_nom  [list [{*}$get vcc_nom] V] \
        vdd_nom  [list [dict get $values vdd_nom] V] \
        r_load   [list [lindex [dict get $design r_load] 0] ohm] \
        drv_ln   [list [dict get $::classe::driver::lengths n] um] \
        drv_lp   [list [dict get $::classe::driver::lengths p] um] \
        lat_wn   [list [dict get $values lat_wn] um] \
        lat_wp   [list [dict get $values lat_wp] um]]
    foreach {role capacitance} [list csh $mim ce [dict get $network ce] cp [dict get $network cp]] {
        lassign [mim $role $capacitance $width] count length
        dict set record ${role}_w [list $width um]
        dict set record ${role}_l [list $length um]
        dict set record ${role}_n [list $count units]
    }
    dict set record lsh [list [format %.4f [expr {1e9 * [dict get $circuit lsh]}]] nH]
    dict set record ls  [list [format %.4f [expr {1e9 * [dict get $network ls]}]] nH]
    return [::classe::switch::apply $record $second \
        [lindex [dict get $design sw_l] 0] [lindex [dict get $design sw_wf] 0] all]
}

variable ::classe::pipeline::sections {
    {Operating point, steps 1 and 2}
        {design origin f0 duty duty_tol vcc_nom vdd_nom r_load}
    {Switch, sg13_hv_nmos, weights @WEIGHTS@, step 2}
        {sw_l sw_wf sw_nf0 sw_nf1 sw_nf2}
    {Driver chains, step 2; each series NMOS of the NAND has the listed width}
        {drv_ln drv_lp drv_wf drv0_wn drv0_wp drv1_wn drv1_wp drv2_wn drv2_wp}
    {Enable latches and IN buffer, from the design file}
        {lat_wn lat_wp}
    {MIM capacitors, cap_cmim units of w x l; C_SH less the switch and wiring}
        {csh_w csh_l csh_n ce_w ce_l ce_n cp_w cp_l cp_n}
    {Outside inductors, steps 1 and 3}
        {lsh ls}
}
set ::classe::pipeline::sections [string map \
    [list @WEIGHTS@ [join $::classe::record::weights { : }]] $::classe::pipeline::sections]
