# ============================================================================
# extraction.test : net-group shorting and last-stage current probes
# ============================================================================

source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $::support::root studies extraction_loss.tcl]
source [file join $::support::root studies metal_current.tcl]

set small [file join $::support::cases extraction]

proc small_positions {} {
    global small
    return [::loss::positions [file join $small small.res.ext] \
        [::loss::port_labels [::support::slurp [file join $small small.spice]] {IN VSS DRAIN}]]
}

proc small_short {groups {top 0.0}} {
    global small
    return [::loss::short [::support::slurp [file join $small small.spice]] $groups \
        [small_positions] $top]
}

proc resistors {text} {
    return [lmap line [lsearch -all -inline -regexp [split $text \n] {^R}] {lindex $line 0}]
}

# ----------------------------------------------------------------------------
# Node positions
# ----------------------------------------------------------------------------
test extraction-positions-scale {Magic's 0.5 centimicron unit gives 5 nm a step} -body {
    set positions [small_positions]
    list [dict get $positions label7xn1] [dict get $positions VSS] [dict get $positions DRAIN]
} -result {{0.5 12.6} {0.0 0.0} {1.0 0.0}}

test extraction-positions-no-scale {a resistance file without its scale line} -body {
    set folder [::support::scratch]
    try {
        set path [file join $folder bad.res.ext]
        ::support::write_lines $path [lrange [::support::read_lines [file join $small small.res.ext]] 1 end]
        ::loss::positions $path {}
    } finally {
        ::support::discard $folder
    }
} -returnCodes error -match glob -result {*no scale line}

test extraction-positions-garbled-node {a node line with a letter for its height} -body {
    set folder [::support::scratch]
    try {
        set path [file join $folder bad.res.ext]
        set lines [::support::read_lines [file join $small small.res.ext]]
        lset lines 2 {rnode "label7x.t1" 0 0 100 4O0 0}
        ::support::write_lines $path $lines
        ::loss::positions $path {}
    } finally {
        ::support::discard $folder
    }
} -returnCodes error -match glob -result {*unparsed node*}

test extraction-port-labels {ports take Magic's labels from their pieces' names} -body {
    ::loss::port_labels "X1 DRAIN__label9xt1 g0 VSS__label7xt1 VSS m\nR1 VSS VSS__label7xn2 1" {IN VSS DRAIN}
} -result {DRAIN label9x VSS label7x}

test extraction-port-labels-conflict {one port with pieces of two labels} -body {
    ::loss::port_labels "R1 VSS__label7xt1 VSS__label8xt2 1" {VSS}
} -returnCodes error -match glob -result {*port VSS has pieces of*}

test extraction-positions-missing-file {no resistance file} -body {
    ::loss::positions [file join $small none.res.ext] {}
} -returnCodes error -match glob -result {*cannot read*}

# ----------------------------------------------------------------------------
# Shorting
# ----------------------------------------------------------------------------
test extraction-short-drain {only the drain's wire resistor goes, its nodes merge on DRAIN} -body {
    lassign [small_short drain] text dropped
    list $dropped [resistors $text] [lindex [lsearch -inline -regexp [split $text \n] {^X1 }] 1] \
        [llength [lsearch -all -regexp [split $text \n] {^C1 }]]
} -result {1 {R2 R3 R4 R5 R6 R7} DRAIN 0}

test extraction-short-gates {a gate chain merges onto the bare gate net} -body {
    lassign [small_short gates] text dropped
    set lines [split $text \n]
    list $dropped [lindex [lsearch -inline -regexp $lines {^X1 }] 2] \
        [lindex [lsearch -inline -regexp $lines {^X2 }] 1]
} -result {2 g0 g0}

test extraction-short-source-edge {VSS resistors split at 6.3 um above the switch top, inside} -body {
    lassign [small_short source] text dropped
    list $dropped [resistors $text]
} -result {2 {R1 R4 R5 R6 R7}}

