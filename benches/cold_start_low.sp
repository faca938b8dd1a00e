cold start from 0 V into 100 nF, no load, V_P 2.0 V, 100 Hz

* KLU, not ngspice's default Sparse solver, which ran these decks ten to twenty times slower at ss_cold and
* up to twice as slow at tt for the same figures (design notes, Simulation time)
.option klu

.include cells/rectifier.spice
.param freq=100 cp=20n vp=2.0 ip={2*3.14159265359*freq*cp*vp}

* transducer
itrans tn tp sin(0 {ip} {freq})
cpiezo tp tn {cp}
rpiezo tp tn 10meg
vinp tp inp 0
vinn tn inn 0

xdut inp inn vout vdd mode 0 0 rectifier

* storage alone, empty at the start
vvout vout store 0
vvdd store vdd 0
cstore store 0 100n

vmode modedrive 0 0
rmode modedrive mode 10k

* only the vectors that the measurement reads
.save v(store) v(xdut.xswitch.gate) v(xdut.ready) i(vvout)

.control
* The run pauses once storage passes 1.2 V and ends 20 ms later: every figure is read by then, and the
* rest of the 120 ms only charges storage on towards V_P in bursts, at most of the deck's CPU. A start that
* never passes 1.2 V runs the whole 120 ms, and a closure more than 20 ms after the crossing is missing,
* so that the switching row fails rather than passes.
stop when v(store) > 1.2
tran 5u 120m 0 1u uic
let crossing_at = time[length(time)-1]
if crossing_at < 0.1199
  delete all
  let run_end = crossing_at + 20m
  stop when time > $&run_end
  resume
end
let drive = v(store)-v(xdut.xswitch.gate)
meas tran storage when v(store)=1.2 rise=1
meas tran closed when drive=0.6 rise=1 td=$&storage
meas tran reopened when drive=0.6 fall=1 td=$&closed

* ready gating: the switch stays a diode and no charge flows back through vout until ready rises
let ready_ratio = v(xdut.ready)/(v(store)+1e-3)
let back = -i(vvout)*(i(vvout) lt 0)
meas tran ready when ready_ratio=0.5 rise=1
meas tran drive_before_ready max drive from=0 to=$&ready
meas tran charge_before_ready integ i(vvout) from=0 to=$&ready
meas tran back_before_ready integ back from=0 to=$&ready
let storage_ms = 1e3*storage
let switching_ms = 1e3*closed
let reopened_ms = 1e3*reopened
let ready_ms = 1e3*ready
let drive_before_ready_v = drive_before_ready
let back_before_ready_pct = 100*back_before_ready/charge_before_ready
print storage_ms switching_ms reopened_ms ready_ms drive_before_ready_v back_before_ready_pct
.endc
.end
