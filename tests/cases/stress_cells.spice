* Two-device cell for the switch stress tests, with a capacitor to skip
.subckt twofet vin vout gate vss
Xpass  vin  gate vout vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpull  vout vin  vdd_int vdd_int sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcap   vout vss  sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
.ends twofet

.subckt broken a b
Xbad   a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0 as=0 pd=0 ps=0
.ends broken
