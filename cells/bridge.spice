.subckt bridge inp inn vrect vss

* lower pair, gates cross-coupled
* 160 um at l=0.45 um gives about 20 ohm at 2 V gate drive, under 80 ohm at ss_cold
xnp inp inn vss vss sg13_hv_nmos w=160u l=0.45u ng=16
xnn inn inp vss vss sg13_hv_nmos w=160u l=0.45u ng=16

* upper pair, bulks at vrect
* 320 um at l=0.4 um gives about 25 ohm at 2 V, about 100 ohm at ss_cold, where pmos mobility is the limit
xpp vrect inn inp vrect sg13_hv_pmos w=320u l=0.4u ng=32
xpn vrect inp inn vrect sg13_hv_pmos w=320u l=0.4u ng=32
.ends bridge
