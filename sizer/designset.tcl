# ============================================================================
# designset.tcl : class-E design set with finite dc feed
# ============================================================================

package require math::linearalgebra

namespace eval ::classe::designset {
    variable pi        [expr {acos(-1)}]
    variable kp_floor  0.05
    variable points    500
}

# ----------------------------------------------------------------------------
# Off-state waveform
# ----------------------------------------------------------------------------
# Units: V_CC = 1, w L_SH = 1, theta = w t. The switch conducts from 0 to
# theta_off. The load current leaves the drain as u sin(theta) + w cos(theta),
# so in the slides' convention (current into the drain, I_R sin(theta + phi))
# phi is atan2(w, u) less pi. Off the switch,
#   v'' + q^2 v = q^2 - q^2 (u cos(theta) - w sin(theta)),
# and v = 1 + c1 cos(q theta) + c2 sin(q theta) + u gu + w gw.

# Particular parts for u and w: value, slope and integral at theta.
proc ::classe::designset::particular {q theta} {
    set c [expr {cos($theta)}]
    set s [expr {sin($theta)}]
    if {abs($q * $q - 1) < 1e-7} {
        # Resonance: the closed form for q != 1 divides by zero.
        set half [expr {$theta / 2.0}]
        return [list \
            [expr {-$half * $s}] [expr {-0.5 * ($s + $theta * $c)}] \
            [expr {-0.5 * ($s - $theta * $c)}] \
            [expr {-$half * $c}] [expr {-0.5 * ($c - $theta * $s)}] \
            [expr {-0.5 * ($c + $theta * $s)}]]
    }
    set k [expr {$q * $q / (1.0 - $q * $q)}]
    return [list \
        [expr {$k * $c}] [expr {-$k * $s}] [expr {$k * $s}] \
        [expr {-$k * $s}] [expr {-$k * $c}] [expr {$k * $c}]]
}

# Homogeneous parts: value, slope and integral of cos(q theta), sin(q theta).
proc ::classe::designset::homogeneous {q theta} {
    set c [expr {cos($q * $theta)}]
    set s [expr {sin($q * $theta)}]
    return [list $c [expr {-$q * $s}] [expr {$s / $q}] \
                 $s [expr {$q * $c}] [expr {-$c / $q}]]
}

# Normalised drain voltage and slope in the off state.
proc ::classe::designset::voltage {state theta} {
    dict with state {}
    lassign [homogeneous $q $theta] hc hcd - hs hsd -
    lassign [particular $q $theta] pu pud - pw pwd -
    set value [expr {1 + $c1 * $hc + $c2 * $hs + $u * $pu + $w * $pw}]
    set slope [expr {$c1 * $hcd + $c2 * $hsd + $u * $pud + $w * $pwd}]
    return [list $value $slope]
}

# ----------------------------------------------------------------------------
# Solution for D and q
# ----------------------------------------------------------------------------
# Five linear conditions fix c1, c2, i0, u and w: zero voltage at turn-off,
# the capacitor current at turn-off, zero voltage and slope at turn-on, and
# a mean drain voltage of V_CC (no dc across L_SH).
proc ::classe::designset::state {duty q} {
    variable pi
    set off [expr {2 * $pi * $duty}]
    set end [expr {2 * $pi}]
    set q2  [expr {$q * $q}]

    lassign [homogeneous $q $off] ac acd aci as asd asi
    lassign [particular  $q $off] au aud aui aw awd awi
    lassign [homogeneous $q $end] bc bcd bci bs bsd bsi
    lassign [particular  $q $end] bu bud bui bw bwd bwi

    set matrix [list \
        [list $ac  $as  0 $au $aw] \
        [list $acd $asd [expr {-$q2}] \
            [expr {$aud + $q2 * sin($off)}] [expr {$awd + $q2 * cos($off)}]] \
        [list $bc  $bs  0 $bu $bw] \
        [list $bcd $bsd 0 $bud $bwd] \
        [list [expr {$bci - $aci}] [expr {$bsi - $asi}] 0 \
            [expr {$bui - $aui}] [expr {$bwi - $awi}]]]
    set right [list -1 [expr {$q2 * $off}] -1 0 $off]

    # Rows exchanged: the leading coefficient is zero at q = 0.5, D = 0.5.
    if {[catch {::math::linearalgebra::solvePGauss $matrix $right} solution]} {
        error "designset: key q: no class-E solution at q = $q, D = $duty"
    }
    foreach value $solution {
        if {![::classe::record::finite $value]} {
            error "designset: key q: no class-E solution at q = $q, D = $duty"
        }
    }
    lassign $solution c1 c2 i0 u w
    return [dict create duty $duty q $q off $off c1 $c1 c2 $c2 i0 $i0 u $u w $w]
}

