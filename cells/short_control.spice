.subckt short_control vrect vout cmp shorting mode ibias_short ready full short vdd vss

* bias input
* one 2 um finger, every sink finger here has this size and carries the input current
xbiasin ibias_short ibias_short vss vss sg13_hv_nmos w=2u l=20u

* detector, common gate
* The vrect device is four times wider, so it trips when vrect is n Ut ln 4 (46 mV at tt) below vout.
* each in its own well tied to its source, small so the rise of vrect kicks dgate little
xdetref dgate dgate vout vout sg13_hv_pmos w=2.5u l=2u
xdetin dsense dgate vrect vrect sg13_hv_pmos w=10u l=2u ng=2
* one finger each slow, five fast
xdsinkref dgate ibias_short vss vss sg13_hv_nmos w=2u l=20u
xdsinkin dsense ibias_short vss vss sg13_hv_nmos w=2u l=20u
xdsinkreff dgatef ibias_short vss vss sg13_hv_nmos w=8u l=20u ng=4
xdsinkinf dsensef ibias_short vss vss sg13_hv_nmos w=8u l=20u ng=4
* switches, far below the unit resistance, on in fast mode (mode high); the pin drives them directly, since
* it moves only with the operating band
xdswref dgate mode dgatef vss sg13_hv_nmos w=1u l=0.45u
xdswin dsense mode dsensef vss sg13_hv_nmos w=1u l=0.45u

* holds the sense node low and the mirrors off while the detector has no bias
* Holding dsense at vdd forward-biased the vrect-side device's drain into its well whenever vrect sat low,
* which drew 9 uA from vdd with shorting low.
xdsensehold dsense enb vss vss sg13_hv_nmos w=0.3u l=0.45u
xbiasoff ibias_short enb vss vss sg13_hv_nmos w=0.3u l=0.45u

* detector output, high once vrect has fallen below vout
* long channel bounds the shoot-through while dsense slews at nA
xdetp detslow dsense vdd vdd sg13_hv_pmos w=0.3u l=8u
xdetn detslow dsense vss vss sg13_hv_nmos w=0.3u l=8u
* two inverters square the slow edge, which at mid level let the former one-shot latch ring
* The logic from here to the output stage has 2 um channels. With minimum lengths, the detector's edge,
* the former one-shot latch, the short and the arming latch all switched within one time step, and
* Newton diverged on the latch nodes.
xdetbp detb detslow vdd vdd sg13_hv_pmos w=0.3u l=2u
xdetbn detb detslow vss vss sg13_hv_nmos w=0.3u l=2u
xdetop det detb vdd vdd sg13_hv_pmos w=0.3u l=2u
xdeton det detb vss vss sg13_hv_nmos w=0.3u l=2u

* enable, low while ready and shorting are both high
* 0.3 um wide and 2 um long, light gates on static inputs and slow edges for the Newton hazard above
xenp1 enb ready vdd vdd sg13_hv_pmos w=0.3u l=2u
xenp2 enb shorting vdd vdd sg13_hv_pmos w=0.3u l=2u
xenn1 enb ready enmid vss sg13_hv_nmos w=0.3u l=2u
xenn2 enmid shorting vss vss sg13_hv_nmos w=0.3u l=2u

* arming latch, set by a closure of the series switch once the detector has released, cleared when the
* timer ends the short and while enb is high
* Without the release term, a detector still recovering from the rise of vrect fired at the closure itself.
* armedb is not(cmp and detb, or armed); with armed low it is high, and a closure with the detector
* released pulls it low, which sets armed
* 0.3 um by 2 um, loaded only by the latch's other gate and 50 fF; two in series on each side
xsetp1 setp cmp vdd vdd sg13_hv_pmos w=0.3u l=2u
xsetp2 setp detb vdd vdd sg13_hv_pmos w=0.3u l=2u
xsetp3 armedb armed setp vdd sg13_hv_pmos w=0.3u l=2u
xsetn1 armedb cmp setn vss sg13_hv_nmos w=0.3u l=2u
xsetn2 setn detb vss vss sg13_hv_nmos w=0.3u l=2u
xsetn3 armedb armed vss vss sg13_hv_nmos w=0.3u l=2u
* armed is a nor of armedb, timerb and enb
* three pmos in series, each 0.3 um: the latch only has to hold between closures and ends of conduction
xarmp1 armp1 enb vdd vdd sg13_hv_pmos w=0.3u l=2u
xarmp2 armp2 timerb armp1 vdd sg13_hv_pmos w=0.3u l=2u
xarmp3 armed armedb armp2 vdd sg13_hv_pmos w=0.3u l=2u
xarmn1 armed armedb vss vss sg13_hv_nmos w=0.3u l=2u
xarmn2 armed timerb vss vss sg13_hv_nmos w=0.3u l=2u
xarmn3 armed enb vss vss sg13_hv_nmos w=0.3u l=2u

