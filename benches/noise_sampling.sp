Sampling noise of the stage-1 and stage-2 tracking networks
* ----------------------------------------------------------------------------
* noise_sampling.sp : kT/C of both sampling networks from .noise
* ----------------------------------------------------------------------------

.include spice/bootstrap_switch.spice
.include spice/sar_dac1.spice
.include spice/comparator.spice
.include spice/sar_dac2.spice

* ----------------------------------------------------------------------------
* Supplies, references and sources
* ----------------------------------------------------------------------------
* The sources feeding each network are noiseless and stiff, so the noise is
* that of the switches and plates alone. vin1 and vin2 carry the small-signal
* input that .noise needs and are zero otherwise.

vvdd    vdd      0  {vdd}
vvrefp  vrefp_s  0  1.45
vvrefn  vrefn_s  0  0.35
vvcm    vcm_s    0  0.9
rrefp   vrefp_s  vrefp  50  noisy=0
rrefn   vrefn_s  vrefn  50  noisy=0
rvcm    vcm_s    vcm    50  noisy=0

vcm1    cm1      0  0.9
vin1    in1p     cm1  dc 0 ac 1
rinp    in1p     vinp   50  noisy=0
rinn    cm1      vinn   50  noisy=0

vcm2    cm2      0  0.9
vin2    in2p     cm2  dc 0 ac 1
rresp   in2p     resp   50  noisy=0
rresn   cm2      resn   50  noisy=0

* ----------------------------------------------------------------------------
* Charge probes
* ----------------------------------------------------------------------------
* The top plates gain charge only through their switches. Each probe copies
* its switch current into 1 F, so the voltage there is the charge taken on,
* and its integrated noise is the sampled charge, sqrt(kT C) a side for
* whatever capacitance the plate carries. The kit's channel noise of a
* 3 um switch in triode read 0.83 of that for a 2 pF plate, where a resistor
* read 0.98 (scratch deck at 85 C), so the capacitance comes out low and the
* noise estimate high.

vprb1p  top1p_sw top1p  0
vprb1n  top1n_sw top1n  0
vprb2p  resp     res2p  0
vprb2n  resn     res2n  0
fq1p    0  q1p  vprb1p  1
fq1n    0  q1n  vprb1n  1
fq2p    0  q2p  vprb2p  1
fq2n    0  q2n  vprb2n  1
cq1p    q1p  0  1
cq1n    q1n  0  1
cq2p    q2p  0  1
cq2n    q2n  0  1
rq1p    q1p  0  1e15  noisy=0
rq1n    q1n  0  1e15  noisy=0
rq2p    q2p  0  1e15  noisy=0
rq2n    q2n  0  1e15  noisy=0

* ----------------------------------------------------------------------------
* Controls: both networks tracking from 0.5 us, and at the operating point
* ----------------------------------------------------------------------------

vtrack  track_s  0  dc {vdd} pwl(0 0 0.5u 0 0.502u {vdd})
rtrack  track_s  track  50  noisy=0
vhigh   high_s   0  {vdd}
rhigh   high_s   high   50  noisy=0
rlow    low      0      50  noisy=0

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xswp    vinp top1p_sw track vdd 0 bootstrap_switch
xswn    vinn top1n_sw track vdd 0 bootstrap_switch
xdac1   top1p top1n low low low low low low low high high high high
+       vrefp vrefn vdd 0 sar_dac1
xcomp1  top1p top1n low cmp1p cmp1n vdd 0 comparator wpair=32 wlatch=4 llatch=1

xdac2   res2p res2n top2p top2n track low high low low low low low low
+       vrefp vrefn vcm vdd 0 sar_dac2
xcomp2  top2p top2n low cmp2p cmp2n vdd 0 comparator

* ----------------------------------------------------------------------------
* Operating-point ties
* ----------------------------------------------------------------------------
* The boost capacitors hold their nodes by charge alone. For .op and .noise
* each such node is tied through 1 Gohm to the voltage that the transient
* found, as the amplifier benches do.

vtie1   tie_ctop_p  0  0
vtie2   tie_cbot_p  0  0
vtie3   tie_ctop_n  0  0
vtie4   tie_cbot_n  0  0
rtie1   tie_ctop_p  xswp.ctop  1e9  noisy=0
rtie2   tie_cbot_p  xswp.cbot  1e9  noisy=0
rtie3   tie_ctop_n  xswn.ctop  1e9  noisy=0
rtie4   tie_cbot_n  xswn.cbot  1e9  noisy=0

.control
save v(xswp.ctop) v(xswp.cbot) v(xswn.ctop) v(xswn.cbot)
tran 10n 3u
meas tran ctop_p find v(xswp.ctop) at=2.9u
meas tran cbot_p find v(xswp.cbot) at=2.9u
meas tran ctop_n find v(xswn.ctop) at=2.9u
meas tran cbot_n find v(xswn.cbot) at=2.9u
alter vtie1 dc = $&ctop_p
alter vtie2 dc = $&cbot_p
alter vtie3 dc = $&ctop_n
alter vtie4 dc = $&cbot_n
save all
option gmin=1e-15
op
let gate_drive = v(xswp.gate) - v(vinp)
echo "switch_vgs_v = $&gate_drive"

* Whole band, far past each network's pole, 50 points a decade because 10
* read an RC network's capacitance 11 % low. The charge is printed in fC.
noise v(q1p, q1n) vin1 dec 50 1k 100g
setplot
let charge1 = 1e15*onoise_total
echo "stage1_charge_fc = $&charge1"
noise v(q2p, q2n) vin2 dec 50 1k 100g
setplot
let charge2 = 1e15*onoise_total
echo "stage2_charge_fc = $&charge2"
.endc

.end
