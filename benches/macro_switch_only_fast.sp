switch-only mode of the drawn macro, fast mode, 1 kHz, V_P 1.5 times storage

* KLU, not ngspice's default Sparse solver, which ran this deck ten to twenty times slower at ss_cold (design
* notes, Simulation time). The short control that stopped it on KLU at tt (design notes, Newton divergence in
* the macro) has been replaced (design notes, Idle short control).
.option klu

* The macro's extraction is flat, so the switch's gate is xswitch_gate and the legs' gate xshort_level, and
* the schematic top level is not included beside it.
.param freq=1000 cp=20n vp={1.5*vdd} ip={2*3.14159265359*freq*cp*vp}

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
vmode modedrive 0 pwl(0 0 10u 0 11u {vdd})
rmode modedrive mode 10k

* shorting pin, high from the start (nothing shorts before ready)
vshorting shortingdrive 0 {vdd}
rshorting shortingdrive shorting 10k

.save v(store) v(inp) v(inn) v(xdut.vrect) v(xdut.xswitch_gate) v(xdut.short) v(xdut.xshort_level) i(vinp) i(vinn) i(vvout) i(vvdd)

.control
tran 1u 15m 0 1u
let store = v(store)
let inp = v(inp)
let inn = v(inn)
let vrect = v(xdut.vrect)
let gate = v(xdut.xswitch_gate)
let short = v(xdut.short)
let level = v(xdut.xshort_level)
let i_inp = i(vinp)
let i_inn = i(vinn)
let i_vout = i(vvout)
let i_vdd = i(vvdd)
set wr_singlescale
set wr_vecnames
wrdata waves.txt store i_vout i_vdd inp inn i_inp i_inn vrect gate short level
.endc
.end
