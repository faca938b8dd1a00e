switch-only mode, slow mode, 100 Hz, V_P 1.5 times storage

* KLU, not ngspice's default Sparse solver, which ran these decks ten to twenty times slower at ss_cold and
* up to twice as slow at tt for the same figures (design notes, Simulation time)
.option klu

.include cells/rectifier.spice
.param freq=100 cp=20n vp={1.5*vdd} ip={2*3.14159265359*freq*cp*vp}

* transducer
itrans tn tp sin(0 {ip} {freq})
cpiezo tp tn {cp}
rpiezo tp tn 10meg
vinp tp inp 0
vinn tn inn 0

xdut inp inn vout vdd mode shorting 0 rectifier

* storage held at the corner's vdd
vvout vout store 0
vvdd store vdd 0
cstore store 0 1u
rstore store supply 10
vsupply supply 0 {vdd}

* mode pin
vmode modedrive 0 0
rmode modedrive mode 10k

* shorting pin, high from the start (nothing shorts before ready)
vshorting shortingdrive 0 {vdd}
rshorting shortingdrive shorting 10k

* only the vectors that the measurement reads
.save v(store) v(inp) v(inn) v(xdut.vrect) v(xdut.xswitch.gate) v(xdut.short) v(xdut.xshort.level) i(vinp) i(vinn) i(vvout) i(vvdd)

.control
tran 1u 70m 0 1u
let store = v(store)
let inp = v(inp)
let inn = v(inn)
let vrect = v(xdut.vrect)
let gate = v(xdut.xswitch.gate)
let short = v(xdut.short)
let level = v(xdut.xshort.level)
let i_inp = i(vinp)
let i_inn = i(vinn)
let i_vout = i(vvout)
let i_vdd = i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt store i_vout i_vdd inp inn i_inp i_inn vrect gate short level
.endc
.end
