* small test netlist in sign-off's node names
.subckt classe_pa IN VSS DRAIN
X1 DRAIN__label9xt1 g0__label0xt1 VSS__label7xt1 VSS sg13_hv_nmos w=10u l=0.45u
X2 g0__label0xt2 d0s2__a_10_20t1 VSS__label7xn1 VSS sg13_hv_nmos w=5u l=0.45u
R1 DRAIN DRAIN__label9xt1 0.25
R2 VSS VSS__label7xt1 0.5
R3 VSS VSS__label7xn1 0.75
R4 VSS VSS__label7xn2 0.8
R5 g0 g0__label0xt1 2.0
R6 g0__label0xt1 g0__label0xt2 3.0
R7 d0s2 d0s2__a_10_20t1 4.0
C1 DRAIN DRAIN__label9xt1 1e-15
C2 DRAIN__label9xt1 VSS 2e-15
.ends classe_pa
