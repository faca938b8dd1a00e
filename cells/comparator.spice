.subckt comparator vrect vout cmp mode ibias ready vdd vss

* sense and output wire loads
xcvrect vrect vss cparasitic c=5f
xcvout vout vss cparasitic c=5f
xccmp cmp vss cparasitic c=20f

* mode buffer
* minimum devices, mode only moves with the operating band
xmodenp modeb mode vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xmodenn modeb mode vss vss sg13_hv_nmos w=0.3u l=0.45u
xmodefp fast modeb vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xmodefn fast modeb vss vss sg13_hv_nmos w=0.3u l=0.45u

* bias input
* fixed input device shared with the bias block testbench
xbiasin ibias ibias vss vss sg13_hv_nmos w=2u l=20u

* reference leg, one unit slow and eight fast
* quarter width of the input device, 5 nA each at 20 nA input
xrefslow pref ibias vss vss sg13_hv_nmos w=0.5u l=20u
xreffast1 reffast ibias vss vss sg13_hv_nmos w=0.5u l=20u
xreffast2 reffast ibias vss vss sg13_hv_nmos w=0.5u l=20u
xreffast3 reffast ibias vss vss sg13_hv_nmos w=0.5u l=20u
xreffast4 reffast ibias vss vss sg13_hv_nmos w=0.5u l=20u
xreffast5 reffast ibias vss vss sg13_hv_nmos w=0.5u l=20u
xreffast6 reffast ibias vss vss sg13_hv_nmos w=0.5u l=20u
xreffast7 reffast ibias vss vss sg13_hv_nmos w=0.5u l=20u
* switch, far below the unit resistance
xrefswitch pref fast reffast vss sg13_hv_nmos w=1u l=0.45u

* pmos mirror
* long l for matching at a few nA
xpref pref pref vdd vdd sg13_hv_pmos w=1u l=10u
xpdiode ndiode pref vdd vdd sg13_hv_pmos w=1u l=10u

* sink reference diode
* 5 units, each sink unit carries a fifth of the reference leg
xndiode1 ndiode ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xndiode2 ndiode ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xndiode3 ndiode ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xndiode4 ndiode ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xndiode5 ndiode ndiode vss vss sg13_hv_nmos w=0.5u l=20u

* input pair, each in its own well tied to its source
* 40 um2 each for 0.7 mV offset sigma, w/l of 10 keeps both modes in weak inversion
* two fingers halve the drain area on the sense node
xin1 sense gate vrect vrect sg13_hv_pmos w=20u l=2u ng=2
xin2 gate gate vout vout sg13_hv_pmos w=20u l=2u ng=2

* vout-side sink, 16 units
* 10 um2 units, 160 um2 keeps this side's mismatch below the pair's
xsink2_1 gate ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink2_2 gate ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink2_3 gate ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink2_4 gate ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink2_5 gate ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink2_6 gate ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink2_7 gate ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink2_8 gate ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink2_9 gate ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink2_10 gate ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink2_11 gate ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink2_12 gate ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink2_13 gate ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink2_14 gate ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink2_15 gate ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink2_16 gate ndiode vss vss sg13_hv_nmos w=0.5u l=20u

* vrect-side sink, 22 units
* ratio 22/16 sets the turn-off threshold
xsink1_1 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_2 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_3 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_4 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_5 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_6 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_7 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_8 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_9 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_10 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_11 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_12 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_13 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_14 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_15 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_16 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_17 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_18 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_19 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_20 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_21 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xsink1_22 sense ndiode vss vss sg13_hv_nmos w=0.5u l=20u

* hysteresis leg, 9 units, on while cmp is low
xhyst1 hyst ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xhyst2 hyst ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xhyst3 hyst ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xhyst4 hyst ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xhyst5 hyst ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xhyst6 hyst ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xhyst7 hyst ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xhyst8 hyst ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xhyst9 hyst ndiode vss vss sg13_hv_nmos w=0.5u l=20u
* transmission gate, so the two channel charges cancel on the sense node
xhystn sense hystn hyst vss sg13_hv_nmos w=0.3u l=0.45u
xhystp sense hystp hyst vdd sg13_hv_pmos w=0.3u l=0.4u

