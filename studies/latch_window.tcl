# ============================================================================
# latch_window.tcl : setup and hold of the enable latches
# ============================================================================
# tclsh studies/latch_window.tcl [report] [FOLDER [CORNER ...]]
# Run from the project root after `make views`. The power bench composed by
# `signoff sim` at each corner gives the header of studies/latch_window.sp,
# which is run once for every EN0 shift and direction. With `report`, the
# runs already in FOLDER are classified again without ngspice.

source [file join [file dirname [info script]] .. benches measure.tcl]
source [file join [file dirname [info script]] extraction_loss.tcl]

namespace eval ::latch {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable corners {ss_hot_low ff_cold_high}
    variable width   4

    # EN0 shifts in ps from IN's rising edge of period 4
    variable shifts  {}
    for {set shift -300} {$shift <= 300} {incr shift 20} {
        lappend shifts $shift
    }

    # clean pulse: its peak and its time above VDD/2 against a whole one
    variable high    0.9
    variable low     0.1
    variable slack   10e-12

    # the measured EN0 shift may be off the set one by this much
    variable placed  1e-12

    variable period  4
    variable columns {time v(in) v(en0) v(xdut.g0) v(vdd)}
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# The composed power bench with the latch bench in place of its own body:
# from the cells.spice include to .endc, the bench's lines without its
# title and .end, with en_shift (ps) and en_rise set. Only parameter lines
# may follow the composed deck's .endc.
proc ::latch::deck {composed body shift rise} {
    set lines [split [string trimright $composed \n] \n]
    set endc [lsearch -regexp -nocase $lines {^\.endc\s*$}]
    if {$endc < 0} {
        error "latch: the composed deck has no .endc line"
    }
    foreach line [lrange $lines [expr {$endc + 1}] end] {
        if {[string trim $line] ne "" && ![regexp -nocase {^\.(param\s|end\s*$)} $line]} {
            error "latch: composed deck: unparsed line after .endc: $line"
        }
    }

    set body [::classe::spice::rewrite [join [lrange [split [string trimright $body] \n] 1 end] \n] [list \
        [list {^\.end\s*$} 1 {}] \
        [list {^\.param\s+en_shift\s*=} 1 [list [format ".param %-10s = %s" en_shift ${shift}e-12]]] \
        [list {^\.param\s+en_rise\s*=} 1 [list [format ".param %-10s = %s" en_rise $rise]]]]]
    set text [::classe::spice::rewrite [join $lines \n] [list \
        [list {^\.include\s+"?cells\.spice"?\s*$} 1 [concat & [split $body \n]] {^\.endc\s*$}]]]
    return $text\n
}

# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
proc ::latch::columns {data} {
    variable columns
    set count ""
    set found {}
    foreach name $columns {
        set values [::measure::column $data $name]
        if {$count eq ""} {
            set count [llength $values]
        } elseif {[llength $values] != $count} {
            error "latch: vector $name has [llength $values] values, time has $count"
        }
        foreach value $values {
            if {![string is double -strict $value] || [regexp -nocase {inf|nan} $value]} {
                error "latch: vector $name: not a number: $value"
            }
        }
        lappend found $values
    }
    if {$count < 2} {
        error "latch: the waveforms hold fewer than two samples"
    }
    set then ""
    foreach now [lindex $found 0] {
        if {$then ne "" && $now <= $then} {
            error "latch: time does not increase at $now"
        }
        set then $now
    }
    return $found
}

# Times at which the waveform crosses LEVEL upwards (rise) or downwards,
# interpolated between samples.
proc ::latch::crossings {time values level direction} {
    set found {}
    set before [lindex $values 0]
    set then [lindex $time 0]
    foreach now [lrange $time 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise" ? ($before < $level && $value >= $level)
                                 : ($before > $level && $value <= $level)} {
            lappend found [expr {$then + ($level - $before) / ($value - $before) * ($now - $then)}]
        }
        set before $value
        set then $now
    }
    return $found
}

# The first of the increasing TIMES at or after AT, or empty.
proc ::latch::first {times at} {
    foreach value $times {
        if {$value >= $at} {
            return $value
        }
    }
    return ""
}

