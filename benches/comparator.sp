comparator offset, decision time and power at stage-1 loading

* ----------------------------------------------------------------------------
* comparator.sp : comparator offset, decision time and power
* ----------------------------------------------------------------------------

.include spice/comparator.spice

.param vcm    = 0.9
.param span   = 6m
.param tramp  = 60u
.param tstart = 2u

* supply and clock
vdd     vdd      0        {vdd}
vclk    clk_src  0        pulse(0 {vdd} 1u 2n 2n 498n 1u)
rclk    clk_src  clk      50

* inputs
* Each side is a stack of a common-mode source, a ramp and a test step. The
* 10 kohm source keeps the 2.2 pF plates floating for the few ns of a decision,
* as the stage-1 top plates are, and settles between clock edges.
vcm_p   cm_p     0        {vcm}
vcm_n   cm_n     0        {vcm}
vramp_p ramp_p   cm_p     pulse({-span/4} {span/4} {tstart} {tramp} {tramp} 1n 1)
vramp_n ramp_n   cm_n     pulse({span/4} {-span/4} {tstart} {tramp} {tramp} 1n 1)
vtest_p src_p    ramp_p   pulse(0 0 0 1n 1n 1 2)
vtest_n src_n    ramp_n   pulse(0 0 0 1n 1n 1 2)
rsrc_p  src_p    inp      10k
rsrc_n  src_n    inn      10k

* stage-1 top plates
xplate_p inp     0        sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xplate_n inn     0        sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* device under test
xdut    inp inn clk outp outn vdd 0 comparator wpair=32 wlatch=4 llatch=1

* bridge inputs
cload_p outp     0        2f
cload_n outn     0        2f

.control
save v(src_p) v(src_n) v(clk) v(outp) v(outn) v(vdd) i(vdd)

* --------------------------------------------------------------------------
* Offset from a slow ramp
* --------------------------------------------------------------------------
* The differential input climbs by span over tramp, 0.1 mV a clock cycle, and
* falls back. The first edge that sets outp, and the first that clears it,
* mark the two thresholds, each half a step past it. They are read at the
* sources, because kickback moves the plates while outp switches. The offset
* is their mean and the hysteresis their difference. The 0.2 ns step limit
* is needed, because coarser steps leave a false hysteresis of about 0.5 mV.
tran 2n 124u 0 0.2n
let vdiff = v(src_p) - v(src_n)
let step = 6m * 1u / 60u
meas tran tflip_up when v(outp)=0.9 rise=1 td=2u
meas tran tflip_down when v(outp)=0.9 fall=1 td=62u
meas tran vflip_up find vdiff at=tflip_up
meas tran vflip_down find vdiff at=tflip_down
let vthreshold = (vflip_up + vflip_down) / 2
let offset_mv = vthreshold * 1e3
let hysteresis_mv = (vflip_up - vflip_down - step) * 1e3
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"

let supply_power = -v(vdd) * i(vdd)
meas tran energy integ supply_power from=10u to=50u
let power_uw = energy / 40u * 1e6
echo "power_uw = $&power_uw"

* --------------------------------------------------------------------------
* Decision time at 1 mV overdrive
* --------------------------------------------------------------------------
* The input alternates between 1 mV either side of the threshold on each
* cycle, so every decision overturns the previous one.
let vlow  = vthreshold - 1m
let vhigh = vthreshold + 1m
alter @vramp_p[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vramp_n[pulse] = [ 0 0 0 1n 1n 1 2 ]
let vlow_p  = vlow / 2
let vhigh_p = vhigh / 2
let vlow_n  = -vlow / 2
let vhigh_n = -vhigh / 2
alter @vtest_p[pulse] = [ $&vlow_p $&vhigh_p 1.5u 2n 2n 998n 2u ]
alter @vtest_n[pulse] = [ $&vlow_n $&vhigh_n 1.5u 2n 2n 998n 2u ]
tran 0.1n 6.5u
let vout = v(outp) - v(outn)
meas tran tedge_rise when v(clk)=0.9 rise=4
meas tran tcross_rise when vout=0 rise=1 td=3.9u
meas tran tedge_fall when v(clk)=0.9 rise=5
meas tran tcross_fall when vout=0 fall=1 td=4.9u
let decision_rise = (tcross_rise - tedge_rise) * 1e9
let decision_fall = (tcross_fall - tedge_fall) * 1e9
let decision_ns = decision_rise
if decision_fall > decision_rise
  let decision_ns = decision_fall
end
echo "decision_ns = $&decision_ns"
.endc

.end
