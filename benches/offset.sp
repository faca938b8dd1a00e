comparator trip points, fast mode, slow ramp of vrect about storage

.param vstart={vdd-0.02} vstop={vdd+0.05}

xbias ibias ibias_short 0 ready vdd 0 bias
xcomp vrect store cmp mode ibias ready 0 vdd 0 comparator
* the driver of the series switch loads cmp, its main device is shorted out
xswitch store store cmp vdd 0 series_switch

* storage held at the corner's vdd
vvdd store vdd 0
cstore store 0 1u
rstore store supply 10
vsupply supply 0 {vdd}

* vrect ramps up 70 mV in 2 ms and back, 35 uV/us
vramp ramp 0 pwl(0 {vstart} 1m {vstart} 3m {vstop} 4m {vstop} 6m {vstart})
rramp ramp vrect 1k

vmode modedrive 0 {vdd}
rmode modedrive mode 10k

* only the vectors that the measurement reads
.save v(store) v(vrect) v(cmp)

.control
tran 1u 6m 0 1u
let half = 0.5*v(store)[0]
let drop = v(vrect)-v(store)
meas tran turn_on find drop when v(cmp)=$&half rise=1 td=1m
meas tran turn_off find drop when v(cmp)=$&half fall=1 td=3m
let threshold_mv = 1e3*turn_off
let offset_mv = threshold_mv - 5
let turn_on_mv = 1e3*turn_on
let hysteresis_mv = turn_on_mv - threshold_mv
print threshold_mv offset_mv turn_on_mv hysteresis_mv
.endc
.end