# Time above LEVEL and the highest sample within [from, to).
proc ::latch::pulse {time values level from to} {
    set above 0.0
    set peak ""
    set then [lindex $time 0]
    set before [lindex $values 0]
    foreach now [lrange $time 1 end] value [lrange $values 1 end] {
        if {$then >= $from && $then < $to && ($peak eq "" || $before > $peak)} {
            set peak $before
        }
        if {$now > $from && $then < $to} {
            set start [expr {max($then, $from)}]
            set stop  [expr {min($now, $to)}]
            set slope [expr {($value - $before) / ($now - $then)}]
            set first [expr {$before + $slope * ($start - $then)}]
            set last  [expr {$before + $slope * ($stop - $then)}]
            if {$first >= $level && $last >= $level} {
                set above [expr {$above + $stop - $start}]
            } elseif {$first >= $level || $last >= $level} {
                set cross [expr {$start + ($level - $first) / ($last - $first) * ($stop - $start)}]
                set above [expr {$above + ($first >= $level ? $cross - $start : $stop - $cross)}]
            }
        }
        set then $now
        set before $value
    }
    if {$peak eq ""} {
        error "latch: no sample between [format %.4g $from] and [format %.4g $to] s"
    }
    return [list $above $peak]
}

# ----------------------------------------------------------------------------
# Classes
# ----------------------------------------------------------------------------
# Period 4's gate pulse of segment 0 against a whole one: period 5's for a
# rising EN0, period 3's for a falling one, since only those periods have
# EN0 settled high on both sides.
#
# The driver delay can exceed half a period (ss_hot_low), so a gate pulse
# runs past IN's next rising edge. Each period's window therefore starts a
# quarter period before the gate's rising edge in the whole pulse, which is
# the longest pulse that rises within the reference period.
#
# A rising EN0 that has not reached g0 by period 5 leaves no whole pulse to
# compare with. Such a run is old when g0 stays below 10 % of VDD from
# IN's edge of period 4 to half a period past that of period 5, and a runt
# otherwise. A falling EN0 without a whole pulse in period 3 is an error.
#
# Returns a dict: class, peak (V), on (s above VDD/2), start (g0's rising
# edge after IN's, s), reference and lag (the same of the whole pulse, s,
# empty without one) and shift (EN0's measured shift, s).
proc ::latch::classify {data rise} {
    variable period
    variable high
    variable low
    variable slack
    lassign [columns $data] time in en gate vdd
    set supply [::measure::mean $vdd 0 [llength $vdd]]
    if {$supply <= 0} {
        error "latch: VDD is [format %.4g $supply] V"
    }
    set level [expr {$supply / 2.0}]

    set edges [crossings $time $in $level rise]
    if {[llength $edges] < $period + 3} {
        error "latch: IN rises [llength $edges] times, expected [expr {$period + 3}] or more"
    }
    set cycle [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    set direction [expr {$rise ? "rise" : "fall"}]
    set steps [crossings $time $en $level $direction]
    if {[llength $steps] != 1} {
        error "latch: EN0 crosses VDD/2 [llength $steps] times in the $direction direction, expected once"
    }
    set edge [lindex $edges $period]
    set shift [expr {[lindex $steps 0] - $edge}]

    # whole pulse
    set whole [expr {$rise ? $period + 1 : $period - 1}]
    set from [lindex $edges $whole]
    set falls [crossings $time $gate $level fall]
    set lag ""
    set longest 0.0
    foreach up [crossings $time $gate $level rise] {
        if {$up < $from || $up >= [lindex $edges $whole+1]} {
            continue
        }
        set down [first $falls $up]
        if {$down ne "" && $down - $up > $longest} {
            set longest [expr {$down - $up}]
            set lag [expr {$up - $from}]
        }
    }
    set reference ""
    if {$lag ne ""} {
        set offset [expr {$lag - $cycle / 4.0}]
        set stop [expr {[lindex $edges $whole+1] + $offset}]
        if {$stop > [lindex $time end]} {
            error [format "latch: the run ends %.1f ps before period %d's window" \
                [expr {1e12 * ($stop - [lindex $time end])}] $whole]
        }
        lassign [pulse $time $gate $level [expr {$from + $offset}] $stop] reference top
        if {$top < $high * $supply} {
            set reference ""
        }
    }
    if {$reference eq ""} {
        if {!$rise} {
            error "latch: g0 has no whole pulse in period $whole"
        }
        set stop [expr {[lindex $edges $period+1] + $cycle / 2.0}]
        lassign [pulse $time $gate $level $edge $stop] on peak
        set class [expr {$peak < $low * $supply ? "old" : "runt"}]
        return [dict create class $class peak $peak on $on start "" reference "" lag "" shift $shift]
    }

    # period 4
    set from [expr {$edge + $offset}]
    set stop [expr {[lindex $edges $period+1] + $offset}]
    lassign [pulse $time $gate $level $from $stop] on peak
    set start [first [crossings $time $gate $level rise] $from]
    if {$start ne ""} {
        set start [expr {$start < $stop ? $start - $edge : ""}]
    }
    set full [expr {$peak >= $high * $supply && abs($on - $reference) <= $slack}]
    set none [expr {$peak < $low * $supply}]
    if {$rise} {
        set class [expr {$full ? "new" : $none ? "old" : "runt"}]
    } else {
        set class [expr {$none ? "new" : $full ? "old" : "runt"}]
    }
    return [dict create class $class peak $peak on $on start $start \
        reference $reference lag $lag shift $shift]
}

# Setup and hold in ps from rows of shift (ps) and class. Setup is the least
# lead of EN0 before IN's edge with every earlier shift new, hold the least
# lag with every later shift old.
proc ::latch::window {rows} {
    set seen [dict create]
    foreach row $rows {
        if {[catch {llength $row} count] || $count != 2} {
            error "latch: expected a shift and a class: $row"
        }
        lassign $row shift class
        if {![string is double -strict $shift] || [regexp -nocase {inf|nan} $shift]} {
            error "latch: not a shift: $shift"
        }
        if {$class ni {new old runt}} {
            error "latch: not a class: $class"
        }
        if {[dict exists $seen $shift]} {
            error "latch: shift $shift given twice"
        }
        dict set seen $shift $class
    }
    set sorted [lsort -real -index 0 $rows]
    if {[llength $sorted] < 2} {
        error "latch: [llength $sorted] shifts, two or more are needed"
    }

    set latest ""
    foreach row $sorted {
        lassign $row shift class
        if {$class ne "new"} {
            break
        }
        set latest $shift
    }
    set earliest ""
    foreach row [lreverse $sorted] {
        lassign $row shift class
        if {$class ne "old"} {
            break
        }
        set earliest $shift
    }
    if {$latest eq ""} {
        error "latch: the earliest shift, [lindex $sorted 0 0] ps, is not new, so the sweep gives no setup"
    }
    if {$earliest eq ""} {
        error "latch: the latest shift, [lindex $sorted end 0] ps, is not old, so the sweep gives no hold"
    }
    return [list [expr {-$latest}] $earliest]
}

# Shifts between setup and hold whose class is not runt.
proc ::latch::clean_inside {rows setup hold} {
    set found {}
    foreach row [lsort -real -index 0 $rows] {
        lassign $row shift class
        if {$shift > -$setup && $shift < $hold && $class ne "runt"} {
            lappend found "$shift ($class)"
        }
    }
    return $found
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# Every run through the tool's pool, at most WIDTH at once, each in the
# spice folder of its run folder.
proc ::latch::run_all {tasks width} {
    variable root
    set command [list [info nameofexecutable] [file join $root sizer spice.tcl] run]
    set failures {}
    foreach task $tasks result [::classe::workers::run $tasks $width $command "latch window"] {
        if {[dict exists $result error]} {
            lappend failures "[dict get $task folder]: [dict get $result error]"
        }
    }
    if {[llength $failures]} {
        error "latch: [llength $failures] runs failed:\n[join $failures \n]"
    }
}

# signoff sim runs as many decks at once as the cores it may use, and
# ::loss::compose gives it no -j, so the study narrows its own affinity to
# WIDTH cores first. Children keep it.
proc ::latch::narrow {width} {
    if {[auto_execok taskset] eq ""} {
        error "latch: taskset is not on PATH"
    }
    exec taskset -p -c 0-[expr {$width - 1}] [pid] >/dev/null
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
proc ::latch::picoseconds {value} {
    if {$value eq ""} {
        return [format %7s -]
    }
    return [format %7.1f [expr {1e12 * $value}]]
}

proc ::latch::table {corner direction rows} {
    set lines [list "$corner, EN0 [expr {$direction eq "rise" ? "rising" : "falling"}]" \
        [format "%8s  %-5s  %9s  %7s  %7s  %7s  %7s" shift_ps class g0_peak_v on_ps rise_ps whole_ps lag_ps]]
    foreach row $rows {
        lassign $row shift result
        set times [lmap name {on start reference lag} {picoseconds [dict get $result $name]}]
        lappend lines [format "%8d  %-5s  %9.3f  %s  %s  %s  %s" $shift \
            [dict get $result class] [dict get $result peak] {*}$times]
    }
    return [join $lines \n]
}

# Clock-to-output range (ps) of the EN launch: at least the longest hold
# after IN's rising edge and at least the longest setup before the next.
proc ::latch::launch {windows f0 shortest} {
    set period [expr {1e12 / $f0}]
    set hold  [tcl::mathfunc::max {*}[lmap window $windows {lindex $window 1}]]
    set setup [tcl::mathfunc::max {*}[lmap window $windows {lindex $window 0}]]
    return [list $hold [expr {$period - $setup}] [expr {$shortest * $period}]]
}

proc ::latch::summary {windows missing f0 shortest} {
    set lines {}
    if {[llength $missing]} {
        lappend lines "No clock-to-output range is stated for the macro, because these sweeps give no setup or hold:"
        foreach item $missing {
            lappend lines "  $item"
        }
        if {![llength $windows]} {
            return $lines
        }
        lappend lines "The lines below hold for the other sweeps alone."
    }
    lassign [launch $windows $f0 $shortest] hold latest plan
    set earliest [expr {max($hold, 0)}]
    if {$earliest > $latest} {
        lappend lines [format "No clock-to-output delay serves: the hold needs %d ps, the setup allows %.1f ps." \
            $earliest $latest]
    } else {
        lappend lines [format "Clock-to-output range of the EN launch: %d to %.1f ps after IN's rising edge." \
            $earliest $latest]
    }
    if {$hold < 0} {
        lappend lines [format "The hold lets EN change up to %d ps before IN's rising edge." [expr {-$hold}]]
    }
    if {$earliest > $plan} {
        lappend lines [format "No delay settles EN within IN's shortest high phase (%.1f ps): the hold needs %d ps." \
            $plan $earliest]
    } else {
        lappend lines [format "Range that settles EN within IN's shortest high phase (%.0f %% of %.0f MHz): %d to %.1f ps." \
            [expr {100.0 * $shortest}] [expr {$f0 / 1e6}] $earliest $plan]
    }
    return $lines
}

# Report text and the sweeps that give no setup or hold. RESULTS maps
# {corner direction} to rows of shift (ps) and classify's dict.
proc ::latch::report {results corners f0 shortest heading} {
    set lines $heading
    lappend lines "rise_ps is g0's rising VDD/2 crossing after IN's in period 4, whole_ps and lag_ps" \
        "the time above VDD/2 and the rising crossing of the whole pulse it is compared with."
    set windows {}
    set missing {}
    set notes {}
    set summary [list [format "%-14s %-9s %9s %8s" corner direction setup_ps hold_ps]]
    foreach corner $corners {
        foreach direction {rise fall} {
            if {![dict exists $results [list $corner $direction]]} {
                error "latch: no runs of $corner, EN0 $direction"
            }
            set rows [lsort -integer -index 0 [dict get $results [list $corner $direction]]]
            lappend lines "" [table $corner $direction $rows]
            set classes [lmap row $rows {list [lindex $row 0] [dict get [lindex $row 1] class]}]
            set named [expr {$direction eq "rise" ? "rising" : "falling"}]
            set bare [llength [lsearch -all -exact [lmap row $rows {dict get [lindex $row 1] reference}] ""]]
            if {$bare} {
                lappend notes "$corner, EN0 $named: g0 has no whole pulse in period 5 in $bare of [llength $rows] runs"
            }
            if {[catch {window $classes} found]} {
                lappend missing "$corner, EN0 $named: [string map {"latch: " ""} $found]"
                lappend summary [format "%-14s %-9s %9s %8s" $corner $named - -]
                continue
            }
            lassign $found setup hold
            lappend windows [list $setup $hold]
            lappend summary [format "%-14s %-9s %9d %8d" $corner $named $setup $hold]
            set inside [clean_inside $classes $setup $hold]
            if {[llength $inside]} {
                lappend notes "$corner, EN0 $named: clean class inside the window at [join $inside {, }] ps"
            }
        }
    }
    lappend lines "" "Setup and hold (ps), on a 20 ps grid, at VDD/2 crossings" {*}$summary ""
    lappend lines {*}[summary $windows $missing $f0 $shortest]
    if {[llength $notes]} {
        lappend lines "" {*}$notes
    }
    return [list [join $lines \n]\n $missing]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
# Every run of the sweep: corner, direction, en_rise, shift (ps), folder.
proc ::latch::jobs {folder corners} {
    variable shifts
    set jobs {}
    foreach corner $corners {
        foreach direction {rise fall} rise {1 0} {
            foreach shift $shifts {
                set run [file join $folder $corner [format %s_%+04d $direction $shift]]
                lappend jobs [list $corner $direction $rise $shift $run]
            }
        }
    }
    return $jobs
}

# The composed power bench of each corner and a pool task for every run
proc ::latch::compose {folder corners} {
    set body [::classe::spice::slurp studies/latch_window.sp]
    set tasks {}
    foreach corner $corners {
        set base [file join $folder $corner]
        file delete -force $base
        file mkdir $base
        set sim [::loss::compose $base $corner {}]
        set composed [::loss::composed $sim $corner nominal]
        set text [::classe::spice::slurp [file join $composed run.sp]]
        set init [::classe::spice::init_lines [file join $sim spice .spiceinit]]
        foreach job [jobs $folder [list $corner]] {
            lassign $job - - rise shift run
            lappend tasks [dict create folder $run deck [deck $text $body $shift $rise] init $init \
                links [list cells.spice [file normalize [file join $composed cells.spice]]]]
        }
    }
    return $tasks
}

proc ::latch::collect {jobs} {
    variable placed
    set results [dict create]
    foreach job $jobs {
        lassign $job corner direction rise shift run
        set result [classify [::measure::load [file join $run spice latch_window.dat]] $rise]
        set measured [dict get $result shift]
        if {abs($measured - 1e-12 * $shift) > $placed} {
            error [format "latch: %s: EN0 crosses %.1f ps from IN's edge, set %d ps" \
                $run [expr {1e12 * $measured}] $shift]
        }
        dict lappend results [list $corner $direction] [list $shift $result]
    }
    return $results
}

# The commit and the changed tracked files, one line each.
proc ::latch::state {} {
    variable root
    set commit [exec git -C $root log --oneline -1]
    set changed [exec git -C $root status --porcelain --untracked-files=no]
    return [list $commit [join [lmap line [split $changed \n] {string range $line 3 end}] {, }]]
}

# The commit line and the line of changed files (empty on a clean tree)
# that the sweep wrote.
proc ::latch::sweep_state {path} {
    if {![regexp {^([^\n]+)\n([^\n]*)\n$} [::classe::spice::slurp $path] -> commit changed]} {
        error "latch: $path: expected a commit line and a line of changed files"
    }
    return [list $commit $changed]
}

# With SWEEP false the runs already in FOLDER are classified again, and
# sweep.txt names the commit they were made at.
proc ::latch::main {folder corners width sweep} {
    variable root
    cd $root
    set record [::classe::record::check [::classe::record::read designs/pa990.record.tcl]]
    set f0 [::classe::record::value $record f0]
    set shortest [expr {[::classe::record::value $record duty] - [::classe::record::value $record duty_tol]}]
    set jobs [jobs $folder $corners]
    set now [state]
    set made [file join $folder sweep.txt]

    if {$sweep} {
        narrow $width
        file mkdir $folder
        file delete $made
        set tasks [compose $folder $corners]
        puts "running ngspice [llength $tasks] times, $width at once"
        run_all $tasks $width
        ::classe::spice::save $made [join $now \n]\n
    }

    set lines [sweep_state $made]
    lassign $lines commit changed
    set heading [list "Latch window of classe_pa, rc-extracted, run at $commit" "Runs in $folder"]
    if {$changed ne ""} {
        lappend heading "Tracked files changed from that commit: $changed"
    }
    if {$now ne $lines} {
        lappend heading "Classified again at [lindex $now 0]"
        if {[lindex $now 1] ne ""} {
            lappend heading "with tracked files changed: [lindex $now 1]"
        }
    }
    lassign [report [collect $jobs] $corners $f0 $shortest $heading] text missing
    ::classe::spice::save [file join $folder latch_window.txt] $text
    puts $text
    if {[llength $missing]} {
        error "latch: [llength $missing] sweeps give no setup or hold"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set sweep [expr {[lindex $argv 0] ne "report"}]
    if {!$sweep} {
        set argv [lrange $argv 1 end]
    }
    set folder  [expr {[llength $argv] ? [lindex $argv 0] : "build/study/latch_window"}]
    set corners [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : $::latch::corners}]
    if {[catch {::latch::main [file normalize $folder] $corners $::latch::width $sweep} message]} {
        puts stderr $message
        exit 1
    }
}
