* latch_window.sp : enable-latch setup and hold bench of classe_pa
* ============================================================================

.param tper       = {1/f0}
.param trf        = 20p
.param periods    = 7
.param rdc_start  = 19
.csparam tstop    = {periods/f0}
.csparam tstep    = {1/(500*f0)}
.param in_high    = {duty/f0}

* EN0 step
* The VDD/2 crossing of EN0 sits en_shift after that of IN's rising edge in
* period 4, counted from 0. en_rise = 1 steps EN0 from 0 to vdd, 0 the
* other way.
.param en_shift   = 0
.param en_rise    = 1
.param en_ramp    = 20p
.param en_at      = {4*tper + trf/2 + en_shift}
.param en_from    = {vdd*(1 - en_rise)}
.param en_to      = {vdd*en_rise}

* supplies and drive
Vvdd  vdd 0 {vdd}
Vvcc  vcc 0 {vcc_nom*vcc_scale}
Vin   in  0 pulse(0 {vdd} 0 {trf} {trf} {in_high-trf} {tper})
Ven0  en0 0 pwl(0 {en_from} {en_at-en_ramp/2} {en_from} {en_at+en_ramp/2} {en_to})
Ven1  en1 0 {vdd}
Ven2  en2 0 {vdd}

* stage and outside network
Xdut  in en0 en1 en2 vdd 0 drain tank rfout classe_pa
Xlsh  vcc  drain inductor_q l={lsh*lsh_scale} q={q_inductor}
Xls   tank rfout inductor_q l={ls*ls_scale}   q={q_inductor}
Rload rfout 0 {r_load}

* L_SH preset
* Ifeed holds about the dc feed current in L_SH at the operating point and
* lets go within the first edge, as in the power bench.
Ifeed drain vcc pwl(0 {vcc_nom*vcc_scale/rdc_start} {trf} 0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran $&tstep $&tstop 0 5p
linearize
wrdata latch_window.dat v(in) v(en0) v(xdut.g0) v(vdd)
.endc
.end
