* inductor_q.sp : lumped inductor with a fixed series resistance
* ============================================================================
* R = 2 pi f0 L / Q at f0 = 990 MHz, the same at every harmonic.
.subckt inductor_q a b l=1n q=30
Lind a mid {l}
Rind mid b {2*3.14159265358979*990e6*l/q}
.ends inductor_q