test extraction-short-ground-edge {VSS resistor 0.01 um past the band goes with the ground} -body {
    lassign [small_short ground] text dropped
    list $dropped [resistors $text]
} -result {1 {R1 R2 R3 R5 R6 R7}}

test extraction-short-switch-top {a higher switch top moves the split} -body {
    lassign [small_short ground 1.0] text dropped
    list $dropped [resistors $text]
} -result {0 {R1 R2 R3 R4 R5 R6 R7}}

test extraction-short-logic {the logic group takes nets no other group names} -body {
    lassign [small_short logic] text dropped
    list $dropped [resistors $text]
} -result {1 {R1 R2 R3 R4 R5 R6}}

test extraction-short-garbled-resistor {a resistor value with a letter} -body {
    ::loss::short "R1 DRAIN DRAIN__label9xt1 0.2S" drain [small_positions] 0.0
} -returnCodes error -match glob -result {*unparsed resistor*}

test extraction-short-unknown-position {a VSS node that the resistance file lacks} -body {
    ::loss::short "R1 VSS VSS__label7xt99 0.2" source [small_positions] 0.0
} -returnCodes error -match glob -result {*no position for node VSS__label7xt99}

# ----------------------------------------------------------------------------
# Study configurations
# ----------------------------------------------------------------------------
proc study_config {base args} {
    set folder [::support::scratch]
    try {
        set path [file join $folder base.toml]
        ::support::write_lines $path $base
        return [::support::read_lines [::loss::config $folder rc-drain rc [lindex $args 0] $path]]
    } finally {
        ::support::discard $folder
    }
}

test extraction-config-rename {the study configuration renames the project's own} -body {
    lrange [study_config {{include = "x.toml"} {name = "old"} {[[cell]]} {name = "cell"} {parasitics = "rc"}} \
        build/study/rc-drain.spice] 1 end
} -result {{name = "study-rc-drain"} {include = "x.toml"} {[[cell]]} {name = "cell"} {parasitics = "rc"} {extracted  = "build/study/rc-drain.spice"}}

test extraction-config-no-parasitics {a configuration without a parasitics line} -body {
    study_config {{include = "x.toml"} {[[cell]]} {name = "cell"}}
} -returnCodes error -match glob -result {*expected one parasitics line, found 0}

# ----------------------------------------------------------------------------
# Last-stage probes
# ----------------------------------------------------------------------------
set stage {
.subckt classe_pa IN VSS DRAIN
X1 DRAIN__label9xt1 g0__label0xt1 VSS__label7xt1 VSS sg13_hv_nmos w=10u l=0.45u
X2 g0__label0xt2 d0s2__a_10_20t1 VSS__label7xn1 VSS sg13_hv_nmos w=5u l=0.45u
X3 g1__label1xt2 d1s2 VDD__label8xt1 VDD sg13_hv_pmos w=5u l=0.4u
X4 RFOUT VSS cap_cmim w=30u l=30u
.ends classe_pa
}

test current-probe-last-stage {fingers driving a gate net get drain and source probes} -body {
    lassign [::current::probe $stage] text probes
    set lines [split $text \n]
    list $probes [lsearch -inline -regexp $lines {^X2 }] [lsearch -inline -regexp $lines {^vpd_0_n_1 }]
} -result {{vpd_0_n_1 vps_0_n_1 vpd_1_p_1 vps_1_p_1} {X2 pd_0_n_1 d0s2__a_10_20t1 ps_0_n_1 VSS sg13_hv_nmos w=5u l=0.45u} {vpd_0_n_1 g0__label0xt2 pd_0_n_1 0}}

test current-probe-switch {a switch finger gets its own drain and source probes} -body {
    lassign [::current::probe $stage] text probes switches
    set lines [split $text \n]
    list $switches [lsearch -inline -regexp $lines {^X1 }] [lsearch -inline -regexp $lines {^vwd_0_1 }]
} -result {{vwd_0_1 vws_0_1} {X1 wd_0_1 g0__label0xt1 ws_0_1 VSS sg13_hv_nmos w=10u l=0.45u} {vwd_0_1 DRAIN__label9xt1 wd_0_1 0}}

