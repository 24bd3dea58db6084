* power_up.sp : power-up clear of classe_pa with IN held high
* ============================================================================
* IN is tied to VDD, so the enable latches are opaque for the whole run and
* only the power-up clear can set them; EN0 to EN2 stay at 0 and VCC is on
* from the start, the worst order of the supplies. With slow_ramp = 0 the
* deck runs a DC sweep of VDD from 0 to 3.6 V and a ramp from 0 to the
* corner's VDD in 10 us, held 2 us at the top; with slow_ramp = 1 it runs a
* ramp in 1 ms, held 50 us. No 990 MHz signal runs, so the time step is
* capped at 0.2 % of each ramp (20 ns and 2 us), not at the carrier's scale.
* benches/power_up.tcl reads the files of either run and prints the figures.
.param slow_ramp = 0
.csparam slow_ramp = {slow_ramp}
.param t_ramp = {slow_ramp ? 1e-3 : 10e-6}
.param t_top  = {slow_ramp ? 50e-6 : 2e-6}

* supplies and drive
Vvdd  vdd 0 dc 0 pwl(0 0 {t_ramp} {vdd} {t_ramp+t_top} {vdd})
Vvcc  vcc 0 {vcc_nom*vcc_scale}
Vin   in  vdd 0
Ven0  en0 0 0
Ven1  en1 0 0
Ven2  en2 0 0

* stage and outside network
Xdut  in en0 en1 en2 vdd 0 drain tank rfout classe_pa
Xlsh  vcc  drain inductor_q l={lsh*lsh_scale} q={q_inductor}
Xls   tank rfout inductor_q l={ls*ls_scale}   q={q_inductor}
Rload rfout 0 {r_load}

* The DC sweep runs in two parts. Up to 1.0 V no shunt is set, because the
* operating point at VDD = 0 is found only without one, and from 1.0 V a
* 1 TOhm shunt on every node keeps the cleared latches on their branch.
* The 10 us ramp runs before the shunt is set, at a 20 ns step, and the
* 1 ms ramp runs alone, so that its stop on a time step too small on some
* extractions where a latch flips leaves the other runs whole (design
* review, findings T26 and T27).
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
if slow_ramp > 0.5
  tran 2u 1.05m 0 2u
  wrdata pu_1ms.dat v(vdd) v(xdut.g0) v(xdut.g1) v(xdut.g2) i(vvcc) v(xdut.clr)
else
  dc vvdd 0 1.0 0.01
  wrdata pu_dc_low.dat v(vdd) v(xdut.g0) v(xdut.g1) v(xdut.g2) i(vvcc) v(xdut.clr)
  tran 10n 12u 0 20n
  wrdata pu_10us.dat v(vdd) v(xdut.g0) v(xdut.g1) v(xdut.g2) i(vvcc) v(xdut.clr)
  option rshunt=1e12
  dc vvdd 1.0 3.6 0.01
  wrdata pu_dc_high.dat v(vdd) v(xdut.g0) v(xdut.g1) v(xdut.g2) i(vvcc) v(xdut.clr)
end
.endc
.end
