* codes.sp : start-up and code steps of classe_pa through the segment register
* ============================================================================
* From rest, VDD and VCC ramp with IN low. The register model wakes at 7 and
* is cleared by its power-on clear before IN starts. Code 7 is shifted in and
* loaded, the register steps up to 7, a reset steps it back to 0, and IN
* stops low one period after the last step. IN has the longest duty allowed.
* With in_hold = 1, IN is held high while VDD ramps and falls once, late.
* With steady = 1, the bench drives EN itself, codes 1 to 7 for dwell
* periods each, for the power at each settled code.
* signoff sees a swept parameter only where it stands alone in braces, so
* duty_shift, in_hold and steady are taken through in_shift, in_mode and
* steady_mode.
* benches/codes.tcl prints the figures from the written waveforms.

.param tper       = {1/f0}
.param trf        = 20p
.param duty_shift = 1
.param in_shift   = {duty_shift}
.param in_high    = {(duty + in_shift*duty_tol)/f0}
.param in_hold    = 0
.param in_mode    = {in_hold}
.param steady     = 0
.param steady_mode = {steady}
.param dwell      = 12

* start-up
* IN starts 1.5 ns after VCC has ramped. Against a start at 6 ns the peak
* of the run moved by at most 0.43 mV at the five corners, and the
* currents at rest and with IN held high by under 0.05 uA.
.param t_vdd      = 2n
.param t_vcc      = 1n
.param t_clear    = 2n
.param t_in       = 4.5n

* IN stops after pulse 42: 2 for the load to pass its flops, then 7 steps
* up and 7 down, 3 periods apart.
.param pulses     = {steady_mode ? 7*dwell + 1 : 42}
.param t_rest     = 10n
.param t_held     = 9n
.param t_fall     = 4n
.csparam tstop    = {in_mode ? t_held + t_fall : t_in + pulses/f0 + t_rest}
.csparam tstep    = {1/(200*f0)}

* supplies
Vvdd  vdd 0 pwl(0 0 {t_vdd} {vdd})
Vvcc  vcc 0 pwl(0 0 {t_vcc} 0 {t_vcc+t_vdd} {vcc_nom*vcc_scale})

* IN, running or held high
Vrun  in_run  0 pulse(0 {vdd} {t_in} {trf} {trf} {in_high-trf} {tper} {pulses})
Vheld in_held 0 pwl(0 0 {t_vdd} {vdd} {t_held} {vdd} {t_held+trf} 0)
Bin   in_src 0 v = {in_mode} > 0.5 ? v(in_held) : v(in_run)
Vin   in in_src 0

* register stimulus, 0 or 1 V
* With IN held high the power-on clear is asserted from the start, so that
* EN is 0 and only the latches' own power-up state is tried.
* Code 7 is shifted in before IN starts. The load strobe rises 0.3 ns
* before IN's first edge and the reset half a period after edge 20, when code 7
* has been reached, so that 7 is held for three periods.
Vpor  por  0 pwl(0 {1-in_mode} {t_clear} {1-in_mode} {t_clear+20p} 0 {t_clear+0.5n} 0 {t_clear+0.52n} 1)
Vsdi  sdi  0 pwl(0 0 2.3n 0 2.32n 1)
Vsclk sclk 0 pulse(0 1 2.5n 20p 20p 200p 500p 3)
Vload load 0 pwl(0 0 {t_in-0.3n} 0 {t_in-0.28n} 1)
Vrst  rst  0 pwl(0 0 {t_in+20.5/f0} 0 {t_in+20.5/f0+20p} 1)

* register
* The model's input order is Verilator's (in sclk por_n sdi load rst); the
* Makefile checks it when it builds the model. EN is launched 0.1 ns after
* IN crosses VDD/2 and ramps in 50 ps.
Ain    [in]                       [d_in]                       bridge_in
Adig   [sclk por sdi load rst]    [d_sclk d_por d_sdi d_load d_rst] bridge_logic
Areg   [d_in d_sclk d_por d_sdi d_load d_rst] [d_en2 d_en1 d_en0] register
Aen    [d_en2 d_en1 d_en0]        [enb2 enb1 enb0]             bridge_en
Ben0  en0 0 v = v(vdd)*({steady_mode} > 0.5 ? v(step0) : v(enb0))
Ben1  en1 0 v = v(vdd)*({steady_mode} > 0.5 ? v(step1) : v(enb1))
Ben2  en2 0 v = v(vdd)*({steady_mode} > 0.5 ? v(step2) : v(enb2))

* settled codes, each launched 0.15 ns after an IN edge
.param tc1 = {t_in + 0.15n}
.param tc2 = {tc1 + dwell/f0}
.param tc3 = {tc2 + dwell/f0}
.param tc4 = {tc3 + dwell/f0}
.param tc5 = {tc4 + dwell/f0}
.param tc6 = {tc5 + dwell/f0}
.param tc7 = {tc6 + dwell/f0}
.param tr  = 50p
Vstep0 step0 0 pwl(0 0 {tc1} 0 {tc1+tr} 1 {tc2} 1 {tc2+tr} 0 {tc3} 0 {tc3+tr} 1
+                  {tc4} 1 {tc4+tr} 0 {tc5} 0 {tc5+tr} 1 {tc6} 1 {tc6+tr} 0 {tc7} 0 {tc7+tr} 1)
Vstep1 step1 0 pwl(0 0 {tc2} 0 {tc2+tr} 1 {tc4} 1 {tc4+tr} 0 {tc6} 0 {tc6+tr} 1)
Vstep2 step2 0 pwl(0 0 {tc4} 0 {tc4+tr} 1)

.model bridge_in    adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model bridge_logic adc_bridge(in_low=0.4 in_high=0.6 rise_delay=1p fall_delay=1p)
.model bridge_en    dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=50p t_fall=50p)
.model register     d_cosim(simulation="$ROOT/build/register/segment_register.so" delay=100p)

* stage and outside network
Xdut  in en0 en1 en2 vdd 0 drain tank rfout classe_pa
Xlsh  vcc  drain inductor_q l={lsh*lsh_scale} q={q_inductor}
Xls   tank rfout inductor_q l={ls*ls_scale}   q={q_inductor}
Rload rfout 0 {r_load}

* 10 ps step cap, as in the power bench. On the schematic at ff_cold_high
* the peak of the whole run moved by 0.8 mV against 5 ps.
* KLU with a 1 TOhm shunt on every node, as in the power bench.
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option klu
option rshunt=1e12
tran $&tstep $&tstop 0 10p
linearize
wrdata codes.dat v(drain) v(rfout) v(in) v(en0) v(en1) v(en2) i(vvcc) i(vvdd) i(vin) v(vcc) v(vdd) v(xdut.g0) v(xdut.g1) v(xdut.g2)
.endc
.end