test current-probe-switch-swapped {a switch finger listed with DRAIN as its source} -body {
    lassign [::current::probe "X9 VSS__label7xt5 g2__label2xt1 DRAIN__label9xt4 VSS sg13_hv_nmos w=10u l=0.45u\n$stage"] \
        text probes switches
    list [lindex $switches 0] [lsearch -inline -regexp [split $text \n] {^vwd_2_1 }]
} -result {vwd_2_1 {vwd_2_1 DRAIN__label9xt4 wd_2_1 0}}

# ----------------------------------------------------------------------------
# Composed runs
# ----------------------------------------------------------------------------
proc composed_case {names corner duty} {
    set folder [::support::scratch]
    try {
        foreach name $names {
            file mkdir [file join $folder spec power $name]
        }
        set path [::loss::composed $folder $corner $duty]
        return [file tail $path]
    } finally {
        ::support::discard $folder
    }
}

set runs {ss_hot_low ss_hot_low_duty_shift_1 ss_hot_low_wcs ss_hot_low_wcs_duty_shift_1
    tt tt_sample_1 ff_cold_high_bcs_duty_shift_1_ls_scale_0.608_vcc_scale_1.54
    ff_cold_high_bcs_ls_scale_0.608_vcc_scale_1.54}

foreach {corner duty expected} {
    ss_hot_low       nominal ss_hot_low
    ss_hot_low       long    ss_hot_low_duty_shift_1
    ss_hot_low_wcs   nominal ss_hot_low_wcs
    ss_hot_low_wcs   long    ss_hot_low_wcs_duty_shift_1
    tt               nominal tt
    ff_cold_high_bcs long    ff_cold_high_bcs_duty_shift_1_ls_scale_0.608_vcc_scale_1.54
    ff_cold_high_bcs nominal ff_cold_high_bcs_ls_scale_0.608_vcc_scale_1.54
} {
    test loss-composed-$corner-$duty "the composed run of $corner at the $duty duty" -body {
        composed_case $runs $corner $duty
    } -result $expected
}

set ends {ff_cold_high ff_cold_high_duty_shift_1 ff_cold_high_duty_shift_1_ls_scale_0.95_lsh_scale_0.95
    ff_cold_high_duty_shift_1_ls_scale_1.05_lsh_scale_1.05 ff_cold_high_bcs_duty_shift_1}

test loss-composed-inductor-ends {the runs of the inductor-end row are left out} -body {
    list [composed_case $ends ff_cold_high long] [composed_case $ends ff_cold_high nominal]
} -result {ff_cold_high_duty_shift_1 ff_cold_high}

test loss-composed-none {a corner that did not run is refused} -body {
    composed_case $runs ff_cold_high nominal
} -returnCodes error -match glob -result {*0 composed runs of ff_cold_high*}

test loss-composed-two {two runs of one corner and duty are refused} -body {
    composed_case {tt tt_vcc_scale_1.2} tt nominal
} -returnCodes error -match glob -result {*2 composed runs of tt*}

# ----------------------------------------------------------------------------
# Segment code
# ----------------------------------------------------------------------------
set enables "Ven0  en0 0 {vdd}\nVen1  en1 0 {vdd}\nVen2  en2 0 {vdd}\nVin in 0 0"

test current-code-1 {code 1 keeps EN0 and sets EN1 and EN2 to 0} -body {
    split [::current::code $enables 1] \n
} -result {{Ven0  en0 0 {vdd}} {Ven1  en1 0 0} {Ven2  en2 0 0} {Vin in 0 0}}

test current-code-6 {code 6 sets EN0 alone to 0} -body {
    lrange [split [::current::code $enables 6] \n] 0 2
} -result {{Ven0  en0 0 0} {Ven1  en1 0 {vdd}} {Ven2  en2 0 {vdd}}}

test current-code-7 {code 7 leaves the deck as it was} -body {
    expr {[::current::code $enables 7] eq $enables}
} -result 1

