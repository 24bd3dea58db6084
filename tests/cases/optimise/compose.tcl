# ============================================================================
# compose.tcl : stand-in for the power bench that signoff composes
# ============================================================================
# tclsh compose.tcl FOLDER ROOT writes FOLDER/spec/power/RUN for every run
# of the outside level. Each deck prints closed-form figures of VCC, L_SH
# and L_s in place of a transient: PAE rises with VCC and peaks at
# L_s = 4.5 nH, and the peak is proportional to VCC and falls with L_s.

set folder [lindex $argv 0]
set root   [lindex $argv 1]
file mkdir [file join $folder benches] [file join $folder spice]
set handle [open [file join $folder spice .spiceinit] w]
puts $handle "set num_threads=1"
close $handle
set design [file join $folder benches design.sp]
set handle [open $design w]
foreach {name value} {f0 9.9e+08 duty 0.5 duty_tol 0.02 vcc_nom 0.8398 r_load 50 lsh 2.9453e-09 ls 5.5963e-09} {
    puts $handle [format ".param %-9s = %s" $name $value]
}
close $handle

set corners {
    tt               1.0 1.0  1.0
    ss_hot_low       0.9 1.05 0.95
    ff_cold_high     1.1 0.95 1.05
    ss_hot_low_wcs   0.9 0.95 1.05
    ff_cold_high_bcs 1.1 0.95 0.95
}
set names {}
foreach {corner vcc lsh ls} $corners {
    lappend names [list $corner $corner $vcc $lsh $ls 0]
    lappend names [list ${corner}_duty_shift_1 $corner $vcc $lsh $ls 1]
}
foreach corner {ff_cold_high ff_cold_high_bcs} {
    foreach end_ls {0.95 1.05} {
        foreach end_lsh {0.95 1.05} {
            lappend names [list ${corner}_duty_shift_1_ls_scale_${end_ls}_lsh_scale_${end_lsh} $corner 1.1 $end_lsh $end_ls 1]
        }
    }
}

foreach item $names {
    lassign $item name corner vcc_scale lsh_scale ls_scale shift
    set path [file join $folder spec power $name]
    file mkdir $path
    set handle [open [file join $path run.sp] w]
    puts $handle "* run at $corner
.param vcc_scale = $vcc_scale
.param lsh_scale = $lsh_scale
.param ls_scale  = $ls_scale
.param shift     = $shift
.include \"$design\"
.include cells.spice
.csparam pae  = {25 + 12*vcc_nom*vcc_scale - 2e17*(ls*ls_scale-4.5e-9)*(ls*ls_scale-4.5e-9) - 1e17*(lsh-3.2e-9)*(lsh-3.2e-9)}
.csparam peak = {vcc_nom*vcc_scale*3.38*(1 + 0.02*shift)*pow(ls*ls_scale/5.6e-9, 0.35)*pow(lsh_scale, 0.1)}
.csparam eff  = {60 + 5*vcc_nom}
Xr 1 0 load
V1 1 0 1
.control
op
echo \"pae_pct = \$&pae\"
echo \"vdrain_peak = \$&peak\"
echo \"drain_eff_pct = \$&eff\"
echo \"pout_dbm = 15\"
echo \"pout_drift_db = 0.001\"
echo \"pvcc_mw = 40\"
echo \"pvdd_mw = 30\"
echo \"pin_mw = 1\"
wrdata power.dat v(1)
.endc
.end"
    close $handle
    set handle [open [file join $path cells.spice] w]
    puts $handle "* classe_pa, extracted by Magic\n.subckt load a b\nRw1 a b__label1xt3 1k\nRw2 b__label1xt3 b 1k\n.ends"
    close $handle
    set handle [open [file join $path post.log.cmd] w]
    puts $handle "cd $root && bash -e -o pipefail -c 'grep -h \"^\[a-z_\]* = \" \$SIGNOFF_DIR/run.log'"
    close $handle
    set here [pwd]
    cd $path
    set failed [catch {exec env HOME=$path ngspice -b run.sp 2>@1} text]
    cd $here
    if {$failed} {
        puts stderr "compose: ngspice failed in $path"
        exit 1
    }
    set handle [open [file join $path post.log] w]
    puts $handle [join [regexp -all -inline -line {^[a-z_]+ = \S+$} $text] \n]
    close $handle
}
