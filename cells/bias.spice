.subckt bias ibias ibias_short shorting ready vdd vss

* core
* unit device, weak inversion at 4.8 nA, sigma(vth) 1.1 mV
xndiode ngate ngate vss vss sg13_hv_nmos w=4u l=10u
* four units for the ratio of 4, about 37 mV across the resistor at tt
xnratio pgate ngate coresrc vss sg13_hv_nmos w=16u l=10u ng=4
* wide and long, low vsg so the loop runs below 1.0 v at ss_cold
xpdiode pgate pgate vdd vdd sg13_hv_pmos w=8u l=10u
* same as the diode, 1:1 into the unit nmos
xpmirror ngate pgate vdd vdd sg13_hv_pmos w=8u l=10u

* core resistor
* 20 x 390 kohm of rhigh, 7.8 Mohm for 4.8 nA in the core at tt
xrcore1 coresrc core1 vss rhigh w=0.5u l=120u b=0
xrcore2 core1 core2 vss rhigh w=0.5u l=120u b=0
xrcore3 core2 core3 vss rhigh w=0.5u l=120u b=0
xrcore4 core3 core4 vss rhigh w=0.5u l=120u b=0
xrcore5 core4 core5 vss rhigh w=0.5u l=120u b=0
xrcore6 core5 core6 vss rhigh w=0.5u l=120u b=0
xrcore7 core6 core7 vss rhigh w=0.5u l=120u b=0
xrcore8 core7 core8 vss rhigh w=0.5u l=120u b=0
xrcore9 core8 core9 vss rhigh w=0.5u l=120u b=0
xrcore10 core9 core10 vss rhigh w=0.5u l=120u b=0
xrcore11 core10 core11 vss rhigh w=0.5u l=120u b=0
xrcore12 core11 core12 vss rhigh w=0.5u l=120u b=0
xrcore13 core12 core13 vss rhigh w=0.5u l=120u b=0
xrcore14 core13 core14 vss rhigh w=0.5u l=120u b=0
xrcore15 core14 core15 vss rhigh w=0.5u l=120u b=0
xrcore16 core15 core16 vss rhigh w=0.5u l=120u b=0
xrcore17 core16 core17 vss rhigh w=0.5u l=120u b=0
xrcore18 core17 core18 vss rhigh w=0.5u l=120u b=0
xrcore19 core18 core19 vss rhigh w=0.5u l=120u b=0
xrcore20 core19 vss vss rhigh w=0.5u l=120u b=0

* output
* two diode units, 9.6 nA into the comparator at tt
xpout ibias pgate vdd vdd sg13_hv_pmos w=16u l=10u ng=2

* loop current copy
* quarter of the diode current, taken from pgate so the kick cannot trip the sense
xpcopy copy pgate vdd vdd sg13_hv_pmos w=8u l=40u
* unit diode
xncopy copy copy vss vss sg13_hv_nmos w=4u l=10u

* level sense
* four units, sinks twice the pull-up while the loop is weak
xnsense sense copy sensesrc vss sg13_hv_nmos w=16u l=10u ng=4
* 16 x 580 kohm of rhigh, the sink tops out near 2.2 nA against 2.6 nA of pull-up at tt
xrsense1 sensesrc sense1 vss rhigh w=0.5u l=180u b=0
xrsense2 sense1 sense2 vss rhigh w=0.5u l=180u b=0
xrsense3 sense2 sense3 vss rhigh w=0.5u l=180u b=0
xrsense4 sense3 sense4 vss rhigh w=0.5u l=180u b=0
xrsense5 sense4 sense5 vss rhigh w=0.5u l=180u b=0
xrsense6 sense5 sense6 vss rhigh w=0.5u l=180u b=0
xrsense7 sense6 sense7 vss rhigh w=0.5u l=180u b=0
xrsense8 sense7 sense8 vss rhigh w=0.5u l=180u b=0
xrsense9 sense8 sense9 vss rhigh w=0.5u l=180u b=0
xrsense10 sense9 sense10 vss rhigh w=0.5u l=180u b=0
xrsense11 sense10 sense11 vss rhigh w=0.5u l=180u b=0
xrsense12 sense11 sense12 vss rhigh w=0.5u l=180u b=0
xrsense13 sense12 sense13 vss rhigh w=0.5u l=180u b=0
xrsense14 sense13 sense14 vss rhigh w=0.5u l=180u b=0
xrsense15 sense14 sense15 vss rhigh w=0.5u l=180u b=0
xrsense16 sense15 vss vss rhigh w=0.5u l=180u b=0
* half the copy current
xnfold fold copy vss vss sg13_hv_nmos w=4u l=20u
* narrow and long, its 0.65 v vsg at tt sets the supply that ready waits for (0.68 v on a 1 s ramp)
xpfold fold fold vdd vdd sg13_hv_pmos w=0.5u l=40u
* four fold units, pull-up of half the core current
xpsense sense fold vdd vdd sg13_hv_pmos w=2u l=40u ng=4
* holds sense low while storage ramps from 0 v
xnhold vss sense vss vss sg13_hv_nmos w=4u l=4u

* start-up kick
* minimum width, it injects into ngate while sense is low and sits at zero vsg
* once the loop runs (about 1.9 pA of leakage at ff_hot)
xpkick ngate sense vdd vdd sg13_hv_pmos w=0.3u l=4u

* ready buffer
* wide pull-up raises the trip point
xpbuf1 senseb sense vdd vdd sg13_hv_pmos w=1u l=2u
* long pull-down, also limits crowbar current at 3.3 v
xnbuf1 senseb sense vss vss sg13_hv_nmos w=0.3u l=8u
* drives about 20 fF of gates
xpbuf2 ready senseb vdd vdd sg13_hv_pmos w=0.6u l=2u
* minimum width for the same load
xnbuf2 ready senseb vss vss sg13_hv_nmos w=0.3u l=2u

* switch-only bias
* Half a diode unit (2.4 nA at tt) into the short control, off while shorting is low so the plain mode's draw is unchanged.
* Placed last so that the mismatch draws of the devices above are unchanged.
xpshort shortsrc pgate vdd vdd sg13_hv_pmos w=4u l=10u
xpshortsw ibias_short shortingb shortsrc vdd sg13_hv_pmos w=1u l=0.4u
xshortingp shortingb shorting vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xshortingn shortingb shorting vss vss sg13_hv_nmos w=0.3u l=0.45u
* 50 fF on the node between source and switch, which the source holds at nA while the switch is off
xcshortsrc shortsrc vdd cap_cmim w=5.6u l=5.6u
.ends bias