# Simpson's rule over [from, to] on an even number of steps.
proc ::classe::designset::simpson {command from to steps} {
    set h [expr {($to - $from) / $steps}]
    set sum [expr {[{*}$command $from] + [{*}$command $to]}]
    for {set index 1} {$index < $steps} {incr index} {
        set weight [expr {$index % 2 ? 4 : 2}]
        set sum [expr {$sum + $weight * [{*}$command [expr {$from + $index * $h}]]}]
    }
    return [expr {$sum * $h / 3.0}]
}

proc ::classe::designset::product {state kind phase theta} {
    set value [lindex [voltage $state $theta] 0]
    return [expr {$value * ($kind eq "sin" ? sin($theta + $phase) : cos($theta + $phase))}]
}

proc ::classe::designset::switch_square {state theta} {
    dict with state {}
    set current [expr {$i0 + $theta - $u * sin($theta) - $w * cos($theta)}]
    return [expr {$current * $current}]
}

# The design set of D and q.
proc ::classe::designset::solve {duty q} {
    variable pi
    variable points
    variable kp_floor
    if {![::classe::record::finite $duty]} {
        error "designset: key duty: not a number: $duty"
    }
    if {![::classe::record::finite $q]} {
        error "designset: key q: not a number: $q"
    }
    if {$duty <= 0 || $duty >= 1} {
        error "designset: key duty: $duty is outside 0 to 1"
    }
    if {$q <= 0} {
        error "designset: key q: $q is not positive"
    }

    set state [state $duty $q]
    set off [dict get $state off]
    set end [expr {2 * $pi}]
    set u [dict get $state u]
    set w [dict get $state w]
    set p [expr {hypot($u, $w)}]
    if {$p <= 0} {
        error "designset: key q: no load current at q = $q, D = $duty"
    }
    set angle [expr {atan2($w, $u)}]

    # Fundamental of the drain voltage against the load current
    set steps [expr {2 * $points}]
    set in_phase   [simpson [list [namespace current]::product $state sin $angle] $off $end $steps]
    set quadrature [simpson [list [namespace current]::product $state cos $angle] $off $end $steps]
    set resistance [expr {$in_phase / ($pi * $p)}]
    set reactance  [expr {$quadrature / ($pi * $p)}]
    if {$resistance <= 0} {
        error "designset: key q: no class-E solution at q = $q, D = $duty (R is not positive)"
    }

    # Output power and rms switch current
    set power [expr {$p * $p * $resistance / 2.0}]
    set square [simpson [list [namespace current]::switch_square $state] 0 $off $steps]
    set rms [expr {sqrt($square / $end)}]

    # Peak drain voltage: dense samples, then golden-section refinement
    set best -1e300
    set lowest 0.0
    set at $off
    set h [expr {($end - $off) / $steps}]
    for {set index 0} {$index <= $steps} {incr index} {
        set theta [expr {$off + $index * $h}]
        set value [lindex [voltage $state $theta] 0]
        set lowest [expr {min($lowest, $value)}]
        if {$value > $best} {
            set best $value
            set at $theta
        }
    }
    set low  [expr {max($off, $at - $h)}]
    set high [expr {min($end, $at + $h)}]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    for {set index 0} {$index < 60} {incr index} {
        set left  [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[lindex [voltage $state $left] 0] > [lindex [voltage $state $right] 0]} {
            set high $right
        } else {
            set low $left
        }
    }
    set peak [expr {max($best, [lindex [voltage $state [expr {($low + $high) / 2}]] 0])}]

    # A drain voltage below ground would forward-bias the switch's body diode.
    if {$lowest < -1e-6} {
        error "designset: key q: the drain voltage falls to [format %.3g $lowest] V_CC off the switch at q = $q, D = $duty"
    }

    set phase [expr {$angle - $pi}]
    if {$phase <= -$pi} {
        set phase [expr {$phase + 2 * $pi}]
    }
    set kp [expr {$power * $resistance}]
    if {$kp < $kp_floor} {
        error "designset: key q: KP = [format %.4g $kp] is under the floor $kp_floor at q = $q, D = $duty"
    }

    # The mean inductor current is a second route to P_dc.
    set dc [mean_inductor $state]
    if {abs($dc - $power) > 1e-6 * $power} {
        error "designset: key q: power balance fails at q = $q, D = $duty\
            (P_dc [format %.6g $dc], P_out [format %.6g $power])"
    }

    return [dict create \
        p             $p \
        phase_rad     $phase \
        KL            [expr {1.0 / $resistance}] \
        KC            [expr {$resistance / ($q * $q)}] \
        KX            [expr {$reactance / $resistance}] \
        KP            $kp \
        peak_factor   $peak \
        rdc_ratio     [expr {1.0 / ($power * $resistance)}] \
        isw_rms_ratio [expr {$rms / $power}] \
        peak_phase    $at \
        state         $state]
}

