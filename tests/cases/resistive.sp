* ============================================================================
* resistive.sp : resistive stand-in for the power bench
* ============================================================================
* tests/measure.test reads the .param values back for its hand formulas,
* so keep them plain numbers.

.param f0       = 990e6
.param periods  = 24
.param r_load   = 50
.csparam tstop  = {periods/f0}
.csparam tstep  = {1/(500*f0)}
.csparam fund   = {f0}

* supplies and drive
.param vdd      = 3.3
.param r_vdd    = 330
.param vcc0     = 1.0
.param vcc1     = 0.5
.param r_feed   = 10
.param r_drain  = 10
.param vin0     = 0.5
.param vin1     = 1.0
.param r_in     = 1000

* output, second harmonic at -30 dBc
.param a1       = 1.0
.param a2       = 0.0316227766
.param phase2   = 40

* gate pulses
.param g_rise   = 50e-12
.param g_width  = 400e-12
.param g0_high  = 3.3
.param g0_fall  = 100e-12
.param g1_high  = 3.1
.param g1_fall  = 150e-12
.param g2_high  = 3.2
.param g2_fall  = 120e-12

.subckt resistive_dut in vdd vcc drain rfout
Rin     in     0      {r_in}
Rvdd    vdd    0      {r_vdd}
Rfeed   vcc    drain  {r_feed}
Rdrain  drain  0      {r_drain}
Vf1     src1   src2   sin(0 {2*a1} {f0})
Vf2     src2   0      sin(0 {2*a2} {2*f0} 0 0 {phase2})
Rsrc    src1   rfout  {r_load}
Vg0     g0     0      pulse(0 {g0_high} 0 {g_rise} {g0_fall} {g_width} {1/f0})
Vg1     g1     0      pulse(0 {g1_high} 0 {g_rise} {g1_fall} {g_width} {1/f0})
Vg2     g2     0      pulse(0 {g2_high} 0 {g_rise} {g2_fall} {g_width} {1/f0})
Rg0     g0     0      1k
Rg1     g1     0      1k
Rg2     g2     0      1k
.ends resistive_dut

Vvdd    vdd    0      {vdd}
Vvcc    vcc    0      sin({vcc0} {vcc1} {f0})
Vin     in     0      sin({vin0} {vin1} {f0})
Xdut    in     vdd    vcc    drain  rfout  resistive_dut
Rload   rfout  0      {r_load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran $&tstep $&tstop 0 5p
linearize
fourier $&fund v(rfout)
wrdata power.dat v(drain) v(rfout) i(vvcc) i(vvdd) i(vin) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(vcc) v(vdd)
.endc
.end
