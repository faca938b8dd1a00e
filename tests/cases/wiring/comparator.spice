.subckt comparator vrect vout cmp mode ibias ready vdd vss
C0 vrect vout 30f
C1 cmp vss 10f
C2 ibias vss 60f
.ends comparator