# Mean inductor current over a period: the switch interval from i0 and the
# off interval from the capacitor and load currents.
proc ::classe::designset::mean_inductor {state} {
    variable pi
    dict with state {}
    set end [expr {2 * $pi}]
    set on_part [expr {$i0 * $off + $off * $off / 2.0}]

    # Off the switch, i_L = i_C + i_R with i_C = v' / q^2, so its integral is
    # the voltage change over q^2 (zero) plus the load-current integral.
    set load [expr {$u * (cos($off) - cos($end)) + $w * (sin($end) - sin($off))}]
    return [expr {($on_part + $load) / $end}]
}

# ----------------------------------------------------------------------------
# Element values
# ----------------------------------------------------------------------------
# Two of r_opt (ohm), pout (W) and vcc (V) fix the third through KP.
proc ::classe::designset::supply {set given} {
    set kp [dict get $set KP]
    set keys [lsort [dict keys $given]]
    foreach key $keys {
        set value [dict get $given $key]
        if {![::classe::record::finite $value]} {
            error "designset: key $key: not a number: $value"
        }
        if {$value <= 0} {
            error "designset: key $key: $value is not positive"
        }
    }
    switch -- $keys {
        {r_opt vcc} {
            dict with given {}
            set pout [expr {$kp * $vcc * $vcc / $r_opt}]
        }
        {pout vcc} {
            dict with given {}
            set r_opt [expr {$kp * $vcc * $vcc / $pout}]
        }
        {pout r_opt} {
            dict with given {}
            set vcc [expr {sqrt($pout * $r_opt / $kp)}]
        }
        default {
            error "designset: keys r_opt pout vcc: give exactly two, got {$keys}"
        }
    }
    return [dict create r_opt $r_opt pout $pout vcc $vcc]
}

