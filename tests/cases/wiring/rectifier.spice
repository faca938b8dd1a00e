* rectifier, extracted by the project
.subckt rectifier inp inn vout vdd mode vss
X0 vout xswitch_gate vrect xswitch_vwell sg13_hv_pmos w=300u l=0.4u ng=30
X1 xcomp_sense cmp vss cap_cmim w=7u l=7u
C0 vrect vss 300f
C1 vrect vout 50f
C2 vout vss 1.2e-13
C3 cmp vss 20f
C4 cmp xswitch_gate 2f
C5 ibias vss 0.1p
C6 xswitch_gate vss 40f
.ends rectifier
