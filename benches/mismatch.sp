Stage-1 comparator offset and residue amplifier offset under mismatch
* ----------------------------------------------------------------------------
* mismatch.sp : comparator and residue amplifier offsets
* ----------------------------------------------------------------------------

.include spice/bootstrap_switch.spice
.include spice/sar_dac1.spice
.include spice/residue_phases.spice
.include spice/residue_amp.spice
.include spice/comparator.spice
.include spice/sar_dac2.spice

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------

vvdd    vdd      0  {vdd}
vvrefp  vrefp_s  0  1.45
vvrefn  vrefn_s  0  0.35
vvcm    vcm_s    0  0.9
rrefp   vrefp_s  vrefp  50
rrefn   vrefn_s  vrefn  50
rvcm    vcm_s    vcm    50
ibias   vdd      ibias  1u

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* The control section steps the differential value while the comparator is
* in reset. The input switches track through the comparator steps, and the
* 10 kohm source keeps the top plates floating for the few ns of a decision
* (22 ns against 2.2 pF), as they are in a conversion.

vin_cm  in_cm    0      0.9
vin_dp  inp_s    in_cm  dc 0
vin_dn  inn_s    in_cm  dc 0
rinp    inp_s    vinp   10k
rinn    inn_s    vinn   10k

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* The clock period is 1 us, rising on whole microseconds. Until 1 us the
* summing nodes are precharged with S1 closed, which sets the top plates to
* vcm, and the comparator decides at rising edges 2 to 9 us. At 9.5 us the
* input switches open and the Cf reset is released, and S1 and S2 close at
* 10 us. S2 opens at 11 us and S1 at 11.5 us. At 12.5 us the half unit of
* the stage-1 array is switched in as the Cf reset is released again, and
* the second amplification runs from 13 to 14 us.
*
* The CMFB is clocked only in the cycle before the first amplification,
* where the logic releases it with the Cf reset. Clocking it in every cycle
* as the logic does cost a fifth more time and moved the amplifier figure
* by under 0.01 mV and the comparator figure by up to 0.23 mV (samples 1 to
* 4 at tt, schematic). The output common mode it leaves is printed.

.param frame1 = 10u
.param frame2 = 13u

vrstn   rstn_s   0  pwl(0 0 1u 0 1.002u {vdd})
vamp    amp_s    0  pwl(0 {vdd} 1u {vdd} 1.002u 0
+                       {frame1} 0 {frame1+2n} {vdd} {frame1+1.5u} {vdd} {frame1+1.502u} 0
+                       {frame2} 0 {frame2+2n} {vdd})
vrst    rst_s    0  pwl(0 {vdd}
+                       {frame1-0.5u} {vdd} {frame1-0.498u} 0 {frame1+1.5u} 0 {frame1+1.502u} {vdd}
+                       {frame2-0.5u} {vdd} {frame2-0.498u} 0)
vclear  clear_s  0  pwl(0 {vdd} {frame1-0.5u} {vdd} {frame1-0.498u} 0
+                       {frame1+1.5u} 0 {frame1+1.502u} {vdd} {frame2-0.5u} {vdd} {frame2-0.498u} 0)
vsample sample_s 0  pulse(0 {vdd} {frame1} 2n 2n 998n 3u 2)
vhalf   half_s   0  pwl(0 0 {frame2-0.5u} 0 {frame2-0.498u} {vdd})
vtrack  track_s  0  pwl(0 0 1u 0 1.002u {vdd} {frame1-0.5u} {vdd} {frame1-0.498u} 0)
vclk1   clk1_s   0  pulse(0 {vdd} 2u 2n 2n 498n 1u 8)
vcmfb1  cmfb1_s  0  pulse(0 {vdd} {frame1-1u} 2n 2n 498n 1u 1)
vcmfb2  cmfb2_s  0  pulse({vdd} 0 {frame1-1u} 2n 2n 498n 1u 1)

rrstn   rstn_s   rst_n    50
ramp    amp_s    amp      50
rrst    rst_s    rst      50
rsample sample_s sample   50
rclear  clear_s  clear    50
rtrack  track_s  track    50
rclk1   clk1_s   clk1     50
rhalf   half_s   half     50
rcmfb1  cmfb1_s  cmfb1    50
rcmfb2  cmfb2_s  cmfb2    50

* Stage-1 array at D1 = 32, half unit out until the second frame
vhigh   high_s   0  {vdd}
rhigh   high_s   high     50
rlow    low      0        50

* Stage-2 array at mid code, its comparator's clock low
vmid    mid_s    0  {vdd}
rmid    mid_s    mid      50

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xswp    vinp top1p track vdd 0 bootstrap_switch
xswn    vinn top1n track vdd 0 bootstrap_switch
xdac1   top1p top1n half low low low low low low high high high high
+       vrefp vrefn vdd 0 sar_dac1
xcomp1  top1p top1n clk1 cmp1p cmp1n vdd 0 comparator wpair=32 wlatch=4 llatch=1
xphases amp rst rst_n cmfb1 cmfb2 ampi ampb rsti rstib pre preb
+       phia phiab phib phibb vdd 0 residue_phases
xamp    top1p top1n resp resn vcm ibias ampi ampb rsti rstib pre preb
+       phia phiab phib phibb vdd 0 residue_amp
xdac2   resp resn top2p top2n sample clear mid low low low low low low
+       vrefp vrefn vcm vdd 0 sar_dac2
xcomp2  top2p top2n low cmp2p cmp2n vdd 0 comparator

