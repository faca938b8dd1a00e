.subckt series_switch vrect vout cmp vdd vss
X0 upper vdd cap_cmim w=8u l=8u
C0 vrect vss 50f
C1 vout vss 40f
C2 cmp vss 5f
C3 gate vss 38f
C4 gate cmp 1f
.ends series_switch
