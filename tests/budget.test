# ============================================================================
# budget.test : loss budget of the extracted stage
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::support::root studies loss_budget.tcl]

set pi [expr {acos(-1)}]

# ----------------------------------------------------------------------------
# Synthetic switch
# ----------------------------------------------------------------------------
# One period of N samples. The gate rises from 0 to 3 V over samples
# [rise, rise + ramp) and falls over [fall, fall + ramp). While it rises
# between 10 % and 90 %, the drain falls linearly from V0 to 0 as the
# current rises from 0 to I0, so the overlap dissipates V0 I0 / 6 on
# average over that time. While it is high the switch carries I0 in R_on,
# and while it falls between 90 % and 10 % the drain rises to V1 as the
# current falls to 0.
proc switch_wave {args} {
    set options [dict merge {count 1000 rise 100 ramp 100 fall 500 level 3.0
        v0 1.4 v1 0.6 i0 0.05 ron 2.0} $args]
    dict with options {}
    set gate {}
    set power {}
    set on_start  [expr {$rise + 0.1 * $ramp}]
    set on_end    [expr {$rise + 0.9 * $ramp}]
    set off_start [expr {$fall + 0.1 * $ramp}]
    set off_end   [expr {$fall + 0.9 * $ramp}]
    for {set index 0} {$index < $count} {incr index} {
        if {$index < $rise} {
            set value 0.0
        } elseif {$index < $rise + $ramp} {
            set value [expr {$level * ($index - $rise) / double($ramp)}]
        } elseif {$index < $fall} {
            set value $level
        } elseif {$index < $fall + $ramp} {
            set value [expr {$level * (1.0 - ($index - $fall) / double($ramp))}]
        } else {
            set value 0.0
        }
        lappend gate $value

        # rising edge: index on_start + 1 .. on_end - 1 lie strictly inside
        if {$value > 0.1 * $level && $value < 0.9 * $level && $index < $fall} {
            set share [expr {($index - $on_start) / ($on_end - $on_start)}]
            lappend power [expr {$v0 * (1.0 - $share) * $i0 * $share}]
        } elseif {$value >= 0.9 * $level} {
            lappend power [expr {$i0 * $i0 * $ron}]
        } elseif {$value > 0.1 * $level && $value < 0.9 * $level} {
            set share [expr {($index - $off_start) / ($off_end - $off_start)}]
            lappend power [expr {$v1 * $share * $i0 * (1.0 - $share)}]
        } else {
            lappend power 0.0
        }
    }
    return [list $gate $power]
}

# hand values of the defaults, as means over the period: 80 samples of
# each edge and the 320 from the gate's 90 % on the way up to its 90 % on
# the way down
proc switch_hand {} {
    set count 1000.0
    set edge 80.0
    return [dict create \
        turn_on    [expr {1.4 * 0.05 / 6.0 * $edge / $count}] \
        turn_off   [expr {0.6 * 0.05 / 6.0 * $edge / $count}] \
        conduction [expr {0.05 * 0.05 * 2.0 * (500 + 10 - 190) / $count}] \
        off        0.0]
}

test budget-phases-hand {the phase split of a known switch against the hand values} -body {
    lassign [switch_wave] gate power
    set got [::budget::phases $gate $power 0 1000]
    ::support::compare $got [list \
        turn_on    [dict get [switch_hand] turn_on]    0.03 rel \
        turn_off   [dict get [switch_hand] turn_off]   0.03 rel \
        conduction [dict get [switch_hand] conduction] 0.01 rel \
        off        0.0                                 1e-12 abs]
} -result {}

# A split that took the edges the wrong way round would give turn-on
# V1 I0 / 6 and turn-off V0 I0 / 6, which differ by more than 2.
test budget-phases-edges-apart {turn-on and turn-off are told apart} -body {
    lassign [switch_wave] gate power
    set got [::budget::phases $gate $power 0 1000]
    expr {[dict get $got turn_on] / [dict get $got turn_off] > 2.0}
} -result 1

test budget-phases-edges-swapped {a switch with the larger overlap at turn-off} -body {
    lassign [switch_wave v0 0.6 v1 1.4] gate power
    set got [::budget::phases $gate $power 0 1000]
    ::support::compare $got [list \
        turn_on  [dict get [switch_hand] turn_off] 0.03 rel \
        turn_off [dict get [switch_hand] turn_on]  0.03 rel]
} -result {}

