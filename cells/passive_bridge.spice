.subckt passive_bridge inp inn vrect vss

* lower diodes, gate and drain at vss
* w/l of 90 keeps each drop near 0.45 V at the 10 uA mean current, so the formula margin stays above 0.5 V
xlp vss vss inp vss sg13_hv_nmos w=40u l=0.45u ng=4
xln vss vss inn vss sg13_hv_nmos w=40u l=0.45u ng=4

* upper diodes, source at vrect with body effect
xup inp inp vrect vss sg13_hv_nmos w=40u l=0.45u ng=4
xun inn inn vrect vss sg13_hv_nmos w=40u l=0.45u ng=4
.ends passive_bridge