* logic inputs on the comparator outputs
cload1p cmp1p    0  2f
cload1n cmp1n    0  2f
cload2p cmp2p    0  2f
cload2n cmp2n    0  2f

* The transient starts with the CMFB sense capacitors charged as in
* operation, because at dc they are open and the outputs would start railed
.ic v(resp)=0.9 v(resn)=0.9 v(xamp.ctrl)=0.64
.nodeset v(xamp.v1p)=1.18 v(xamp.v1n)=1.18

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Gear integration with the looser truncation limit lands on the same
* decisions as a run with a 0.5 ns step cap, to within one step of 0.08 mV
* (samples 1 and 3 at tt, schematic), where the trapezoidal rule left 0.08 mV
* even without mismatch. Bypass and KLU cut the CPU time by about 40 % with
* the same figures.
option method=gear bypass=1 trtol=12 klu
save v(top1p) v(top1n) v(cmp1p) v(cmp1n) v(top2p) v(top2n) v(resp) v(resn)

* Pauses at each comparator reset
let frame1 = 10u
let frame2 = 13u
let k = 0
while k < 8
  let t = 1.5u + k*1u
  stop when time = $&t
  let k = k + 1
end

* --------------------------------------------------------------------------
* Comparator offset by bisection
* --------------------------------------------------------------------------
* The input for each decision is set as the comparator enters reset, half a
* cycle ahead. The threshold is read on the top plates just before the
* decision, and the figure is the mean of the two values that bracket it.

let low_mv = -10
let high_mv = 10
let held_low = 1e3
let held_high = 1e3
let test_mv = 0
tran 1n 14.5u 0 250n

let k = 0
while k < 8
  let half = test_mv / 2e3
  alter vin_dp dc = $&half
  let half = -test_mv / 2e3
  alter vin_dn dc = $&half
  resume

  let t_held = 2u + k*1u - 5n
  let t_decided = 2u + k*1u + 0.4u
  meas tran held_p find v(top1p) at=$&t_held
  meas tran held_n find v(top1n) at=$&t_held
  meas tran decided_p find v(cmp1p) at=$&t_decided
  meas tran decided_n find v(cmp1n) at=$&t_decided
  let held_mv = (held_p - held_n)*1e3
  echo "step $&k: input $&test_mv mV, held $&held_mv mV, outp $&decided_p V"
  if decided_p > decided_n
    let high_mv = test_mv
    let held_high = held_mv
  else
    let low_mv = test_mv
    let held_low = held_mv
  end
  let test_mv = (low_mv + high_mv)/2
  let k = k + 1
end

* A threshold outside the +-10 mV search leaves one end untested. The run
* then prints no comparator figure, so the sample fails.
let resolved = 1
if held_low > 999
  echo "comparator threshold below -10 mV"
  let resolved = 0
end
if held_high > 999
  echo "comparator threshold above +10 mV"
  let resolved = 0
end
let comparator_offset = (held_low + held_high)/2
let comparator_bracket = held_high - held_low

* --------------------------------------------------------------------------
* Amplifier offset at the stage-2 input
* --------------------------------------------------------------------------
* The first frame amplifies the plates as the last comparator step left
* them, within a few mV of zero residue, and the second adds half a
* stage-1 unit. The output is linear over this range, so the two frames
* give the gain from the held top plates to the stage-2 top plates, and the
* offset is the stage-2 value extrapolated to zero residue, divided by that
* gain. A bisection on the input would need eight amplification frames.

let t = frame1 - 5n
meas tran res1p find v(top1p) at=$&t
meas tran res1n find v(top1n) at=$&t
let t = frame1 + 1.45u
meas tran out1p find v(top2p) at=$&t
meas tran out1n find v(top2n) at=$&t
let t = frame2 - 5n
meas tran res2p find v(top1p) at=$&t
meas tran res2n find v(top1n) at=$&t
let t = frame2 + 1.45u
meas tran out2p find v(top2p) at=$&t
meas tran out2n find v(top2n) at=$&t
meas tran out_cm_p find v(resp) at=$&t
meas tran out_cm_n find v(resn) at=$&t
let residue1 = res1p - res1n
let residue2 = res2p - res2n
let out1 = out1p - out1n
let out2 = out2p - out2n
let gain = (out2 - out1)/(residue2 - residue1)
let amp_offset = (out1/gain - residue1)*1e3

let residue1_mv = residue1*1e3
let residue2_mv = residue2*1e3
let out1_mv = out1*1e3
let out_cm = (out_cm_p + out_cm_n)/2
echo "comparator_bracket_mv = $&comparator_bracket"
echo "residue_first_mv = $&residue1_mv"
echo "residue_second_mv = $&residue2_mv"
echo "out_first_mv = $&out1_mv"
echo "out_cm_v = $&out_cm"
echo "gain = $&gain"
if resolved > 0
  echo "comparator_offset_mv = $&comparator_offset"
end
echo "amp_offset_mv = $&amp_offset"
.endc

.end
