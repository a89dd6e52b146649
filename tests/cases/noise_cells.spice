* hand-written netlist case for the capacitance sum
.subckt sar_dac1 topp topn c0 vrefp vrefn vdd vss
xcu1 topp bot1 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
xcu2 bot2 topp sky130_fd_pr__cap_mim_m3_1 w=3.85
+ l=3.85 mult=2
xcun topn bot3 sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85
cw_top topp vss 10f
.ends sar_dac1
.subckt other topp x
xcu topp x sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends other
