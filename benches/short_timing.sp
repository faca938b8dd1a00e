short control, one closure then vrect falling below vout, fast mode

xbias ibias ibias_short shorting ready vdd 0 bias
xcontrol vrect vout cmp shorting mode ibias_short ready full short vdd 0 short_control

* the comparator's two bias input units on ibias
xload1 ibias ibias 0 0 sg13_hv_nmos w=2u l=20u
xload2 ibias ibias 0 0 sg13_hv_nmos w=2u l=20u

* storage ramped to the corner's vdd in 100 us, supplying the blocks, with shorting and mode held high
vsupply vout 0 pwl(0 0 100u {vdd})
vvdd vout vdd 0
vshorting shorting vdd 0
vmode mode vdd 0
vfull full 0 0

* short switch gate behind its 100 kohm resistor
rgate short gate 100k
cgate gate 0 1p

* The bias current is flat from 1 ms at every corner (ready rises by 0.5 ms), so the stimulus starts at 2 ms.
* cmp closes the series switch for 100 us with vrect 30 mV above vout, then vrect falls at 3 mV/us
* to 150 mV below vout.
vcmp cmp 0 pwl(0 0 2m 0 2.0001m {vdd} 2.1m {vdd} 2.1001m 0)
vrect vrect vout pwl(0 30m 2.15m 30m 2.21m -150m)

* only the vectors that the measurement reads
.save v(short) v(vrect) v(vout)

.control
* The run starts from zero storage with every node at 0 V, where the operating point failed at ss_cold
* and fell back to a transient one, so none is solved.
tran 0.1u 2.3m 0 1u uic
meas tran storage find v(vout) at=2.2m
let asserted = v(short)/storage
let drop = v(vout)-v(vrect)

* every rising edge of short through half the supply, start-up included
let above = asserted gt 0.5
let last = length(above) - 1
let before = length(above) - 2
let rises = above[1,$&last] gt above[0,$&before]
let shorts = floor(mean(rises)*length(rises) + 0.5)
print shorts

meas tran short_rise when asserted=0.5 rise=1
meas tran short_fall when asserted=0.5 fall=1
meas tran detector find drop when asserted=0.5 rise=1

* any count but one voids the run
if shorts = 1
  let t_short_us = 1e6*(short_fall - short_rise)
  let detector_mv = 1e3*detector
else
  echo "Error: $&shorts shorts, exactly one expected"
end
print t_short_us detector_mv
.endc
.end
