* in_held_high.sp : latch awake at 1 while IN is held high, EN at 0
* ============================================================================
* Run from the repository root beside the kit's .spiceinit, with PDK set:
* ngspice -b tests/cases/in_held_high.sp. The latches are forced to 1, as a
* power-up with IN high may leave them; VCC is on from the start.
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 q_inductor=30
.include models/inductor_q.sp
.include benches/design.sp
.include cells/classe_pa.spice

* supplies and drive
Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc_nom}
Vin  in  0 pwl(0 {vdd} 20n {vdd} 20.02n 0)
Ven0 en0 0 0
Ven1 en1 0 0
Ven2 en2 0 0

* stage and outside network
Xdut  in en0 en1 en2 vdd 0 drain tank rfout classe_pa
Xlsh  vcc  drain inductor_q l={lsh} q={q_inductor}
Xls   tank rfout inductor_q l={ls}  q={q_inductor}
Rload rfout 0 {r_load}

.ic v(xdut.lq0)=3.3 v(xdut.lq1)=3.3 v(xdut.lq2)=3.3
.ic v(xdut.lb0)=0   v(xdut.lb1)=0   v(xdut.lb2)=0

.control
tran 5p 30n
meas tran icc_held avg i(vvcc) from=15n to=20n
meas tran vpeak    max v(drain) from=20n to=30n
meas tran vlow     min v(drain) from=20n to=30n
.endc
.end
