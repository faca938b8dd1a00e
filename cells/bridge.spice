.subckt bridge inp inn vrect vss

* lower pair, gates cross-coupled
* 320 um at l=0.45 um gives 6.3 ohm in conduction at the 3 mA peak at tt, 11.3 ohm at ss_cold
xnp inp inn vss vss sg13_hv_nmos w=320u l=0.45u ng=32
xnn inn inp vss vss sg13_hv_nmos w=320u l=0.45u ng=32

* upper pair, bulks at vrect
* 640 um at l=0.4 um gives 10.8 ohm at tt, 21.9 ohm at ss_cold, where it takes two thirds of the drop
xpp vrect inn inp vrect sg13_hv_pmos w=640u l=0.4u ng=64
xpn vrect inp inn vrect sg13_hv_pmos w=640u l=0.4u ng=64
.ends bridge
