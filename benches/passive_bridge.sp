passive bridge against the charge formula, 2.0 V storage, V_P 4.0 V, 100 Hz

.param freq=100 cp=20n vp=4.0 ip={2*3.14159265359*freq*cp*vp}

* transducer
itrans tn tp sin(0 {ip} {freq})
cpiezo tp tn {cp}
rpiezo tp tn 10meg
vinp tp inp 0
vinn tn inn 0

xdut inp inn vrect 0 passive_bridge

* storage held at 2.0 V
vvout vrect store 0
cstore store 0 1u
rstore store supply 10
vsupply supply 0 2.0

* only the vectors that the measurement reads
.save v(store) v(inp) v(inn) v(vrect) i(vinp) i(vvout)

.control
tran 5u 150m
let store = v(store)
let inp = v(inp)
let inn = v(inn)
let vrect = v(vrect)
let i_inp = i(vinp)
let i_vout = i(vvout)
set wr_singlescale
set wr_vecnames
wrdata waves.txt store i_vout inp inn i_inp vrect
.endc
.end
