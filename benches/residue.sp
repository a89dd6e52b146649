Residue amplifier in the conversion timing: settling, gain and start-up
* ----------------------------------------------------------------------------
* residue.sp : residue transfer from stage 1 to stage 2
* ----------------------------------------------------------------------------

.include spice/bootstrap_switch.spice
.include spice/sar_dac1.spice
.include spice/residue_phases.spice
.include spice/residue_amp.spice
.include spice/comparator.spice
.include spice/sar_dac2.spice

* ----------------------------------------------------------------------------
* Supplies, references, bias and input
* ----------------------------------------------------------------------------
* residue_amp and its bias have a supply of their own, so that the current
* read from vvdda is that of the amplifier alone.

vvdd    vdd      0  pwl(0 0 10u {vdd})
vvdda   vdda     0  pwl(0 0 10u {vdd})
vvrefp  vrefp_s  0  1.45
vvrefn  vrefn_s  0  0.35
vvcm    vcm_s    0  0.9
rrefp   vrefp_s  vrefp  50
rrefn   vrefn_s  vrefn  50
rvcm    vcm_s    vcm    50
ibias   vdda     ibias  pwl(0 0 10u 1u)

* Half a stage-1 LSB (about 16 mV) puts the residue at +1, 0 and -1 LSB1 for
* D1 = 31, 32 and 33
.param vin = 16m
vinp    inp_s    0  {0.9 + vin/2}
vinn    inn_s    0  {0.9 - vin/2}
rinp    inp_s    vinp   50
rinn    inn_s    vinn   50

* ----------------------------------------------------------------------------
* Conversion timing
* ----------------------------------------------------------------------------
* rst_n is released at 11.25 us, after the supply ramp. The first conversion
* (D1 = 33) then runs as the logic runs it out of reset, cycles 10 to 19 with
* the clock rising from 12 us, so the first amplification starts at 21 us.
* Three conversions follow at 22, 35 and 48 us with D1 = 31, 33 and 32, each
* in a frame of 13 cycles, with edges in the logic's order:
*
*   rise 0    S2 opens
*   fall 0    S1 opens, Cf reset, stage 1 back to mid code, track starts
*   fall 1    track ends
*   rise 2    stage-2 clear starts
*   fall 2    final stage-1 code with the half unit out, reset and clear end
*   rise 3    amplification, S1 and S2 closed
*   rise 4    S2 opens on the 1 us output, and stage 2 holds it
*   rise 7    S2 closes again
*   rise 13   S2 opens on the settled output (rise 0 of the next frame)
*
* The stage-1 residue is thus amplified for 10 us, and stage 2 holds it
* after 1 us and after 10 us, from the same sample. The CMFB phases rest
* through the amplification (cmfb2 high), as in cycle 19. The frames are
* shorter than the logic's 20 cycles because every CMFB clock edge costs
* about 45 time points in residue_phases.

.param t1     = 22u
.param frame  = 13u
.param edge   = 2n

* Lines that the logic holds high in reset follow the supply ramp
vrstn    rstn_s    0  pwl(0 0 11.25u 0 {11.25u+edge} {vdd})
vhigh    high_s    0  pwl(0 0 10u {vdd})
rrstn    rstn_s    rst_n     50
rhigh    high_s    high      50
rlow     low       0         50

* Each phase is the first conversion's part in series with a pulse train for
* the three frames.
* rst and the half unit: fall 0 to fall 2
vrst0    rst_0     0         pwl(0 0 10u {vdd} 20.5u {vdd} {20.5u+edge} 0)
vrst     rst_s     rst_0     pulse(0 {vdd} {t1+0.5u} {edge} {edge} {2u-edge}   {frame} 3)

* track: fall 0 to fall 1
vtrack0  track_0   0         pwl(0 0 11.5u 0 {11.5u+edge} {vdd} 14.5u {vdd} {14.5u+edge} 0)
vtrack   track_s   track_0   pulse(0 {vdd} {t1+0.5u} {edge} {edge} {1u-edge}   {frame} 3)

* clear: rise 2 to fall 2
vclear0  clear_0   0         pwl(0 0 10u {vdd} 20.5u {vdd} {20.5u+edge} 0)
vclear   clear_s   clear_0   pulse(0 {vdd} {t1+2u}   {edge} {edge} {0.5u-edge} {frame} 3)

* amp (S1): rise 3 to fall 0 of the next frame
vamp0    amp_0     0         pulse(0 {vdd} 21u       {edge} {edge} {1.5u-edge})
vamp     amp_s     amp_0     pulse(0 {vdd} {t1+3u}   {edge} {edge} {10.5u-edge} {frame} 3)

