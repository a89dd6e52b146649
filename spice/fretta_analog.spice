* ----------------------------------------------------------------------------
* fretta_analog.spice : Fretta analog core, leaf blocks wired
* ----------------------------------------------------------------------------
* The leaves come from their own files, which the testbench includes. Each
* block has a supply port of its own, so that a testbench can read its power.

.subckt fretta_analog vinp vinn track
+ ctrl1_10 ctrl1_9 ctrl1_8 ctrl1_7 ctrl1_6 ctrl1_5 ctrl1_4 ctrl1_3 ctrl1_2 ctrl1_1 ctrl1_0
+ clk1 comp1 amp rst rst_n cmfb1 cmfb2 sample clear
+ ctrl2_6 ctrl2_5 ctrl2_4 ctrl2_3 ctrl2_2 ctrl2_1 ctrl2_0
+ clk2 comp2 vrefp vrefn vcm ibias
+ vdd_switch vdd_dac1 vdd_comp vdd_phases vdd_amp vdd_dac2 vss

* Input sampling onto the stage-1 top plates
xswitchp vinp top1p track vdd_switch vss bootstrap_switch
xswitchn vinn top1n track vdd_switch vss bootstrap_switch

* Stage 1
xdac1 top1p top1n
+ ctrl1_10 ctrl1_9 ctrl1_8 ctrl1_7 ctrl1_6 ctrl1_5 ctrl1_4 ctrl1_3 ctrl1_2 ctrl1_1 ctrl1_0
+ vrefp vrefn vdd_dac1 vss sar_dac1
xcomp1 top1p top1n clk1 comp1 comp1b vdd_comp vss comparator wpair=32 wlatch=4 llatch=1

* Residue amplifier
xphases amp rst rst_n cmfb1 cmfb2 ampi ampb rsti rstib pre preb
+       phia phiab phib phibb vdd_phases vss residue_phases
xamp top1p top1n resp resn vcm ibias ampi ampb rsti rstib pre preb
+    phia phiab phib phibb vdd_amp vss residue_amp

* Stage 2
xdac2 resp resn top2p top2n sample clear
+ ctrl2_6 ctrl2_5 ctrl2_4 ctrl2_3 ctrl2_2 ctrl2_1 ctrl2_0
+ vrefp vrefn vcm vdd_dac2 vss sar_dac2
xcomp2 top2p top2n clk2 comp2 comp2b vdd_comp vss comparator

.ends fretta_analog
