bridge drop at the 3 mA peak, vrect held at storage

xbridge inp inn vrect 0 bridge
vrect vrect 0 {vdd}

* the transducer as a floating source, ramped slowly past storage
vdiff inp inn pwl(0 0 400u {vdd+1})

* only the vectors that the measurement reads
.save v(inp) v(inn) v(vrect) i(vrect)

.control
tran 1u 400u 0 1u
let across = v(inp)-v(inn)
meas tran terminals find across when i(vrect)=3m
let drop_mv = 1e3*(terminals - v(vrect)[0])
let resistance_ohm = drop_mv/3
print drop_mv resistance_ohm
.endc
.end