foreach code {0 8 07 x} {
    test current-code-refused-$code "code $code is refused" -body {
        ::current::code $enables $code
    } -returnCodes error -match glob -result {*is not 1 to 7}
}

test current-code-missing-enable {a deck with two enable sources is refused} -body {
    ::current::code "Ven0 en0 0 {vdd}\nVen1 en1 0 {vdd}" 1
} -returnCodes error -match glob -result {*2 enable sources*}

test current-probe-swapped {a finger listed with its gate-net side as source} -body {
    lassign [::current::probe "X7 VSS__label7xt3 d2s2 g2__label2xt8 VSS sg13_hv_nmos w=5u l=0.45u"] text probes
    list $probes [split $text \n]
} -result {{vpd_2_n_1 vps_2_n_1} {{vpd_2_n_1 g2__label2xt8 pd_2_n_1 0} {vps_2_n_1 VSS__label7xt3 ps_2_n_1 0} {X7 ps_2_n_1 d2s2 pd_2_n_1 VSS sg13_hv_nmos w=5u l=0.45u}}}

test current-probe-none {a netlist with no last stage} -body {
    ::current::probe "X1 DRAIN g0 VSS VSS sg13_hv_nmos w=10u l=0.45u"
} -returnCodes error -match glob -result {*no last-stage finger*}

test current-deck-no-control {a composed deck without a control block} -body {
    ::current::deck "* title\nV1 a 0 1\n.end"
} -returnCodes error -match glob -result {*0 lines matching*wrdata*expected 1}

test current-deck-keeps-transient {only the wrdata line of the control block is replaced} -body {
    lrange [split [::current::deck ".control\ntran 1p 1n\nwrdata power.dat v(a)\n.endc\n.end" {g0}] \n] 1 3
} -result {{tran 1p 1n} {wrdata currents.dat v(vdd) alli} {wrdata nodes0.dat v(xdut.g0)}}

test current-deck-default-solver {the probed deck runs on the default solver} -body {
    lrange [split [::current::deck ".control\noption klu\noption rshunt=1e12\ntran 1p 1n\nwrdata power.dat v(a)\n.endc" {}] \n] 0 3
} -result {.control {option rshunt=1e12} {tran 1p 1n} {wrdata currents.dat v(vdd) alli}}

test current-lateral-no-cut {a strap with no resistor along it} -body {
    ::current::lateral [dict create] {{ga gb 1.0 2.0 2.0}} 2000 4000
} -returnCodes error -match glob -result {*no wire resistor runs along the strap}

# ----------------------------------------------------------------------------
# Current figures
# ----------------------------------------------------------------------------
# Eight periods of 990 MHz on the power bench's time step; each column is a
# sine of the given amplitude, so its rms over the last four periods is the
# amplitude over sqrt(2).
proc sines {columns} {
    set step [format %.6g [expr {1.0 / (500 * 990e6)}]]
    set time {}
    for {set index 0} {$index <= 4000} {incr index} {
        lappend time [expr {$index * $step}]
    }
    set data [dict create time $time]
    foreach {name amplitude phase} $columns {
        dict set data $name [lmap t $time {expr {$amplitude * sin(2 * acos(-1) * 990e6 * $t + $phase)}}]
    }
    return $data
}

