* ----------------------------------------------------------------------------
* residue_amp.spice : residue amplifier, Miller OTA with SC CMFB
* ----------------------------------------------------------------------------

.subckt residue_amp inp inn outp outn vcm ibias
+ ampi ampb rsti rstib pre preb phia phiab phib phibb vdd vss

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* Every nfet mirror is built from one unit (w = 1, l = 4, 0.5 uA), so the
* ratios hold without narrow-width error. The long channel keeps each sink
* at 0.27 uS output conductance (tt .op), below the output pfet's 0.70 uS.
Xbias       ibias  ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
Xtail       tail   ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
Xsink_p     outp   ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12
Xsink_n     outn   ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12

* Load bias: a fixed 1.5 uA plus 0.5 uA from the CMFB device set the pfet
* diode, which the stage-1 loads copy 1:1, so the diode is sized as the
* loads. The CMFB device carries one unit current when ctrl sits at
* v(ibias), which is where the refresh capacitors put it, so the outputs
* rest at vcm.
Xload_fix   xload  ibias  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
Xload_cmfb  xload  ctrl   vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xload_diode xload  xload  vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ----------------------------------------------------------------------------
* OTA
* ----------------------------------------------------------------------------

* input pair
* Standard threshold for offset, with 3.36 mV um of threshold matching
* against 5.46 for the lvt device. With the lvt pair and loads the
* amplifier read 3 sigma -5.27/+4.59 mV at the stage-2 input, and with
* both standard 3 sigma -2.86/+2.46 mV (mismatch, 30 samples, tt,
* extracted). The tail keeps 0.20 V at ss, 1.71 V and -40 C with the inputs
* at 0.85 V, against 0.11 V of saturation voltage (scratch .op). w/l near
* 16 keeps the pair in weak inversion, 45 uS at 2 uA (scratch .op, tt).
* The shorted Cf puts the pair's gate capacitance on the output in the
* reset phase, so a larger pair costs that loop its margin: lvt pairs of
* 48/2 and 48/3 left 57 and 35 degrees (ota_loop, tt, 85 C, schematic).
* l = 1.9 keeps the pair inside its drawn column.
Xin_p       v1p    sump   tail   vss  sky130_fd_pr__nfet_01v8 w=32 l=1.9 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xin_n       v1n    sumn   tail   vss  sky130_fd_pr__nfet_01v8 w=32 l=1.9 ad=9.28 as=9.28 pd=64.58 ps=64.58

* stage-1 loads, 2 uA each
* Standard threshold for offset, with 5.86 mV um of threshold matching
* against 10.89 for the lvt device, where the matching figures put 37 % of
* the offset variance in the loads. The output stage sets v1p and v1n, so
* the higher threshold only lowers xload, to 0.28 V at ss and -40 C, where
* the nfet units under it need 0.11 V (scratch .op). Their share falls as
* 1/l at a fixed current, but a longer load drops the pole of the xload
* node into the common-mode loop, and 4/8 read 3 sigma -2.11/+1.95 mV
* against -2.22/+2.08 mV at 3/6 (mismatch, 30 samples, tt, schematic).
* w = 3 keeps them saturated at ff and 85 C, with 0.44 V across them
* against 0.32 V of saturation voltage (scratch .op), where lvt loads of
* 2/6 went into triode and left 64 dB of gain (ota_ac, schematic).
Xload_p     v1p    xload  vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xload_n     v1n    xload  vdd    vdd  sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output stage, 6 uA each, set by the sinks
* gm 55 uS (tt .op) puts the second pole above the reset-phase crossover
Xout_p      outp   v1p    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3
Xout_n      outn   v1n    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3

* Miller compensation
* The drawn core's wiring on v1p, v1n and the outputs took the reset-phase
* margin at ff to 55.3 degrees with Cc = 16.1 um and Rz = 36 kohm (ota_loop,
* extracted). Cc barely grows, because the amplification loop has little
* settling to spare at ss and 85 C (18 um read 0.29 LSB2 there, residue,
* extracted). Rz grows to l = 42 (about 43 kohm) with Cc at 16.5 um, which
* balances ff, where a larger Rz helps, against ss and -40 C, where the
* resistors run high and it hurts: 63.5 degrees at ff, 65.7 at ss and 68.1
* at tt (ota_loop, extracted). l = 45 left 60.7 degrees at ss and -40 C.
xrz_p        v1p    zp     vss    sky130_fd_pr__res_high_po w=0.35 l=42
xrz_n        v1n    zn     vss    sky130_fd_pr__res_high_po w=0.35 l=42
xcc_p        zp     outp   sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xcc_n        zn     outn   sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5

* ----------------------------------------------------------------------------
* S1, Cf and Cf reset
* ----------------------------------------------------------------------------

* S1, 2.6 kohm (tt .op) against the 2.2 pF top plate. Every analog switch
* is lvt, because the standard pfet does not conduct at 0.9 V and the
* standard nfet alone is nearly off at ss, 1.71 V and -40 C.
Xs1_p_n     inp    ampi   sump   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs1_p_p     inp    ampb   sump   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xs1_n_n     inn    ampi   sumn   vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs1_n_p     inn    ampb   sumn   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cf = 8 Cu1 a side, one instance per unit for the common-centroid layout
xcf_p1       sump   outn   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcf_p2       sump   outn   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcf_p3       sump   outn   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcf_p4       sump   outn   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcf_p5       sump   outn   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcf_p6       sump   outn   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcf_p7       sump   outn   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcf_p8       sump   outn   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcf_n1       sumn   outp   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcf_n2       sumn   outp   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcf_n3       sumn   outp   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcf_n4       sumn   outp   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcf_n5       sumn   outp   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcf_n6       sumn   outp   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcf_n7       sumn   outp   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcf_n8       sumn   outp   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8

* Cf reset, minimum size: it only has to short 250 fF within half a cycle
Xcfr_p_n    sump   rsti   outn   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcfr_p_p    sump   rstib  outn   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcfr_n_n    sumn   rsti   outp   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcfr_n_p    sumn   rstib  outp   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Switched-capacitor CMFB
* ----------------------------------------------------------------------------

* sense capacitors, outputs to ctrl
* One Cu1 each, so the common-mode loop sees about 0.8 of the output and
* the outputs carry only 31 fF more
xcs_p        outp   ctrl   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcs_n        outn   ctrl   sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8

* refresh capacitors, across the sense capacitors in phia, on vcm and ibias in phib
* Half the sense capacitor moves a third of any error each cycle, so 19
* cycles clear a start-up error of 0.4 V to below 1 mV
xcr_p        crop   crcp   sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcr_n        cron   crcn   sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
Xcra_op_n   crop   phia   outp   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcra_op_p   crop   phiab  outp   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcra_on_n   cron   phia   outn   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcra_on_p   cron   phiab  outn   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcra_cp     crcp   phia   ctrl   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcra_cn     crcn   phia   ctrl   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcrb_op_n   crop   phib   vcm    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcrb_op_p   crop   phibb  vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcrb_on_n   cron   phib   vcm    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcrb_on_p   cron   phibb  vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcrb_cp     crcp   phib   ibias  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcrb_cn     crcn   phib   ibias  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Power-on precharge
* ----------------------------------------------------------------------------

* While rst_n is low the summing nodes sit at vcm and Cf is not shorted, so
* the input pair conducts whatever the outputs do and the CMFB loop brings
* the outputs up from 0 V.
Xpre_sp_n   sump   pre    vcm    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpre_sp_p   sump   preb   vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpre_sn_n   sumn   pre    vcm    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpre_sn_p   sumn   preb   vcm    vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends residue_amp