test budget-phases-flat-gate {a gate that never rises is refused} -body {
    catch {::budget::phases [lrepeat 100 0.0] [lrepeat 100 0.0] 0 100} message
    set message
} -result {budget: the gate never rises}

# ----------------------------------------------------------------------------
# Whole split on synthetic waveforms
# ----------------------------------------------------------------------------
# Eight periods of 200 samples. VCC 1 V draws 50 mA, VDD 3 V draws 10 mA,
# and every part is a constant, so the hand split is the parts as given;
# the power fed through the gates comes off the switch's share.
proc synthetic_data {args} {
    set options [dict merge {
        output 20e-3 lsh 3e-3 ls 2e-3 wire_drain 1e-3 wire_source 2e-3 wire_output 0.5e-3
        mim 0.5e-3 switch 21.5e-3 gate_fed 0.5e-3 idd 10e-3 isup {last 6e-3 nand 1e-3 stage1 1e-3 latch 1e-3 buffer 1e-3}
        gate_charge 2e-3 drop {}} $args]
    dict with options {}
    set f0 990e6
    set samples 200
    set periods 8
    set step [expr {1.0 / ($f0 * $samples)}]
    set names {time v(drain) v(rfout) i(vvcc) i(vvdd) i(vin) v(xdut.g0) v(xdut.g1) v(xdut.g2)
        v(vcc) v(vdd) psw0 psw1 psw2 isw0 isw1 isw2 ig0 ig1 ig2 pg0 pg1 pg2
        pw_drain pw_source pw_output pw_ground pmim plsh pls}
    foreach role [dict keys $isup] {
        lappend names isup_$role
    }
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set amplitude [expr {sqrt(2.0 * 50 * $output)}]
    for {set index 0} {$index <= $periods * $samples} {incr index} {
        set t [expr {$index * $step}]
        set phase [expr {$index % $samples}]
        set gate [expr {$phase >= 20 && $phase < 100 ? 3.0 : ($phase >= 10 && $phase < 20 ? 0.3 * ($phase - 10) : 0.0)}]
        set row [dict create time $t v(drain) [expr {$phase < 100 ? 0.1 : 2.0}] \
            v(rfout) [expr {$amplitude * sin(2 * $::pi * $f0 * $t)}] \
            i(vvcc) -0.05 i(vvdd) [expr {-$idd}] i(vin) 0.0 \
            v(xdut.g0) $gate v(xdut.g1) $gate v(xdut.g2) $gate v(vcc) 1.0 v(vdd) 3.0 \
            psw0 [expr {$switch / 3.0}] psw1 [expr {$switch / 3.0}] psw2 [expr {$switch / 3.0}] \
            isw0 0.01 isw1 0.02 isw2 0.04 \
            ig0 [expr {$phase < 100 ? 2.0 * $gate_charge / 3.0 : -2.0 * $gate_charge / 3.0}] \
            ig1 0.0 ig2 0.0 pg0 $gate_fed pg1 0.0 pg2 0.0 \
            pw_drain $wire_drain pw_source $wire_source pw_output $wire_output pw_ground 1e-3 \
            pmim $mim plsh $lsh pls $ls]
        dict for {role current} $isup {
            dict set row isup_$role $current
        }
        foreach name $names {
            if {$name ni $drop} {
                dict lappend data $name [dict get $row $name]
            }
        }
    }
    foreach name $drop {
        dict unset data $name
    }
    return $data
}