* hysteresis gate drive, starved both ways, one reference unit up and one input-mirror unit down
* slow gate edges keep the injected charge well below the leg current, so the trip does not chatter
xhdp1lim hdp1 pref vdd vdd sg13_hv_pmos w=1u l=10u
xhdn1lim hdn1 ibias vss vss sg13_hv_nmos w=0.5u l=20u
xhdp1 hystp openb hdp1 vdd sg13_hv_pmos w=0.3u l=0.4u
xhdn1 hystp openb hdn1 vss sg13_hv_nmos w=0.3u l=0.45u
xhdp2lim hdp2 pref vdd vdd sg13_hv_pmos w=1u l=10u
xhdn2lim hdn2 ibias vss vss sg13_hv_nmos w=0.5u l=20u
xhdp2 hystn hystp hdp2 vdd sg13_hv_pmos w=0.3u l=0.4u
xhdn2 hystn hystp hdn2 vss sg13_hv_nmos w=0.3u l=0.45u

* first stage, current-mode schmitt
* pull-up starved from the reference mirror, so shoot-through is bounded while the sense node slews
xs1lim s1p pref vdd vdd sg13_hv_pmos w=2u l=10u
* small gates to keep the sense node light
xs1p decb sense s1p vdd sg13_hv_pmos w=0.3u l=0.4u
xs1n decb sense vss vss sg13_hv_nmos w=0.3u l=0.45u
* latch current, 0.6 of the pull-up, holds the decision while the hysteresis leg switches
xs1hnlim1 s1hn ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xs1hnlim2 s1hn ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xs1hnlim3 s1hn ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xs1hnlim4 s1hn ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xs1hnlim5 s1hn ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xs1hnlim6 s1hn ndiode vss vss sg13_hv_nmos w=0.5u l=20u
xs1hn decb dec s1hn vss sg13_hv_nmos w=0.3u l=0.45u

* second inverter, pull-up starved
* pull-up of four reference units, so dec rising is the only slow edge left
xs2lim s2p pref vdd vdd sg13_hv_pmos w=4u l=10u
xs2p dec decb s2p vdd sg13_hv_pmos w=0.3u l=0.4u
xs2n dec decb vss vss sg13_hv_nmos w=0.3u l=0.45u

* long-channel inverter
* long l bounds shoot-through while dec rises at tens of nA
xs3p decb2 dec vdd vdd sg13_hv_pmos w=0.3u l=4u
xs3n decb2 dec vss vss sg13_hv_nmos w=0.3u l=4u

* logic
* minimum devices, local loads only
xs4p on decb2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xs4n on decb2 vss vss sg13_hv_nmos w=0.3u l=0.45u

* ready gate
* minimum devices, local loads only
xnandpa openb on vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xnandpr openb ready vdd vdd sg13_hv_pmos w=0.5u l=0.4u
xnandna openb on nand vss sg13_hv_nmos w=0.5u l=0.45u
xnandnr nand ready vss vss sg13_hv_nmos w=0.5u l=0.45u

* output driver
* sized for the 70 fF cmp load, pull-down stronger so cmp stays low while vdd ramps
xoutp cmp openb vdd vdd sg13_hv_pmos w=1.5u l=0.4u
xoutn cmp openb vss vss sg13_hv_nmos w=2u l=0.45u

* designed capacitors
* The kit's MOS model has no voltage limiting, so a Newton step on a node that carries nA through a few fF
* can move it by tens of volts and stop the transient. Each starved node and the logic after it carry a
* MIM capacitor, which bounds how far one step of 1 us can move them.
* 390 fF on each starved node, lighter values stopped 150 ms slow-mode runs
xcs1p s1p vdd cap_cmim w=16u l=16u
xcs2p s2p vdd cap_cmim w=16u l=16u
xchdp1 hdp1 vdd cap_cmim w=16u l=16u
xchdp2 hdp2 vdd cap_cmim w=16u l=16u
xcs1hn s1hn vss cap_cmim w=16u l=16u
xchdn1 hdn1 vss cap_cmim w=16u l=16u
xchdn2 hdn2 vss cap_cmim w=16u l=16u
xcdecb decb vss cap_cmim w=16u l=16u
xcdec dec vss cap_cmim w=16u l=16u
xchystp hystp vss cap_cmim w=16u l=16u
xchystn hystn vss cap_cmim w=16u l=16u
* 200 fF on sense, where the input device's current at a fast-mode overshoot swung the node 1.6 V in one
* Newton step at ff_hot; it also raises the overshoot at closure
xcsense sense vss cap_cmim w=11.5u l=11.5u
* 200 fF on the logic chain, whose stages run at full current
xcdecb2 decb2 vss cap_cmim w=11.5u l=11.5u
xcon on vss cap_cmim w=11.5u l=11.5u
xcopenb openb vss cap_cmim w=11.5u l=11.5u
xcnand nand vss cap_cmim w=11.5u l=11.5u

.ends comparator
