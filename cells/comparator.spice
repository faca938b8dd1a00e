.subckt comparator vrect vout cmp mode ibias ready short vdd vss

* mode buffer
* minimum devices, mode only moves with the operating band
xmodenp modeb mode vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xmodenn modeb mode vss vss sg13_hv_nmos w=0.3u l=0.45u
xmodefp fast modeb vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xmodefn fast modeb vss vss sg13_hv_nmos w=0.3u l=0.45u

* bias input
* two 2 um fingers, every nmos mirror finger has this width and ratios are set by finger count
xbiasin ibias ibias vss vss sg13_hv_nmos w=4u l=20u ng=2

* reference leg, one finger slow and thirteen fast
* 5 nA a finger at 10 nA input
xrefslow pref ibias vss vss sg13_hv_nmos w=2u l=20u
xreffast reffast ibias vss vss sg13_hv_nmos w=24u l=20u ng=12
* switch, far below the unit resistance
xrefswitch pref fast reffast vss sg13_hv_nmos w=1u l=0.45u

* pmos mirror
* long l for matching at a few nA
xpref pref pref vdd vdd sg13_hv_pmos w=1u l=10u
xpdiode ndiode pref vdd vdd sg13_hv_pmos w=1u l=10u

* sink reference diode
* 6 fingers, each sink finger carries a sixth of the reference leg
xndiode ndiode ndiode vss vss sg13_hv_nmos w=12u l=20u ng=6

* input pair, each in its own well tied to its source
* 40 um2 each for 0.7 mV offset sigma, w/l of 10 keeps both modes in weak inversion
* two fingers halve the drain area on the sense node
xin1 sense gate vrect vrect sg13_hv_pmos w=20u l=2u ng=2
xin2 gate gate vout vout sg13_hv_pmos w=20u l=2u ng=2

* vout-side sink, 16 fingers
* 640 um2 keeps this side's mismatch well below the pair's
xsink2 gate ndiode vss vss sg13_hv_nmos w=32u l=20u ng=16

* fast-mode vout-side sink, 4 more fingers
* 22:20 in fast mode keeps the turn-off threshold above zero at ss_cold under mismatch and below the
* switch drop for most of the conduction, so the switch stays closed instead of bursting
xsink2f gatefast ndiode vss vss sg13_hv_nmos w=8u l=20u ng=4
* switch, far below the unit resistance
xsink2fswitch gate fast gatefast vss sg13_hv_nmos w=1u l=0.45u

* vrect-side sink, 22 fingers
* ratio 22:16 sets the slow-mode turn-off threshold
xsink1 sense ndiode vss vss sg13_hv_nmos w=44u l=20u ng=22

* hysteresis leg, 9 fingers, on while cmp is low
xhyst hyst ndiode vss vss sg13_hv_nmos w=18u l=20u ng=9
* transmission gate, so the two channel charges cancel on the sense node
xhystn sense hystn hyst vss sg13_hv_nmos w=0.3u l=0.45u
xhystp sense hystp hyst vdd sg13_hv_pmos w=0.3u l=0.4u

* hysteresis gate drive
* from the logic, 10 um length slows the gate edges, at 1 um three of 300 offset seeds stopped on a trip
xhdp1 hystp openb vdd vdd sg13_hv_pmos w=0.3u l=10u
xhdn1 hystp openb vss vss sg13_hv_nmos w=0.3u l=10u
xhdp2 hystn hystp vdd vdd sg13_hv_pmos w=0.3u l=10u
xhdn2 hystn hystp vss vss sg13_hv_nmos w=0.3u l=10u

* sense clamp
* Diode-connected, a fortieth of the first stage's pull-down by w/l, so it takes little current at the
* trip but stops sense from rising towards vrect while vrect leads, which shortens the turn-off swing.
xclamp sense sense vss vss sg13_hv_nmos w=0.3u l=20u

* first stage, current comparator
* pull-up of four reference currents, starved so shoot-through is bounded while the sense node slews
xs1lim s1p pref vdd vdd sg13_hv_pmos w=4u l=10u
* small gates to keep the sense node light
xs1p decb sense s1p vdd sg13_hv_pmos w=0.3u l=0.4u
xs1n decb sense vss vss sg13_hv_nmos w=0.3u l=0.45u

* second inverter, pull-up starved
* pull-up of twelve reference currents, starved against the slow rise of decb at turn-off
xs2lim s2p pref vdd vdd sg13_hv_pmos w=12u l=10u
xs2p dec decb s2p vdd sg13_hv_pmos w=0.3u l=0.4u
xs2n dec decb vss vss sg13_hv_nmos w=0.3u l=0.45u

* long-channel inverter
* 8 um length bounds shoot-through while dec slews at the starved current
xs3p decb2 dec vdd vdd sg13_hv_pmos w=0.3u l=8u
xs3n decb2 dec vss vss sg13_hv_nmos w=0.3u l=8u

* logic
* 2 um length, its input edge from the long stage is slow
xs4p on decb2 vdd vdd sg13_hv_pmos w=0.3u l=2u
xs4n on decb2 vss vss sg13_hv_nmos w=0.3u l=2u

* ready gate, a nand of on, ready and the inverse of short (its third input after the capacitors)
* minimum devices, local loads only
xnandpa openb on vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xnandpr openb ready vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xnandna openb on nand vss sg13_hv_nmos w=0.5u l=0.45u
xnandnr nand ready nandshort vss sg13_hv_nmos w=0.5u l=0.45u

* output driver
* sized for the 70 fF cmp load, pull-down stronger so cmp stays low while vdd ramps
xoutp cmp openb vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xoutn cmp openb vss vss sg13_hv_nmos w=2u l=0.45u

* designed capacitors
* The kit's MOS model has no voltage limiting, so a Newton step on a node that carries nA through a few fF
* can move it by tens of volts and stop the transient. Each starved node and the logic after it carry a
* MIM capacitor, which bounds how far one step can move them. Every full-swing node costs C times
* storage of vdd charge in each burst, so this is the lightest placement tried with which every bench
* finished.
* 200 fF on the starved sources, which stay near vdd and cost little charge
xcs1p s1p vdd cap_cmim w=11.5u l=11.5u
xcs2p s2p vdd cap_cmim w=11.5u l=11.5u
* 100 fF on the starved outputs
xcdecb decb vss cap_cmim w=8u l=8u
xcdec dec vss cap_cmim w=8u l=8u
* 50 fF on sense, which jumped first in the Newton log of a run without it
xcsense sense vss cap_cmim w=5.6u l=5.6u
* 50 fF on the logic and the hysteresis gates, where a run without them stopped on decb2
xcdecb2 decb2 vss cap_cmim w=5.6u l=5.6u
xcon on vss cap_cmim w=5.6u l=5.6u
xcopenb openb vss cap_cmim w=5.6u l=5.6u
xcnand nand vss cap_cmim w=5.6u l=5.6u
xchystp hystp vss cap_cmim w=5.6u l=5.6u
xchystn hystn vss cap_cmim w=5.6u l=5.6u

* short interlock
* Holds cmp low while the transducer is shorted. Placed last so that the mismatch draws of the devices
* above are those of the comparator without it.
xshortp shortb short vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xshortn shortb short vss vss sg13_hv_nmos w=0.3u l=0.45u
xnandps openb shortb vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xnandns nandshort shortb vss vss sg13_hv_nmos w=0.5u l=0.45u

.ends comparator
