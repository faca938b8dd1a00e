comparator thresholds, delays and vdd charge per burst, fast then slow mode

xbias ibias ibias_short 0 ready vdd 0 bias
xcomp vrect store cmp mode ibias ready 0 vdd 0 comparator
* the switch and its driver load cmp, the main device is shorted out
xswitch store store cmp vdd 0 series_switch

* storage held at the corner's vdd
vvdd store vdd 0
cstore store 0 1u
rstore store supply 10
vsupply supply 0 {vdd}

* vrect about storage
* each mode gets a slow ramp of 35 uV/us for the static trip points, then one burst edge at the
* slew of vrect in a burst (20 mV/us fast, 2 mV/us slow) up to the top and back
vramp ramp store pwl(0 -20m 1m -20m 3m 50m 4m 50m 6m -20m
+ 6.5m -20m 6.5085m 150m 6.8085m 150m 6.817m -20m 8m -20m
+ 10m -20m 12m 50m 13m 50m 15m -20m
+ 15.5m -20m 15.66m 300m 15.96m 300m 16.12m -20m 17.5m -20m)
rramp ramp vrect 1k

* fast until 8 ms, then slow
vmode modedrive 0 pwl(0 {vdd} 8m {vdd} 8.001m 0)
rmode modedrive mode 10k

* only the vectors that the measurement reads
.save v(store) v(vrect) v(xswitch.gate) i(vvdd)

.control
tran 0.1u 17.5m 0 0.5u
let half = 0.5*v(store)[0]
let drop = v(vrect)-v(store)
let gate = v(xswitch.gate)

* static trip points, the switch closes as the gate falls
meas tran fast_on find drop when gate=$&half fall=1 td=1m
meas tran fast_off find drop when gate=$&half rise=1 td=3m
meas tran slow_on find drop when gate=$&half fall=1 td=10m
meas tran slow_off find drop when gate=$&half rise=1 td=13m

* delays from the static trip points on the burst edges
meas tran fast_cross_on when drop=$&fast_on rise=1 td=6.5m
meas tran fast_close when gate=$&half fall=1 td=6.5m
meas tran fast_cross_off when drop=$&fast_off fall=1 td=6.81m
meas tran fast_open when gate=$&half rise=1 td=6.81m
meas tran slow_cross_on when drop=$&slow_on rise=1 td=15.5m
meas tran slow_close when gate=$&half fall=1 td=15.5m
meas tran slow_cross_off when drop=$&slow_off fall=1 td=15.96m
meas tran slow_open when gate=$&half rise=1 td=15.96m

* vdd charge of one burst above the draw in each state
meas tran fast_idle_open avg i(vvdd) from=6.3m to=6.5m
meas tran fast_idle_closed avg i(vvdd) from=6.7m to=6.8m
meas tran fast_charge integ i(vvdd) from=6.5m to=7.9m
meas tran slow_idle_open avg i(vvdd) from=15.3m to=15.5m
meas tran slow_idle_closed avg i(vvdd) from=15.86m to=15.96m
meas tran slow_charge integ i(vvdd) from=15.5m to=17.4m

let fast_on_mv = 1e3*fast_on
let fast_off_mv = 1e3*fast_off
let slow_on_mv = 1e3*slow_on
let slow_off_mv = 1e3*slow_off
let fast_on_delay_us = 1e6*(fast_close - fast_cross_on)
let fast_off_delay_us = 1e6*(fast_open - fast_cross_off)
let slow_on_delay_us = 1e6*(slow_close - slow_cross_on)
let slow_off_delay_us = 1e6*(slow_open - slow_cross_off)
let fast_closed = fast_open - fast_close
let slow_closed = slow_open - slow_close
let fast_burst_pc = 1e12*(fast_charge - fast_idle_closed*fast_closed - fast_idle_open*(1.4m - fast_closed))
let slow_burst_pc = 1e12*(slow_charge - slow_idle_closed*slow_closed - slow_idle_open*(1.9m - slow_closed))
let fast_idle_na = 1e9*fast_idle_open
let slow_idle_na = 1e9*slow_idle_open
print fast_on_mv fast_off_mv fast_on_delay_us fast_off_delay_us fast_burst_pc fast_idle_na
print slow_on_mv slow_off_mv slow_on_delay_us slow_off_delay_us slow_burst_pc slow_idle_na
.endc
.end