* sample (S2): rise 3 to rise 4, and rise 7 to rise 13
vsample0 sample_0  0         pulse(0 {vdd} 21u       {edge} {edge} {1u-edge})
vsample1 sample_1  sample_0  pulse(0 {vdd} {t1+3u}   {edge} {edge} {1u-edge}   {frame} 3)
vsample  sample_s  sample_1  pulse(0 {vdd} {t1+7u}   {edge} {edge} {6u-edge}   {frame} 3)

* CMFB phases: cmfb1 is the clock's high half in cycles 10 to 18 of the
* first conversion and on rise 0 after it, as the logic runs the CMFB until
* its first amplification is over, then in cycles 1 and 2 of each frame,
* the cycles before amplification. cmfb2 is its complement.
vcmfb1_a cmfb1_a   0         pulse(0 {vdd} 12u       {edge} {edge} {0.5u-edge} 1u      9)
vcmfb1_0 cmfb1_0   cmfb1_a   pulse(0 {vdd} {t1}      {edge} {edge} {0.5u-edge} {frame} 1)
vcmfb1_1 cmfb1_1   cmfb1_0   pulse(0 {vdd} {t1+1u}   {edge} {edge} {0.5u-edge} {frame} 3)
vcmfb1   cmfb1_s   cmfb1_1   pulse(0 {vdd} {t1+2u}   {edge} {edge} {0.5u-edge} {frame} 3)
vcmfb2_h cmfb2_h   0         pwl(0 0 10u {vdd})
vcmfb2_a cmfb2_a   cmfb2_h   pulse(0 {-vdd} 12u      {edge} {edge} {0.5u-edge} 1u      9)
vcmfb2_0 cmfb2_0   cmfb2_a   pulse(0 {-vdd} {t1}     {edge} {edge} {0.5u-edge} {frame} 1)
vcmfb2_1 cmfb2_1   cmfb2_0   pulse(0 {-vdd} {t1+1u}  {edge} {edge} {0.5u-edge} {frame} 3)
vcmfb2   cmfb2_s   cmfb2_1   pulse(0 {-vdd} {t1+2u}  {edge} {edge} {0.5u-edge} {frame} 3)

ramp     amp_s     amp       50
rrst     rst_s     rst       50
rcmfb1   cmfb1_s   cmfb1     50
rcmfb2   cmfb2_s   cmfb2     50
rtrack   track_s   track     50
rsample  sample_s  sample    50
rclear   clear_s   clear     50
rhalf    rst_s     ctrl1_10  50

* ----------------------------------------------------------------------------
* Codes
* ----------------------------------------------------------------------------
* Stage 1 leaves mid code (32, as in reset) for its final code and returns at
* fall 0. D1 = 31 sets ctrl1_9, ctrl1_8 and ctrl1_7 and clears ctrl1_3, and
* D1 = 33 sets ctrl1_7. Stage-2 ctrl6 steps from 1 to 0 at 40.5 us, while
* stage 2 holds the 1 us output of the -LSB1 residue, and back at 41 us.

vd31     d31_s     0  pwl(0 0  24.5u 0  24.502u {vdd}  35.5u {vdd}  35.502u 0)
vd31b    d31b_s    0  pwl(0 0  10u {vdd}  24.5u {vdd}  24.502u 0  35.5u 0  35.502u {vdd})
vd3133   d3133_s   0  pwl(0 0  15.5u 0  15.502u {vdd}  22.5u {vdd}  22.502u 0
+                             24.5u 0  24.502u {vdd}  35.5u {vdd}  35.502u 0
+                             37.5u 0  37.502u {vdd}  48.5u {vdd}  48.502u 0)
vstep2   step2_s   0  pwl(0 0  10u {vdd}  40.5u {vdd}  40.502u 0  41u 0  41.002u {vdd})

rctrl19  d31_s     ctrl1_9   50
rctrl18  d31_s     ctrl1_8   50
rctrl17  d3133_s   ctrl1_7   50
rctrl13  d31b_s    ctrl1_3   50
rctrl26  step2_s   ctrl2_6   50

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xswp    vinp top1p track vdd 0 bootstrap_switch
xswn    vinn top1n track vdd 0 bootstrap_switch
xdac1   top1p top1n ctrl1_10 ctrl1_9 ctrl1_8 ctrl1_7 low low low ctrl1_3
+       high high high vrefp vrefn vdd 0 sar_dac1
xcomp1  top1p top1n low cmp1p cmp1n vdd 0 comparator wpair=32 wlatch=4 llatch=1
xphases amp rst rst_n cmfb1 cmfb2 ampi ampb rsti rstib pre preb
+       phia phiab phib phibb vdd 0 residue_phases
xamp    top1p top1n resp resn vcm ibias ampi ampb rsti rstib pre preb
+       phia phiab phib phibb vdda 0 residue_amp
xdac2   resp resn top2p top2n sample clear ctrl2_6 low low low low low low
+       vrefp vrefn vcm vdd 0 sar_dac2
xcomp2  top2p top2n low cmp2p cmp2n vdd 0 comparator

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
save v(top1p) v(top1n) v(top2p) v(top2n) v(resp) v(resn) i(vvdda) v(vdda)

