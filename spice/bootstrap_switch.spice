* ----------------------------------------------------------------------------
* bootstrap_switch.spice : bootstrapped input sampling switch
* ----------------------------------------------------------------------------

.subckt bootstrap_switch vin vout track vdd vss

* track input and buffer
Xtrack_in_n   trackb  track   vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrack_in_p   trackb  track   vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrack_buf_n  tracki  trackb  vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrack_buf_p  tracki  trackb  vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* boost capacitor and its precharge
* The pfets that touch ctop sit in an nwell tied to ctop, so no junction
* forward-biases while ctop rides at v(vin) + vdd.
Xboost        ctop    cbot    sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xcharge_top   vdd     gate    ctop    ctop  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcharge_bot   cbot    trackb  vss     vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate drive
* ctrl is pulled to cbot in track, never to vss, so no gate sees more than
* vdd while ctop rides above the supply
Xgate_on      gate    ctrl    ctop    ctop  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xctrl_hold    ctrl    gate    ctop    ctop  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xctrl_start   ctrl    tracki  cbot    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xctrl_follow  ctrl    gate    cbot    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinput_bot    vin     gate    cbot    vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate discharge
* The cascode holds the lower device under vdd. Both are wide so the gate
* falls in a fraction of a ns, which keeps the sampling instant independent
* of the input.
Xoff_cascode  gate    vdd     off_mid vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoff          off_mid trackb  vss     vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sampling switch
* 3 um keeps the on-resistance near 200 ohm (under 0.5 ns with the top plate)
* while the channel charge dumped at the sampling edge stays near 1 mV
Xmain         vin     gate    vout    vss   sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire loads (estimate)
cw_gate       gate    vss     3f
cw_ctop       ctop    vss     5f
cw_cbot       cbot    vss     8f

.ends bootstrap_switch