* fire and one-shot latch, heldorb is not(full, or armed and (det or short))
* every pull-up path is two or three pmos deep, so each pmos is 0.6 um; the pull-downs through armed are
* two deep at 0.6 um against full's lone 0.3 um, so that heldorb falls about as fast either way
* Once short is high it holds itself until the timer clears the arming latch, so the short does not follow
* the detector's output, which twitched back for a microsecond after the rise of short on the extracted block.
xorp1 orp full vdd vdd sg13_hv_pmos w=0.6u l=2u
xorp2 heldorb armed orp vdd sg13_hv_pmos w=0.6u l=2u
xorp3 orp2 det orp vdd sg13_hv_pmos w=0.6u l=2u
xorp4 heldorb short orp2 vdd sg13_hv_pmos w=0.6u l=2u
xorn1 heldorb full vss vss sg13_hv_nmos w=0.3u l=2u
xorn2 heldorb armed orn vss sg13_hv_nmos w=0.6u l=2u
xorn3 orn det vss vss sg13_hv_nmos w=0.6u l=2u
xorn4 orn short vss vss sg13_hv_nmos w=0.6u l=2u

* output, a nor of heldorb and cmp, sized for the short switch's 100 kohm gate resistor, so short never
* rises while cmp is high
xoutp1 outp heldorb vdd vdd sg13_hv_pmos w=1u l=0.4u
xoutp2 short cmp outp vdd sg13_hv_pmos w=1u l=0.4u
xoutn1 short heldorb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoutn2 short cmp vss vss sg13_hv_nmos w=0.5u l=0.45u

* timer
* Precharged to vdd between shorts and discharged by ten sink fingers during one. The bias current rises
* with storage over the corners, as does the swing to the trip, so the time holds within 3 to 4.3 us.
* A ninth finger gave 4.76 us at ss_cold on the extracted block against the 5 us limit; the tenth gives
* 2.93, 4.24 and 3.51 us at tt, ss_cold and ff_hot (short_time, clean-clone .ci/run of 57fcd66).
xtimerset timer short vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xtimersw timer short timersrc vss sg13_hv_nmos w=1u l=2u
xtimersink timersrc ibias_short vss vss sg13_hv_nmos w=20u l=20u ng=10
* The strong pull-down sets the trip high at ff_hot, where storage is largest, and the weak pull-up lets
* the output rise slowly at ss_cold, where a 1.2 V supply barely turns on the hv PMOS, so that corner's
* short is not cut early.
xtimerip timerb timer vdd vdd sg13_hv_pmos w=0.3u l=8u
xtimerin timerb timer vss vss sg13_hv_nmos w=1u l=0.45u

* designed capacitors, for the Newton hazard on starved nodes (as in the comparator)
* 50 fF each on the detector's sense node and its output
xcdsense dsense vss cap_cmim w=5.6u l=5.6u
xcdet detslow vss cap_cmim w=5.6u l=5.6u
* 50 fF timing capacitor, also the timer's Newton capacitor
xctimer timer vss cap_cmim w=5.6u l=5.6u
* 50 fF on each node inside a series stack, which floats while both of its devices are off; without them
* a trial run set a latch on a cmp edge
xcenmid enmid vss cap_cmim w=5.6u l=5.6u
xcsetp setp vss cap_cmim w=5.6u l=5.6u
xcsetn setn vss cap_cmim w=5.6u l=5.6u
xcarmp1 armp1 vss cap_cmim w=5.6u l=5.6u
xcarmp2 armp2 vss cap_cmim w=5.6u l=5.6u
xcorp orp vss cap_cmim w=5.6u l=5.6u
xcorp2 orp2 vss cap_cmim w=5.6u l=5.6u
xcorn orn vss cap_cmim w=5.6u l=5.6u
xcoutp outp vss cap_cmim w=5.6u l=5.6u
* 50 fF on the latch and gate outputs, where a trial run flipped the arming latch in one time step
xcdetb detb vss cap_cmim w=5.6u l=5.6u
xcdetbuf det vss cap_cmim w=5.6u l=5.6u
xcarmed armed vss cap_cmim w=5.6u l=5.6u
xcarmedb armedb vss cap_cmim w=5.6u l=5.6u
xcheldorb heldorb vss cap_cmim w=5.6u l=5.6u
* and on short, which holds itself through heldorb: without it the fast switch-only bench at tt stopped on
* "timestep too small" at 13.05 ms on KLU, as the detector's edge reached the latch (design notes)
xcshort short vss cap_cmim w=5.6u l=5.6u
.ends short_control
