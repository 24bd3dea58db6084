* power.sp : steady-state power bench of classe_pa
* ============================================================================
* All segments enabled, IN a pulse from 0 to vdd, 50 ohm load. IN has the
* record's duty, moved by duty_shift times its tolerance. ngspice writes the
* waveforms and benches/measure.tcl prints the figures over the last four
* periods.

.param tper       = {1/f0}
.param trf        = 20p
.param periods    = 12
.param rdc_start  = 19
.csparam tstop    = {periods/f0}
.csparam tstep    = {1/(500*f0)}

* IN duty
* signoff sees a swept parameter only where it stands alone in braces, so
* duty_shift is taken through in_shift.
.param duty_shift = 0
.param in_shift   = {duty_shift}
.param in_high    = {(duty + in_shift*duty_tol)/f0}

* supplies and drive
Vvdd  vdd 0 {vdd}
Vvcc  vcc 0 {vcc_nom*vcc_scale}
Vin   in  0 pulse(0 {vdd} 0 {trf} {trf} {in_high-trf} {tper})
Ven0  en0 0 {vdd}
Ven1  en1 0 {vdd}
Ven2  en2 0 {vdd}

* stage and outside network
Xdut  in en0 en1 en2 vdd 0 drain tank rfout classe_pa
Xlsh  vcc  drain inductor_q l={lsh*lsh_scale} q={q_inductor}
Xls   tank rfout inductor_q l={ls*ls_scale}   q={q_inductor}
Rload rfout 0 {r_load}

* L_SH preset
* The operating point leaves L_SH without current. Ifeed holds about the dc
* feed current in it there and lets go within the first edge, which skips the
* slow ramp of the supply current. rdc_start estimates VCC over I_DC.
Ifeed drain vcc pwl(0 {vcc_nom*vcc_scale/rdc_start} {trf} 0)

* A 10 ps step cap in place of 5 ps cuts the run time of the extracted
* stage by about 40 %. At tt it moved the output power by 0.004 dB, PAE by
* 0.03 points and the drain peak by 1.4 mV, downwards.
* KLU runs the extracted stage about 4.5 times as fast as the default
* solver. KLU alone meets a singular matrix at the noise node of a PSP
* device, whose only path to ground is a conductance that vanishes while
* the device is off, and then crawls through the transient (not done after
* 15 minutes at tt), so every node gets a 1 TOhm shunt (1 pA at 1 V).
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option klu
option rshunt=1e12
tran $&tstep $&tstop 0 10p
linearize
wrdata power.dat v(drain) v(rfout) i(vvcc) i(vvdd) i(vin) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(vcc) v(vdd)
.endc
.end
