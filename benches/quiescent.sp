quiescent current, no input, slow then fast mode

.include cells/rectifier.spice

* transducer at rest
cpiezo inp inn 20n
rpiezo inp inn 10meg

xdut inp inn vout vdd mode 0 0 rectifier

* storage held at the corner's vdd
vvout vout store 0
vvdd store vdd 0
cstore store 0 1u
rstore store supply 10
vsupply supply 0 {vdd}

* slow until 20 ms, then fast
vmode modedrive 0 pwl(0 0 20m 0 20.001m {vdd})
rmode modedrive mode 10k

* only the vectors that the measurement reads
.save i(vvout) i(vvdd)

.control
tran 10u 40m 0 1u
meas tran vout_slow avg i(vvout) from=10m to=20m
meas tran vdd_slow avg i(vvdd) from=10m to=20m
meas tran vout_fast avg i(vvout) from=30m to=40m
meas tran vdd_fast avg i(vvdd) from=30m to=40m
let slow_na = 1e9*(vdd_slow - vout_slow)
let fast_ua = 1e6*(vdd_fast - vout_fast)
let vout_pin_slow_na = -1e9*vout_slow
let vdd_pin_slow_na = 1e9*vdd_slow
let vout_pin_fast_na = -1e9*vout_fast
let vdd_pin_fast_na = 1e9*vdd_fast
print slow_na fast_ua vout_pin_slow_na vdd_pin_slow_na vout_pin_fast_na vdd_pin_fast_na
.endc
.end