# Circuit of one design. The series branch is C_e, L_0 and R: L_0 sets the
# loaded Q and C_e takes both the resonator capacitance and the excess
# reactance X, so Q_L must stay above KX.
proc ::classe::designset::elements {set f0 q_loaded supply} {
    variable pi
    foreach {key value} [list f0 $f0 q_loaded $q_loaded] {
        if {![::classe::record::finite $value]} {
            error "designset: key $key: not a number: $value"
        }
        if {$value <= 0} {
            error "designset: key $key: $value is not positive"
        }
    }
    dict with supply {}
    set kx [dict get $set KX]
    if {$q_loaded <= $kx} {
        error "designset: key q_loaded: Q_L = $q_loaded is not above KX = [format %.4f $kx], so C_e would be negative"
    }
    set omega [expr {2 * $pi * $f0}]
    set idc [expr {$pout / $vcc}]
    return [dict create \
        r_opt     $r_opt \
        pout      $pout \
        vcc       $vcc \
        idc       $idc \
        rdc       [expr {[dict get $set rdc_ratio] * $r_opt}] \
        lsh       [expr {[dict get $set KL] * $r_opt / $omega}] \
        csh       [expr {[dict get $set KC] / ($omega * $r_opt)}] \
        x         [expr {$kx * $r_opt}] \
        l0        [expr {$q_loaded * $r_opt / $omega}] \
        c0        [expr {1.0 / ($omega * $q_loaded * $r_opt)}] \
        ce        [expr {1.0 / ($omega * ($q_loaded - $kx) * $r_opt)}] \
        vpeak     [expr {[dict get $set peak_factor] * $vcc}] \
        isw_rms   [expr {[dict get $set isw_rms_ratio] * $idc}]]
}

# ----------------------------------------------------------------------------
# Design space
# ----------------------------------------------------------------------------
# Margins of one point against the limits, each positive when met.
proc ::classe::designset::margins {set f0 r_opt pout limits} {
    variable pi
    set vcc [dict get [supply $set [dict create r_opt $r_opt pout $pout]] vcc]
    set omega [expr {2 * $pi * $f0}]
    set values [dict create \
        vcc   $vcc \
        idc   [expr {$pout / $vcc}] \
        lsh   [expr {[dict get $set KL] * $r_opt / $omega}] \
        csh   [expr {[dict get $set KC] / ($omega * $r_opt)}] \
        vpeak [expr {[dict get $set peak_factor] * $vcc}]]
    set margins [dict create]
    foreach {name key} {idc_max idc lsh_max lsh vpeak_max vpeak} {
        set limit [dict get $limits $name]
        dict set margins $name [expr {($limit - [dict get $values $key]) / $limit}]
    }
    return [list $values $margins]
}

# The q grid from..to in steps, at most grid_most points: each point of
# each resistance is a row, a few hundredths of a second each.
variable ::classe::designset::grid_most 2001

proc ::classe::designset::grid {from to step} {
    variable grid_most
    if {$step <= 0 || $to < $from} {
        error "designset: keys q_from q_to q_step: no grid from $from to $to in steps of $step"
    }
    set points [expr {floor(($to - $from) / $step + 0.5) + 1}]
    if {$points > $grid_most} {
        error [format "designset: keys q_from q_to q_step: the grid from %s to %s in steps of %s\
            has %.0f points, more than %d" $from $to $step $points $grid_most]
    }
    set grid {}
    for {set index 0} {$index < $points} {incr index} {
        lappend grid [expr {$from + $index * $step}]
    }
    return $grid
}