* Source edges are breakpoints, so the step is fine where the phases switch.
* Between them the truncation error sets it, up to the 50 ns cap. Steps of
* up to 500 ns read settle_lsb at half its value, and a looser truncation
* limit moved it at ff and -40 C (doc/failures.rst 4.12).
tran 100n 52.6u 0 50n

let v2 = v(top2p) - v(top2n)
let v1 = v(top1p) - v(top1n)
let ocm = (v(resp) + v(resn))/2
let lsb2 = 2*(1.45 - 0.35)/512

* Start-up: output common mode just before the first amplification
meas tran startup_cm find ocm at=20.995u

* Stage-1 residues just before S1 closes
meas tran res_a find v1 at=24.995u
meas tran res_b find v1 at=37.995u
meas tran res_c find v1 at=50.995u

* Held outputs after S2 opens: +LSB1 after -LSB1, -LSB1 after +LSB1 and
* zero after -LSB1, each amplified for 1 us, then +LSB1 and -LSB1 amplified
* for 10 us
meas tran out_a find v2 at=26.45u
meas tran out_b find v2 at=39.45u
meas tran out_c find v2 at=52.45u
meas tran out_a10 find v2 at=35.45u
meas tran out_b10 find v2 at=48.45u

* 64 LSB2 step of the stage-2 array on the held -LSB1 output
meas tran step_after find v2 at=40.95u

* Amplifier supply current, bias included, over the frame at 22 us
meas tran q_amp integ i(vvdda) from=22u to=35u
meas tran vdd_amp find v(vdda) at=35u

let err_a = abs(out_a - out_a10)/lsb2
let err_b = abs(out_b - out_b10)/lsb2
let settle = err_a
if err_b > err_a
  let settle = err_b
end
let dv_residue = out_c - out_b
let dv_step = step_after - out_b
let gain_error = 100*abs(dv_residue/dv_step - 1)
let gain = (out_a - out_b)/(res_a - res_b)
let i_amp = -q_amp/13u
let p_amp = 1e6*i_amp*vdd_amp

echo "residue_pos_v = $&res_a"
echo "residue_neg_v = $&res_b"
echo "residue_zero_v = $&res_c"
echo "out_pos_v = $&out_a"
echo "out_neg_v = $&out_b"
echo "out_zero_v = $&out_c"
echo "out_pos_settled_v = $&out_a10"
echo "out_neg_settled_v = $&out_b10"
echo "settle_pos_lsb = $&err_a"
echo "settle_neg_lsb = $&err_b"
echo "dac2_step_v = $&dv_step"
echo "residue_step_v = $&dv_residue"
echo "amp_current_ua = $&i_amp"
echo "amp_power_uw = $&p_amp"
echo "settle_lsb = $&settle"
echo "gain_error_pct = $&gain_error"
echo "gain = $&gain"
echo "startup_cm_v = $&startup_cm"

* Stage-2 top plate and amplifier output over the first two amplifications
* and the hold after them, for the datasheet plot: window 1 holds +LSB1
* after -LSB1 and window 2 -LSB1 after +LSB1. Each settled copy covers the
* same stretch before and after S2 opens on the 10 us output, so the plot
* compares the two at the same time from S2 opening. Each window takes one
* time point beyond either end, because the step is up to 500 ns where the
* output rests. Each window is copied into a plot of its own because wrdata
* writes a vector against its whole scale.
let out = v(resp) - v(resn)
set transient = $curplot
set wr_singlescale
set wr_vecnames
foreach window 1 2 3 4
  let win_from = 24.8u + ($window - 1)*13u
  set name = residue_{$window}
  if $window = 3
    let win_from = 33.8u
    set name = residue_1_settled
  end
  if $window = 4
    let win_from = 46.8u
    set name = residue_2_settled
  end
  let win_to = win_from + 1.7u
  let win_first = mean(time lt win_from)*length(time) - 1
  let win_last = mean(time le win_to)*length(time)
  setplot new
  let time = {$transient}.time[{$transient}.win_first,{$transient}.win_last]
  let top2 = {$transient}.v2[{$transient}.win_first,{$transient}.win_last]
  let out = {$transient}.out[{$transient}.win_first,{$transient}.win_last]
  setscale time
  wrdata {$name}.txt top2 out
  setplot $transient
end
.endc

.end