test budget-parts-hand {every part of the synthetic stage comes back as put in} -body {
    lassign [::budget::parts [synthetic_data] 990e6 50] vcc vdd figures
    set misses [::support::compare $vcc {
        output           20e-3  1e-3 rel
        harmonics        0.0    1e-6 abs
        L_SH             3e-3   1e-9 rel
        L_s              2e-3   1e-9 rel
        wiring_drain     1e-3   1e-9 rel
        wiring_source    2e-3   1e-9 rel
        wiring_output    0.5e-3 1e-9 rel
        mim              0.5e-3 1e-9 rel
        switch_fed_by_gate -0.5e-3 1e-9 rel}]
    set switch 0.0
    foreach phase {conduction turn_on turn_off off} {
        set switch [expr {$switch + [dict get $vcc switch_$phase]}]
    }
    lappend misses {*}[::support::compare [dict create switch $switch] {switch 21.5e-3 1e-9 rel}]
    # gate current 4/3 mA for half the period: 3 V x 2/3 mA into the gates
    lappend misses {*}[::support::compare $vdd {
        switch_gates  2e-3  1e-9 rel
        last_rest     16e-3 1e-9 rel
        nand          3e-3  1e-9 rel
        stage1        3e-3  1e-9 rel
        latch         3e-3  1e-9 rel
        buffer        3e-3  1e-9 rel}]
    lappend misses {*}[::support::compare $figures {
        pvcc      50e-3 1e-9 rel
        pvdd      30e-3 1e-9 rel
        vcc_sum   50e-3 1e-3 rel
        vdd_sum   30e-3 1e-9 rel}]
    return $misses
} -result {}

foreach {name column pattern} {
    switch   psw1          {no vector psw1}
    gate_fed pg2           {no vector pg2}
    gate     v(xdut.g2)    {no vector v\(xdut.g2\)}
    latch    isup_latch    {no supply current of the latch devices}
    inductor plsh          {no vector plsh}
} {
    test budget-parts-missing-$name "a loss file without $column is refused" -body {
        catch {::budget::parts [synthetic_data drop [list $column]] 990e6 50} message
        regexp -- $pattern $message
    } -result 1
}

test budget-garbled-file {a garbled loss file is refused} -body {
    set folder [::support::scratch]
    try {
        set path [file join $folder loss.dat]
        set data [synthetic_data]
        set names [dict keys $data]
        set lines [list [join $names " "]]
        set count [llength [dict get $data time]]
        for {set index 0} {$index < $count} {incr index} {
            lappend lines [join [lmap name $names {lindex [dict get $data $name] $index}] " "]
        }
        lset lines 700 [string map {e- x-} [lindex $lines 700]]
        ::support::write_lines $path $lines
        catch {::budget::parts [::measure::load $path] 990e6 50} message
    } finally {
        ::support::discard $folder
    }
    regexp {not a number} $message
} -result 1

# ----------------------------------------------------------------------------
# Adding up
# ----------------------------------------------------------------------------
# The synthetic parts add up to 50 mW of VCC and 30 mW of VDD. The power
# bench's own figures are moved just inside and just past 1 % either way.
foreach {name vcc vdd verdict} {
    vcc-inside-low   50.49 30.0 0
    vcc-past-low     50.51 30.0 1
    vcc-inside-high  49.51 30.0 0
    vcc-past-high    49.49 30.0 1
    vdd-inside-low   50.0  30.29 0
    vdd-past-low     50.0  30.31 1
} {
    test budget-check-$name "parts against a power bench of $vcc and $vdd mW" -body {
        lassign [::budget::parts [synthetic_data] 990e6 50] - - figures
        # the synthetic output is a sampled sine, a hair off 20 mW
        dict set figures vcc_sum 50e-3
        catch {::budget::check $figures [dict create pvcc_mw $vcc pvdd_mw $vdd]}
    } -result $verdict
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
set composed ".control\noption klu\noption rshunt=1e12\ntran 1p 1n\nlinearize v(a)\nwrdata power.dat v(a)\n.endc\n.end"

test budget-deck {saves before the transient, sums after it, one write, no KLU} -body {
    split [::budget::deck $composed {{save v(a)}} {{let pa = v(a)}} {pa}] \n
} -result {.control {option rshunt=1e12} {save v(a)} {tran 1p 1n} {let pa = v(a)} {linearize pa} {wrdata loss.dat pa} .endc .end}

foreach {name text pattern} {
    no-tran   ".control\nwrdata power.dat v(a)\n.endc"                      {0 lines matching '\^\\s\*tran}
    two-write ".control\ntran 1p 1n\nwrdata a v(a)\nwrdata b v(a)\n.endc" {2 lines matching '\^\\s\*wrdata}
} {
    test budget-deck-refuses-$name "a composed deck with $name is refused" -body {
        if {![catch {::budget::deck $text {} {} {pa}} message]} {
            return "accepted"
        }
        expr {[regexp -- $pattern $message] ? "" : $message}
    } -result {}
}

cleanupTests
