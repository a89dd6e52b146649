* ----------------------------------------------------------------------------
* bootstrap_switch.spice : bootstrapped input sampling switch
* ----------------------------------------------------------------------------

.subckt bootstrap_switch vin vout track vdd vss

* track input and buffer
Xtrack_in_n   trackb  track   vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrack_in_p   trackb  track   vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtrack_buf_n  tracki  trackb  vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtrack_buf_p  tracki  trackb  vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* late copy of trackb for the boost capacitor's bottom plate
* Xcharge_late holds cbot at vss for about 1 ns after the gate starts to
* rise, so the gate first comes up to vdd alone and the charge it draws from
* ctop cannot pull cbot below ground. cbot dipped 0.25 V without it and put
* 2.14 V across Xctrl_start, and 0.1 V with a 0.42 um device (switch_stress
* at ff). At the sampling edge Xcharge_bot still grounds cbot at once,
* because a late cbot left ctop 2.26 V above the discharged gate. The unit
* capacitor on trackbd sets the delay and keeps the input edge from kicking
* trackbd past vdd.
Xlate_in_n    trackbd trackb  vss     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlate_in_p    trackbd trackb  vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlate_cap     trackbd vss     sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xlate_buf_n   trackbl trackbd vss     vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlate_buf_p   trackbl trackbd vdd     vdd   sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* boost capacitor and its precharge
* The pfets that touch ctop sit in an nwell tied to ctop, so no junction
* forward-biases while ctop rides at v(vin) + vdd.
Xboost        ctop    cbot    sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xcharge_top   vdd     gate    ctop    ctop  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcharge_bot   cbot    trackb  vss     vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcharge_late  cbot    trackbl vss     vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate drive
* ctrl is pulled to cbot in track, never to vss, so no gate sees more than
* vdd while ctop rides above the supply. The nfets whose gate is the boosted
* node sit in a p-well of their own over deep n-well, tied to cbot, because
* with the body on vss their gate-to-body voltage reached v(vin) + vdd,
* 3.24 V (switch_stress at ff).
Xgate_on      gate    ctrl    ctop    ctop  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xctrl_hold    ctrl    gate    ctop    ctop  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xctrl_start   ctrl    tracki  cbot    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xctrl_follow  ctrl    gate    cbot    cbot  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinput_bot    vin     gate    cbot    cbot  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate discharge
* The cascode holds the lower device under vdd, and both are wide so the
* gate falls in a fraction of a ns. A slow fall made the sampling instant
* follow the input: with a weak lower device the held top plates bent
* +-1.8 LSB from a straight line (stage1_hold at ff), and letting the
* bottom plate's grounding open the switch bent them the other way. In
* track off_mid is pulled to vdd. The cascode is a wide low-threshold
* device with its body on its own source in an isolated p-well, so while
* it empties the gate off_mid stays high and its drain stays within 1.9 V
* of every terminal (a standard 2 um device reached 2.05 V at ss, and
* 3.24 V drain to body with the body on vss, switch_stress). The unit
* capacitor keeps off_mid from falling ahead of the gate.
Xoff_cascode  gate    vdd     off_mid off_mid sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xoff          off_mid trackb  vss     vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_cap      off_mid vss     sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
Xoff_pull     off_mid trackb  vdd     vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sampling switch
* 3 um keeps the on-resistance near 200 ohm (under 0.5 ns with the top plate)
* while the channel charge dumped at the sampling edge stays near 1 mV
Xmain         vin     gate    vout    cbot  sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* isolated p-wells to the deep n-well on vdd (about 40 and 12 um2)
* Linear capacitors of the junctions' zero-bias value from the kit's
* pw2dn diode (ac at 1 MHz), because that diode model stopped the transient
* at the first track edge (timestep too small). Both junctions stay reverse
* biased, cbot below v(vin) and off_mid at or below vdd.
cw_well_bot   cbot    vdd     18.5f
cw_well_off   off_mid vdd     7.4f

* wire loads (estimate)
cw_gate       gate    vss     3f
cw_ctop       ctop    vss     5f
cw_cbot       cbot    vss     8f

.ends bootstrap_switch
