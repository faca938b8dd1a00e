short switch current, 20 nF discharged from storage with the bridge as the return path

xdut leg inn short swvss short_switch
xbridge inp inn vrect brvss bridge
vleg inp leg 0
vswvss swvss 0 0
vbrvss brvss 0 0
crect vrect 0 1n

* transducer capacitance, charged to storage with inp high until the precharge opens at 0.9 us
* The precharge is a 10 S conductance ramped to zero in 10 ns, because an sw element in its place
* stopped every run on "timestep too small" at the instant it opened.
cp inp inn 20n
bprecharge pre inp i=10*v(precharge)*(v(pre)-v(inp))
vpre pre inn {vdd}
vprecharge precharge 0 pwl(0 1 0.9u 1 0.91u 0)

* short asserted at storage for 5 us
vshort short 0 pwl(0 0 1u 0 1.01u {vdd} 6u {vdd} 6.01u 0)
vref ref 0 {vdd}

* only the vectors that the measurement reads
.save v(inp) v(inn) v(short) v(ref) v(xdut.level) i(vleg) i(vbrvss)

.control
tran 2n 8u 0 2n
let storage = v(ref)
let across = abs(v(inp)-v(inn))/storage
let asserted = v(short)/storage
let into_inp = i(vleg)
let lower = abs(i(vbrvss))

meas tran short_rise when asserted=0.5 rise=1
meas tran discharged when across=0.05 fall=1
meas tran into_inp_peak max into_inp from=1u to=8u
meas tran lower_peak max lower from=1u to=8u
meas tran across_end find across at=6u
meas tran level_peak max v(xdut.level) from=1u to=8u

let peak_short_ma = 1e3*into_inp_peak
let lower_nmos_ma = 1e3*lower_peak
let discharge_us = 1e6*(discharged-short_rise)
let residual_pct = 100*across_end
let level_v = level_peak
print peak_short_ma lower_nmos_ma discharge_us residual_pct level_v
.endc
.end
