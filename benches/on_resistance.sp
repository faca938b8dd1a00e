series switch on-resistance at the 3 mA peak

xdut vrect vout cmp vdd 0 series_switch

* storage held at the corner's vdd, switch commanded on
vvout vout 0 {vdd}
vvdd vdd 0 {vdd}
vcmp cmp 0 {vdd}

* 3 mA into vrect, ramped in after the gate has fallen
iload 0 vrect pwl(0 0 5u 0 10u 3m)

* only the vectors that the measurement reads
.save v(vrect) v(vout)

.control
tran 0.1u 30u 0 1u
let drop = v(vrect) - v(vout)
meas tran drop_end avg drop from=25u to=30u
let ron_ohm = drop_end/3m
print ron_ohm
.endc
.end