# Rows over the q grid for each resistance, and for each resistance the
# intervals of q that meet every limit, their edges bisected between grid
# points. An edge names the limit that binds there. progress, when given,
# is called with the rows done and the rows in all after each row.
proc ::classe::designset::space {duty f0 pout resistances grid limits {progress {}}} {
    foreach name {idc_max lsh_max vpeak_max} {
        if {![dict exists $limits $name]} {
            error "designset: key $name: missing limit"
        }
        set limit [dict get $limits $name]
        if {![::classe::record::finite $limit] || $limit <= 0} {
            error "designset: key $name: not a positive number: $limit"
        }
    }
    set rows {}
    set intervals {}
    foreach r_opt $resistances {
        set previous {}
        set open {}
        foreach q $grid {
            if {[catch {solve $duty $q} set]} {
                lappend rows [dict create r_opt $r_opt q $q error $set]
                set ok 0
                set binding solution
            } else {
                lassign [margins $set $f0 $r_opt $pout $limits] values margins
                set ok 1
                set binding {}
                dict for {name margin} $margins {
                    if {$margin < 0} {
                        set ok 0
                        lappend binding $name
                    }
                }
                lappend rows [dict merge $values $set \
                    [dict create r_opt $r_opt q $q failed $binding]]
            }
            if {$progress ne ""} {
                {*}$progress [llength $rows] [expr {[llength $resistances] * [llength $grid]}]
            }

            if {$previous ne "" && $ok != [lindex $previous 1]} {
                set edge [edge $duty $f0 $r_opt $pout $limits [lindex $previous 0] $q]
                if {$ok} {
                    set open $edge
                } else {
                    lappend intervals [list $r_opt $open $edge]
                    set open {}
                }
            } elseif {$previous eq "" && $ok} {
                set open [list $q {grid}]
            }
            set previous [list $q $ok]
        }
        if {$open ne ""} {
            lappend intervals [list $r_opt $open [list [lindex $grid end] grid]]
        }
    }
    return [list $rows $intervals]
}

# Bisect the edge between a met and a missed grid point. Returns q at the
# met side and the limit that is missed past it.
proc ::classe::designset::edge {duty f0 r_opt pout limits from to} {
    set met_at [expr {[met $duty $f0 $r_opt $pout $limits $from] eq "" ? $from : $to}]
    set missed_at [expr {$met_at == $from ? $to : $from}]
    for {set index 0} {$index < 40} {incr index} {
        set middle [expr {($met_at + $missed_at) / 2.0}]
        if {[met $duty $f0 $r_opt $pout $limits $middle] eq ""} {
            set met_at $middle
        } else {
            set missed_at $middle
        }
    }
    return [list $met_at [met $duty $f0 $r_opt $pout $limits $missed_at]]
}

# Limits missed at one q, or solution when there is none.
proc ::classe::designset::met {duty f0 r_opt pout limits q} {
    if {[catch {solve $duty $q} set]} {
        return solution
    }
    set missed {}
    dict for {name margin} [lindex [margins $set $f0 $r_opt $pout $limits] 1] {
        if {$margin < 0} {
            lappend missed $name
        }
    }
    return $missed
}

# ----------------------------------------------------------------------------
# Ideal-switch bench
# ----------------------------------------------------------------------------
# A bench of the method, not of the stage: an ideal switch, ideal L and C
# and the load resistor. The series branch keeps its loaded Q, so the load
# current is not the pure sine that the design set assumes.
proc ::classe::designset::ideal_deck {values f0 duty {periods 200}} {
    set period [expr {1.0 / $f0}]
    set step   [expr {$period / 1000}]
    set window 5
    set from   [expr {($periods - $window) * $period}]
    set stop   [expr {$periods * $period}]
    set lines [list \
        "* Ideal-switch bench of the class-E design set" \
        [format ".param vcc=%.6g lsh=%.6g csh=%.6g ce=%.6g l0=%.6g rl=%.6g" \
            [dict get $values vcc] [dict get $values lsh] [dict get $values csh] \
            [dict get $values ce] [dict get $values l0] [dict get $values r_opt]] \
        [format ".param period=%.9g duty=%.6g" $period $duty] \
        "" \
        "vvcc  vcc   0     {vcc}" \
        "lsh   vcc   drain {lsh}" \
        "csh   drain 0     {csh}" \
        "vsw   drain sw    0" \
        "s1    sw    0     ctrl 0 ideal" \
        ".model ideal sw vt=0.5 vh=0 ron=1m roff=1g" \
        "vctrl ctrl  0     pulse(0 1 0 1p 1p {duty*period-1p} {period})" \
        "ce    drain tank  {ce}" \
        "l0    tank  out   {l0}" \
        "rl    out   0     {rl}" \
        "bpow  pow   0     v=v(out)*v(out)/{rl}" \
        "" \
        [format ".tran %.6g %.9g 0 %.6g" $step $stop $step] \
        [format ".meas tran vpeak max v(drain) from=%.9g to=%.9g" $from $stop] \
        [format ".meas tran vstart find v(drain) at=%.9g" [expr {$stop - $period}]] \
        [format ".meas tran vbefore find v(drain) at=%.9g" [expr {$stop - 1.005 * $period}]] \
        [format ".meas tran pout avg v(pow) from=%.9g to=%.9g" $from $stop] \
        [format ".meas tran ivcc avg i(vvcc) from=%.9g to=%.9g" $from $stop] \
        [format ".meas tran iswrms rms i(vsw) from=%.9g to=%.9g" $from $stop] \
        [format ".meas tran tcross when v(out)=0 rise=1 td=%.9g" [expr {$stop - $period}]] \
        [format ".meas tran vpeak_early max v(drain) from=%.9g to=%.9g" \
            [expr {$from - 50 * $period}] [expr {$stop - 50 * $period}]] \
        ".end"]
    return [join $lines \n]\n
}

