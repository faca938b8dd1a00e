.subckt short_control vrect vout cmp shorting mode ibias_short ready full short vdd vss

* mode buffer
* minimum devices, mode only moves with the operating band
xmodenp modeb mode vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xmodenn modeb mode vss vss sg13_hv_nmos w=0.3u l=0.45u
xmodefp fast modeb vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xmodefn fast modeb vss vss sg13_hv_nmos w=0.3u l=0.45u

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
* switches, far below the unit resistance
xdswref dgate fast dgatef vss sg13_hv_nmos w=1u l=0.45u
xdswin dsense fast dsensef vss sg13_hv_nmos w=1u l=0.45u

* holds the sense node low and the mirrors off while the detector has no bias
* Holding dsense at vdd forward-biased the vrect-side device's drain into its well whenever vrect sat low,
* which drew 9 uA from vdd with shorting low.
xdsensehold dsense enb vss vss sg13_hv_nmos w=0.3u l=0.45u
xbiasoff ibias_short enb vss vss sg13_hv_nmos w=0.3u l=0.45u

* detector output, high once vrect has fallen below vout
* long channel bounds the shoot-through while dsense slews at nA
xdetp detslow dsense vdd vdd sg13_hv_pmos w=0.3u l=8u
xdetn detslow dsense vss vss sg13_hv_nmos w=0.3u l=8u
* two inverters square the slow edge, which at mid level let the one-shot latch ring
* The logic from here to the output stage has 2 um channels. With minimum lengths, the detector's edge,
* the one-shot latch, the short and the arming latch all switched within one time step, and Newton
* diverged on the latch nodes.
xdetbp detb detslow vdd vdd sg13_hv_pmos w=0.3u l=2u
xdetbn detb detslow vss vss sg13_hv_nmos w=0.3u l=2u
xdetop det detb vdd vdd sg13_hv_pmos w=0.3u l=2u
xdeton det detb vss vss sg13_hv_nmos w=0.3u l=2u

* enable and cmp inverse
* 0.3 um wide and 2 um long, light gates on static inputs and slow edges for the Newton hazard below
xcmpbp cmpb cmp vdd vdd sg13_hv_pmos w=0.3u l=2u
xcmpbn cmpb cmp vss vss sg13_hv_nmos w=0.3u l=2u
xenp1 enb ready vdd vdd sg13_hv_pmos w=0.3u l=2u
xenp2 enb shorting vdd vdd sg13_hv_pmos w=0.3u l=2u
xenn1 enb ready enmid vss sg13_hv_nmos w=0.3u l=2u
xenn2 enmid shorting vss vss sg13_hv_nmos w=0.3u l=2u
xenip en enb vdd vdd sg13_hv_pmos w=0.3u l=2u
xenin en enb vss vss sg13_hv_nmos w=0.3u l=2u

* arming latch, set by a closure of the series switch once the detector has released, cleared by the short
* Without the release term, a detector still recovering from the rise of vrect fired at the closure itself.
xsetp1 setarm cmpb setp vdd sg13_hv_pmos w=0.3u l=2u
xsetp2 setp det vdd vdd sg13_hv_pmos w=0.3u l=2u
xsetn1 setarm cmpb vss vss sg13_hv_nmos w=0.3u l=2u
xsetn2 setarm det vss vss sg13_hv_nmos w=0.3u l=2u
* also cleared while en is low, so that no short follows the rise of ready or shorting
xarmp1 armed short armp vdd sg13_hv_pmos w=0.3u l=2u
xarmp2 armp armedb armp2 vdd sg13_hv_pmos w=0.3u l=2u
xarmp3 armp2 enb vdd vdd sg13_hv_pmos w=0.3u l=2u
xarmn1 armed short vss vss sg13_hv_nmos w=0.3u l=2u
xarmn2 armed armedb vss vss sg13_hv_nmos w=0.3u l=2u
xarmn3 armed enb vss vss sg13_hv_nmos w=0.3u l=2u
xarmbp1 armedb setarm armbp vdd sg13_hv_pmos w=0.3u l=2u
xarmbp2 armbp armed vdd vdd sg13_hv_pmos w=0.3u l=2u
xarmbn1 armedb setarm vss vss sg13_hv_nmos w=0.3u l=2u
xarmbn2 armedb armed vss vss sg13_hv_nmos w=0.3u l=2u

* fire, a four-input nand of armed, det, en and cmpb
* nmos twice as wide as the pmos, four in series
xfirep1 fireb armed vdd vdd sg13_hv_pmos w=0.3u l=2u
xfirep2 fireb det vdd vdd sg13_hv_pmos w=0.3u l=2u
xfirep3 fireb en vdd vdd sg13_hv_pmos w=0.3u l=2u
xfirep4 fireb cmpb vdd vdd sg13_hv_pmos w=0.3u l=2u
xfiren1 fireb armed fire1 vss sg13_hv_nmos w=0.6u l=2u
xfiren2 fire1 det fire2 vss sg13_hv_nmos w=0.6u l=2u
xfiren3 fire2 en fire3 vss sg13_hv_nmos w=0.6u l=2u
xfiren4 fire3 cmpb vss vss sg13_hv_nmos w=0.6u l=2u

