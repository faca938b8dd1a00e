.subckt short_switch inp inn short vss

* legs, one from each terminal to vss
* 560 um at l=0.45 um, sized at ss_cold where the gate only reaches storage (16 mA, 2.4 us to 5 % of 1.2 V)
xlegp inp level vss vss sg13_hv_nmos w=560u l=0.45u ng=56
xlegn inn level vss vss sg13_hv_nmos w=560u l=0.45u ng=56

* gate level
* Two diode-connected legs clamp the gate near two thresholds, which tracks the legs' own threshold and
* holds the short near 32 mA at tt and ff_hot. At ss_cold the clamp lies above storage, so the gate
* rises to storage and the legs are fully on.
xclamp1 level level clampmid vss sg13_hv_nmos w=80u l=0.45u ng=8
xclamp2 clampmid clampmid vss vss sg13_hv_nmos w=80u l=0.45u ng=8
* 100 kohm of rhigh, 0.15 us gate rise and at most 30 uA into the clamp at ff_hot
xrgate short level vss rhigh w=0.5u l=37u b=0
.ends short_switch
