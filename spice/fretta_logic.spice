* ----------------------------------------------------------------------------
* fretta_logic.spice : Fretta SAR logic under Icarus co-simulation
* ----------------------------------------------------------------------------

.subckt fretta_logic clk rst_n comp1 comp2
+ track amp rst cmfb1 cmfb2 sample clear clk1 clk2
+ ctrl1_10 ctrl1_9 ctrl1_8 ctrl1_7 ctrl1_6 ctrl1_5 ctrl1_4 ctrl1_3 ctrl1_2 ctrl1_1 ctrl1_0
+ ctrl2_6 ctrl2_5 ctrl2_4 ctrl2_3 ctrl2_2 ctrl2_1 ctrl2_0
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ valid

* Inputs, threshold at half supply
ainputs [clk rst_n comp1 comp2] [d_clk d_rst_n d_comp1 d_comp2] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* Compiled model, ports in declaration order, buses MSB first
* ngspice lowers the case of sim_args. The sign-off tool replaces $ROOT and links
* the model into its run folder; a deck run by hand needs a lower-case path.
alogic [d_clk d_rst_n d_comp1 d_comp2]
+ [d_track d_amp d_rst d_cmfb1 d_cmfb2 d_sample d_clear d_clk1 d_clk2
+  d_ctrl1_10 d_ctrl1_9 d_ctrl1_8 d_ctrl1_7 d_ctrl1_6 d_ctrl1_5 d_ctrl1_4 d_ctrl1_3 d_ctrl1_2 d_ctrl1_1 d_ctrl1_0
+  d_ctrl2_6 d_ctrl2_5 d_ctrl2_4 d_ctrl2_3 d_ctrl2_2 d_ctrl2_1 d_ctrl2_0
+  d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_valid] fretta_sar
.model fretta_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fretta_sar.vvp"]

* Outputs, 0 to vdd with 2 ns edges
aoutputs
+ [d_track d_amp d_rst d_cmfb1 d_cmfb2 d_sample d_clear d_clk1 d_clk2
+  d_ctrl1_10 d_ctrl1_9 d_ctrl1_8 d_ctrl1_7 d_ctrl1_6 d_ctrl1_5 d_ctrl1_4 d_ctrl1_3 d_ctrl1_2 d_ctrl1_1 d_ctrl1_0
+  d_ctrl2_6 d_ctrl2_5 d_ctrl2_4 d_ctrl2_3 d_ctrl2_2 d_ctrl2_1 d_ctrl2_0
+  d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+  d_valid]
+ [track amp rst cmfb1 cmfb2 sample clear clk1 clk2
+  ctrl1_10 ctrl1_9 ctrl1_8 ctrl1_7 ctrl1_6 ctrl1_5 ctrl1_4 ctrl1_3 ctrl1_2 ctrl1_1 ctrl1_0
+  ctrl2_6 ctrl2_5 ctrl2_4 ctrl2_3 ctrl2_2 ctrl2_1 ctrl2_0
+  dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+  valid] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

.ends fretta_logic