* one-shot latch, set by fire, cleared by the timer or by en falling
* 0.3 um by 2 um, loaded only by the next gates and their 50 fF
* held is a nand of fireb and heldb, heldb a nand of held, done inverse and en
xheldp1 held fireb vdd vdd sg13_hv_pmos w=0.3u l=2u
xheldp2 held heldb vdd vdd sg13_hv_pmos w=0.3u l=2u
xheldn1 held fireb heldmid vss sg13_hv_nmos w=0.3u l=2u
xheldn2 heldmid heldb vss vss sg13_hv_nmos w=0.3u l=2u
xheldbp1 heldb held vdd vdd sg13_hv_pmos w=0.3u l=2u
xheldbp2 heldb doneb vdd vdd sg13_hv_pmos w=0.3u l=2u
xheldbp3 heldb en vdd vdd sg13_hv_pmos w=0.3u l=2u
xheldbn1 heldb held heldbm1 vss sg13_hv_nmos w=0.3u l=2u
xheldbn2 heldbm1 doneb heldbm2 vss sg13_hv_nmos w=0.3u l=2u
xheldbn3 heldbm2 en vss vss sg13_hv_nmos w=0.3u l=2u

* output, cmpb and (held or full)
* pmos twice as wide, two in series
xorp1 heldorb held orp vdd sg13_hv_pmos w=0.6u l=2u
xorp2 orp full vdd vdd sg13_hv_pmos w=0.6u l=2u
xorn1 heldorb held vss vss sg13_hv_nmos w=0.3u l=2u
xorn2 heldorb full vss vss sg13_hv_nmos w=0.3u l=2u
* a nor of heldorb and cmp, sized for the short switch's 100 kohm gate resistor
xoutp1 outp heldorb vdd vdd sg13_hv_pmos w=1u l=0.4u
xoutp2 short cmp outp vdd sg13_hv_pmos w=1u l=0.4u
xoutn1 short heldorb vss vss sg13_hv_nmos w=0.5u l=0.45u
xoutn2 short cmp vss vss sg13_hv_nmos w=0.5u l=0.45u

* timer
* Precharged to vdd between shorts and discharged by nine sink fingers during one. The bias current rises
* with storage over the corners, as does the swing to the trip, so the time holds near 3.5 us at each.
xtimerset timer short vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xtimersw timer short timersrc vss sg13_hv_nmos w=1u l=2u
xtimersink timersrc ibias_short vss vss sg13_hv_nmos w=18u l=20u ng=9
* The strong pull-down sets the trip high at ff_hot, where storage is largest, and the weak pull-up lets
* the output rise slowly at ss_cold, where a 1.2 V supply barely turns on the hv PMOS, so the time
* holds between 3.2 and 3.9 us over the corners (schematic).
xtimerip timerb timer vdd vdd sg13_hv_pmos w=0.3u l=8u
xtimerin timerb timer vss vss sg13_hv_nmos w=1u l=0.45u

xdonep doneb timerb vdd vdd sg13_hv_pmos w=0.3u l=2u
xdonen doneb timerb vss vss sg13_hv_nmos w=0.3u l=2u

* designed capacitors, for the Newton hazard on starved nodes (as in the comparator)
* 50 fF each on the detector's sense node and its output
xcdsense dsense vss cap_cmim w=5.6u l=5.6u
xcdet detslow vss cap_cmim w=5.6u l=5.6u
* 50 fF timing capacitor, also the timer's Newton capacitor
xctimer timer vss cap_cmim w=5.6u l=5.6u
* 50 fF on each node inside a series stack, which floats while both of its devices are off; without them
* a trial run set the one-shot latch on a cmp edge
xcenmid enmid vss cap_cmim w=5.6u l=5.6u
xcsetp setp vss cap_cmim w=5.6u l=5.6u
xcarmp armp vss cap_cmim w=5.6u l=5.6u
xcarmp2 armp2 vss cap_cmim w=5.6u l=5.6u
xcarmbp armbp vss cap_cmim w=5.6u l=5.6u
xcfire1 fire1 vss cap_cmim w=5.6u l=5.6u
xcfire2 fire2 vss cap_cmim w=5.6u l=5.6u
xcfire3 fire3 vss cap_cmim w=5.6u l=5.6u
xcheldmid heldmid vss cap_cmim w=5.6u l=5.6u
xcheldbm1 heldbm1 vss cap_cmim w=5.6u l=5.6u
xcheldbm2 heldbm2 vss cap_cmim w=5.6u l=5.6u
xcorp orp vss cap_cmim w=5.6u l=5.6u
xcoutp outp vss cap_cmim w=5.6u l=5.6u
* 50 fF on the latch and gate outputs, where a trial run flipped the arming latch in one time step
xcdetb detb vss cap_cmim w=5.6u l=5.6u
xcdetbuf det vss cap_cmim w=5.6u l=5.6u
xcsetarm setarm vss cap_cmim w=5.6u l=5.6u
xcarmed armed vss cap_cmim w=5.6u l=5.6u
xcarmedb armedb vss cap_cmim w=5.6u l=5.6u
xcfireb fireb vss cap_cmim w=5.6u l=5.6u
xcheld held vss cap_cmim w=5.6u l=5.6u
xcheldb heldb vss cap_cmim w=5.6u l=5.6u
.ends short_control