proc finger_probes {first second} {
    set columns [list vvdd#branch 0.01 0]
    set probes {}
    foreach segment {0 1 2} {
        foreach kind {n p} {
            foreach terminal {d s} {
                set count [expr {$segment == 0 && $kind eq "n" ? 2 : 1}]
                for {set index 1} {$index <= $count} {incr index} {
                    set name vp${terminal}_${segment}_${kind}_$index
                    set amplitude [expr {$segment == 0 && $kind eq "n" && $terminal eq "d"
                        ? ($index == 1 ? $first : $second) : 1e-3}]
                    lappend columns v.xdut.$name#branch $amplitude 0
                    lappend probes $name
                }
            }
        }
    }
    return [::current::figures [sines $columns] $probes 990e6]
}

proc row_of {rows name} {
    set row [lsearch -inline -index 0 $rows $name]
    return [list [format %.4f [expr {1e3 * [lindex $row 1]}]] [format %.4f [expr {1e3 * [lindex $row 2]}]]]
}

test current-figures-rail {VDD rail rms and peak of a 10 mA sine} -body {
    row_of [finger_probes 2e-3 1e-3] vdd_rail
} -result {7.0711 10.0000}

test current-figures-worst-first {worst drain finger when the first is larger} -body {
    row_of [finger_probes 2e-3 1e-3] nd_finger_0
} -result {1.4142 2.0000}

test current-figures-worst-second {worst drain finger when the second is larger} -body {
    row_of [finger_probes 1e-3 2e-3] nd_finger_0
} -result {1.4142 2.0000}

test current-figures-gate-sum {gate current is the sum of the stage's drain fingers} -body {
    row_of [finger_probes 2e-3 1e-3] gate_0
} -result {2.8284 4.0000}

test current-figures-missing-probe {a probe with no column in the data} -body {
    ::current::figures [sines {vvdd#branch 0.01 0}] {vpd_0_n_1 vps_0_n_1} 990e6
} -returnCodes error -match glob -result {*0 vectors match*}

# ----------------------------------------------------------------------------
# Switch fingers and ratings
# ----------------------------------------------------------------------------
# Two fingers in segment 0 of the given amplitudes, one of 1 mA in each of
# the others, and sources of half the drain amplitude.
proc switch_rows {first second {with {0 1 2}}} {
    set columns [list vvdd#branch 0.01 0 v.xdut.vpd_0_n_1#branch 1e-3 0 v.xdut.vps_0_n_1#branch 1e-3 0]
    set switches {}
    foreach segment $with {
        set count [expr {$segment == 0 ? 2 : 1}]
        for {set index 1} {$index <= $count} {incr index} {
            set amplitude [expr {$segment > 0 ? 1e-3 : ($index == 1 ? $first : $second)}]
            lappend columns v.xdut.vwd_${segment}_$index#branch $amplitude 0 \
                v.xdut.vws_${segment}_$index#branch [expr {-0.5 * $amplitude}] 0
            lappend switches vwd_${segment}_$index vws_${segment}_$index
        }
    }
    foreach segment {1 2} {
        foreach kind {n p} {
            lappend columns v.xdut.vpd_${segment}_${kind}_1#branch 1e-3 0 v.xdut.vps_${segment}_${kind}_1#branch 1e-3 0
        }
    }
    lappend columns v.xdut.vpd_0_p_1#branch 1e-3 0 v.xdut.vps_0_p_1#branch 1e-3 0
    set probes {}
    foreach segment {0 1 2} {
        foreach kind {n p} {
            lappend probes vpd_${segment}_${kind}_1 vps_${segment}_${kind}_1
        }
    }
    return [::current::figures [sines $columns] $probes 990e6 {} $switches]
}

test current-switch-worst-first {worst switch drain finger when the first is larger} -body {
    row_of [switch_rows 4e-3 2e-3] sw_drain_0
} -result {2.8284 4.0000}

test current-switch-worst-second {worst switch drain finger when the second is larger} -body {
    row_of [switch_rows 2e-3 4e-3] sw_drain_0
} -result {2.8284 4.0000}

test current-switch-source {source fingers are taken on their own} -body {
    row_of [switch_rows 2e-3 4e-3] sw_source_0
} -result {1.4142 2.0000}

test current-switch-bus {the drain bus carries the sum of every switch finger} -body {
    row_of [switch_rows 2e-3 4e-3] drain_bus
} -result {5.6569 8.0000}

test current-switch-missing-segment {a segment without switch probes is refused} -body {
    switch_rows 2e-3 4e-3 {0 1}
} -returnCodes error -match glob -result {*no switch finger probes of segment*}

# rms values just under and just over a rating, for a row counted once and
# for a shared driver stripe counted twice
foreach {name row rms over} {
    switch-under  sw_drain_0   3.569e-3 {}
    switch-over   sw_drain_0   3.571e-3 sw_drain_0
    stripe-under  nd_finger_1  0.589e-3 {}
    stripe-over   nd_finger_1  0.591e-3 nd_finger_1
    bus-under     drain_bus    209.9e-3 {}
    bus-over      drain_bus    210.1e-3 drain_bus
} {
    test current-rating-$name "$row at [expr {1e3 * $rms}] mA rms" -body {
        lindex [::current::verdict [::current::use [list [list $row $rms 0.0]]]] 1
    } -result $over
}

foreach {name order} {forward {0 1} reverse {1 0}} {
    test current-rating-worst-$name "the row of the higher use is the worst ($name order)" -body {
        set rows [list {sw_drain_0 2.0e-3 0.0} {nd_finger_2 0.5e-3 0.0}]
        lassign [::current::verdict [::current::use [lmap index $order {lindex $rows $index}]]] worst
        list [lindex $worst 0] [format %.1f [lindex $worst 1]]
    } -result {nd_finger_2 84.7}
}

test current-rating-unrated {a row without a rating is left out of the use} -body {
    ::current::use {{gate_0 5e-3 9e-3}}
} -result {}

test current-rating-garbled {a row whose current is not a number is refused} -body {
    ::current::use {{sw_drain_0 n/a 0.0}}
} -returnCodes error -match glob -result {*has no current*}

proc strap_data {left middle right} {
    return [sines [list v(xdut.ga) $left 0 v(xdut.gb) $middle 0 v(xdut.gc) $right 0]]
}

set strap_edges {{ga gb 1.0 0.0 2.0} {gb gc 2.0 2.0 4.0} {gb gb 5.0 2.0 2.0}}

test current-lateral-left-larger {strap current largest at the left cut} -body {
    lassign [::current::lateral [strap_data 3.0 1.0 0.0] $strap_edges 2000 4000] value most cut
    list [format %.4f $value] [format %.4f $most] $cut
} -result {1.4142 2.0000 1.0}

test current-lateral-right-larger {strap current largest at the right cut} -body {
    lassign [::current::lateral [strap_data 1.0 0.5 -3.5] $strap_edges 2000 4000] value most cut
    list [format %.4f $value] [format %.4f $most] $cut
} -result {1.4142 2.0000 3.0}

test current-lateral-no-node {a strap node without its waveform} -body {
    ::current::lateral [sines {v(xdut.ga) 1.0 0}] $strap_edges 2000 4000
} -returnCodes error -match glob -result {*no waveform of node gb}

test current-straps-band {only gate-net resistors inside the strap band are kept} -body {
    set positions [dict create g0 {0.0 10.8} g0xn1 {2.0 10.9} g0xn2 {2.0 14.0} vssxt1 {1.0 10.8}]
    set netlist "R1 g0 g0__g0xn1 1.0\nR2 g0__g0xn1 g0__g0xn2 2.0\nR3 VSS__vssxt1 VSS 1.0"
    lassign [::current::straps $netlist $positions 10.0 1.4] nodes edges
    list [dict keys [dict get $nodes 0]] [dict get $edges 0]
} -result {{g0 g0__g0xn1} {{g0 g0__g0xn1 1.0 0.0 2.0}}}

test current-straps-across {a resistor that runs across the strap is no lateral path} -body {
    set positions [dict create g0 {0.0 10.8} g0xn1 {0.2 11.9} g0xn2 {2.0 10.9}]
    lassign [::current::straps "R1 g0 g0__g0xn1 1.0\nR2 g0 g0__g0xn2 1.0" $positions 10.0 4.6] nodes edges
    dict get $edges 0
} -result {{g0 g0__g0xn2 1.0 0.0 2.0}}

test current-straps-no-position {a gate node that the resistance file lacks} -body {
    ::current::straps "R1 g0 g0__g0xn9 1.0" [dict create g0 {0.0 10.8}] 10.0 1.4
} -returnCodes error -match glob -result {*no position for node g0__g0xn9}

cleanupTests
