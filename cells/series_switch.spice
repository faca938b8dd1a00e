.subckt series_switch vrect vout cmp vdd vss
* main switch
* 300 um for 23 ohm at tt and 53 ohm at ss_cold, 0.48 pF on gate at tt and 0.37 pF at ss_cold
xmain vout gate vrect vwell sg13_hv_pmos w=300u l=0.4u ng=30

* well selection
* carries junction and gate leakage only
xwellr vwell vout vrect vwell sg13_hv_pmos w=2u l=0.4u
* carries junction and gate leakage only
xwello vwell vrect vout vwell sg13_hv_pmos w=2u l=0.4u
* Holds the well at vrect while the switch is on. Both selectors are off at a few mV of drop,
* and gate leakage then pulls the well 0.4 V low at ss_cold. It is driven from trigger to be on
* before the gate falls, because the falling gate couples the well down before the channel forms.
* 3 um keeps that dip near 0.2 V at ss_cold and under 0.15 V at tt
xwellon vwell trigger vrect vwell sg13_hv_pmos w=3u l=0.4u

* gate pull to vout
* Gated by drive rather than cmp to avoid a fight with the driver during a slow cmp edge.
* minimum size because it only has to beat leakage below 0.5 V storage
xpull gate drive vout vout sg13_hv_pmos w=0.3u l=1u

* current-starved input inverter
* The limiters are gated from the rails, so the inner nodes stay tied to a rail while cmp slews
* and cannot be pumped past the supply by the switching devices' gate charge.
* 3 um length limits crossbar current while cmp slews
xsp1 upper vss vdd vdd sg13_hv_pmos w=0.3u l=3u
* short to keep the trigger node light
xsp2 trigger cmp upper vdd sg13_hv_pmos w=0.3u l=1u
* short to keep the trigger node light
xsn2 trigger cmp lower vss sg13_hv_nmos w=0.3u l=1u
* 3 um length limits crossbar current while cmp slews
xsn1 lower vdd vss vss sg13_hv_nmos w=0.3u l=3u

* buffer
* minimum size, light load on the input inverter
xbn drive trigger vss vss sg13_hv_nmos w=0.3u l=0.45u
* twice the nmos for symmetric edges
xbp drive trigger vdd vdd sg13_hv_pmos w=0.6u l=0.4u

* gate driver
* 25 ns gate fall at ss_cold, slow on purpose to limit the well dip
xdn gate drive vss vss sg13_hv_nmos w=0.4u l=0.45u
* 14 ns gate rise at ss_cold
xdp gate drive vdd vdd sg13_hv_pmos w=2u l=0.4u

* designed capacitors, for the same Newton hazard as in the comparator
* 100 fF on the starved inverter's nodes, which now carry uA
xcupper upper vdd cap_cmim w=8u l=8u
xclower lower vss cap_cmim w=8u l=8u
xctrigger trigger vss cap_cmim w=8u l=8u
* 50 fF on the buffer output
xcdrive drive vss cap_cmim w=5.6u l=5.6u
.ends series_switch