proc ::classe::designset::ideal_run {folder values f0 duty {periods 200}} {
    set names {vpeak vstart vbefore pout ivcc iswrms tcross vpeak_early}
    set result [::classe::spice::run $folder [ideal_deck $values $f0 $duty $periods] $names]
    set drift [expr {abs([dict get $result vpeak] - [dict get $result vpeak_early]) \
        / [dict get $result vpeak]}]
    if {$drift > 1e-3} {
        error "designset: the ideal-switch bench has not settled after $periods periods\
            (peak moved by [format %.2g [expr {100 * $drift}]] % over the last 50)"
    }
    dict set result idc [expr {-[dict get $result ivcc]}]

    # Drain slope before turn-on, in V_CC per radian like the design set
    set slope [expr {([dict get $result vstart] - [dict get $result vbefore]) \
        / (0.005 * 2 * acos(-1)) / [dict get $values vcc]}]
    dict set result slope $slope

    # Load-current phase in the slides' convention: the current leaving the
    # drain rises through zero at w t = -phi - pi.
    set pi [expr {acos(-1)}]
    set crossing [expr {2 * $pi * ([dict get $result tcross] * $f0 - ($periods - 1))}]
    set phase [expr {-$crossing - $pi}]
    while {$phase <= -$pi} {
        set phase [expr {$phase + 2 * $pi}]
    }
    while {$phase > $pi} {
        set phase [expr {$phase - 2 * $pi}]
    }
    dict set result phase $phase
    return $result
}

# ----------------------------------------------------------------------------
# Verdict of the study case
# ----------------------------------------------------------------------------
# Tabled values of the reference slides' study case, row Ideal: L_SH and
# C_SH from Study Case III (circuit values), V_max from Study Case II (goals).
# Each: figure, reference and relative tolerance.
variable ::classe::designset::study_references {
    L_SH_nH            1.5  0.01
    C_SH_pF            15.7 0.01
    vpeak_ideal_sim_mV 2017 0.02
}

# One row a check of the figures: name, value, reference, tolerance and
# pass or FAIL.
proc ::classe::designset::study_verdict {figures} {
    variable study_references
    set rows {}
    foreach {name reference tolerance} $study_references {
        if {![dict exists $figures $name]} {
            error "designset: study: no figure $name"
        }
        set value [dict get $figures $name]
        set met [expr {abs($value - $reference) <= $tolerance * $reference}]
        lappend rows [list $name $value $reference $tolerance [expr {$met ? "pass" : "FAIL"}]]
    }
    return $rows
}

# ----------------------------------------------------------------------------
# Step 1 from a design file
# ----------------------------------------------------------------------------
# Step 1 needs f0, duty, q and q_loaded, and two of r_opt, pout and
# vcc_nom.
namespace eval ::classe::designset {
    variable needed   {f0 Hz duty - q - q_loaded -}
    variable supplies {r_opt ohm pout mW vcc_nom V}
}

proc ::classe::designset::inputs {design} {
    variable needed
    variable supplies
    ::classe::record::design_check $design
    if {![dict exists $design design]} {
        error "designset: key design: missing"
    }
    set values [dict create design [lindex [dict get $design design] 0]]
    foreach {key unit} $needed {
        if {![dict exists $design $key]} {
            error "designset: key $key: missing"
        }
        set value [lindex [dict get $design $key] 0]
        if {[llength [lindex [dict get $design $key] 0]] != 1} {
            error "designset: key $key: expected one value"
        }
        dict set values $key [::classe::record::number $key $value]
    }
    set given [dict create]
    foreach {key unit} $supplies {
        if {[dict exists $design $key]} {
            set value [::classe::record::number $key [lindex [dict get $design $key] 0]]
            dict set given [dict get {r_opt r_opt pout pout vcc_nom vcc} $key] \
                [expr {$key eq "pout" ? $value * 1e-3 : $value}]
        }
    }
    if {[dict size $given] != 2} {
        error "designset: keys r_opt pout vcc_nom: give exactly two, got\
            [expr {[dict size $given] ? [join [dict keys $given] {, }] : {none}}]"
    }
    dict set values supply $given
    return $values
}

# Step 1 results as record entries.
proc ::classe::designset::step {file_values} {
    set inputs [inputs $file_values]
    dict with inputs {}
    set set [solve $duty $q]
    set values [elements $set $f0 $q_loaded [supply $set $supply]]

    set entries [list \
        design        $design                        - \
        origin        step1                          - \
        f0            $f0                            Hz \
        duty          $duty                          - \
        q             $q                             - \
        q_loaded      $q_loaded                      - \
        r_opt         [dict get $values r_opt]       ohm \
        vcc_nom       [dict get $values vcc]         V \
        pout          [expr {1e3 * [dict get $values pout]}] mW \
        p             [dict get $set p]              - \
        phase         [dict get $set phase_rad]      rad \
        kl            [dict get $set KL]             - \
        kc            [dict get $set KC]             - \
        kx            [dict get $set KX]             - \
        kp            [dict get $set KP]             - \
        peak_factor   [dict get $set peak_factor]    - \
        rdc_ratio     [dict get $set rdc_ratio]      - \
        isw_rms_ratio [dict get $set isw_rms_ratio]  - \
        lsh           [expr {1e9 * [dict get $values lsh]}]  nH \
        csh           [expr {1e12 * [dict get $values csh]}] pF \
        x             [dict get $values x]           ohm \
        l0            [expr {1e9 * [dict get $values l0]}]   nH \
        ce            [expr {1e12 * [dict get $values ce]}]  pF \
        idc           [expr {1e3 * [dict get $values idc]}]  mA \
        rdc           [dict get $values rdc]         ohm \
        vpeak         [dict get $values vpeak]       V \
        isw_rms       [expr {1e3 * [dict get $values isw_rms]}] mA]
    set record [dict create]
    foreach {key value unit} $entries {
        if {$unit ne "-" || $key in {duty q q_loaded p kl kc kx kp peak_factor rdc_ratio isw_rms_ratio}} {
            set value [format %.6g $value]
            if {![::classe::record::finite $value]} {
                error "designset: key $key: $value is not a finite number"
            }
        }
        dict set record $key [list $value $unit]
    }
    return [list $record $set $values]
}

variable ::classe::designset::sections {
    {Design}              {design origin f0 duty q q_loaded r_opt vcc_nom pout}
    {Design set}          {p phase kl kc kx kp peak_factor rdc_ratio isw_rms_ratio}
    {Circuit}             {lsh csh x l0 ce idc rdc vpeak isw_rms}
}
