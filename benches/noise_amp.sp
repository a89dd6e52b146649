Residue amplifier output noise and the charge left by the Cf reset
* ----------------------------------------------------------------------------
* noise_amp.sp : amplifier noise and Cf reset kT/C from one transient
* ----------------------------------------------------------------------------
* Run by fretta/noise.py, which supplies residue_amp_reset: a copy of the
* residue_amp netlist under test with the summing-node ends of the Cf reset
* switches brought out as two extra ports.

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
* Controls
* ----------------------------------------------------------------------------
* Power-on precharge with S1 closed to 1.5 us, which sets the stage-1 top
* plates to vcm, and rst_n low to 1.6 us. Then the reset phase with the CMFB
* clocked to 10 us, and the amplification phase from 10.5 us. The dc values
* are those of the amplification phase, which is analysed at 15.9 us. The
* reset is analysed at 9.4 us, late in a cmfb1 half cycle, with the dc
* values of that phase set before its operating point.

vrstn   rstn_s   0  dc {vdd}  pwl(0 0 1.6u 0 1.602u {vdd})
vamp    amp_s    0  dc {vdd}  pwl(0 {vdd} 1.5u {vdd} 1.502u 0 10.5u 0 10.502u {vdd})
vrst    rst_s    0  dc 0      pwl(0 {vdd} 10u {vdd} 10.002u 0)
vcmfb1  cmfb1_s  0  dc 0      pulse(0 {vdd} 2u 2n 2n 498n 1u 8)
vcmfb2  cmfb2_s  0  dc {vdd}  pulse({vdd} 0 2u 2n 2n 498n 1u 8)
vsample sample_s 0  dc {vdd}  pwl(0 0 10.5u 0 10.502u {vdd})
vclear  clear_s  0  dc 0      pwl(0 {vdd} 10u {vdd} 10.002u 0)
rrstn   rstn_s   rst_n   50
ramp    amp_s    amp     50
rrst    rst_s    rst     50
rcmfb1  cmfb1_s  cmfb1   50
rcmfb2  cmfb2_s  cmfb2   50
rsample sample_s sample  50
rclear  clear_s  clear   50

* Stage-1 array after its final update (D1 = 32, half unit out)
vhigh   high_s   0  {vdd}
rhigh   high_s   high    50
rlow    low      0       50

* Stage-2 array at mid code, comparator clocks low
vmid    mid_s    0  {vdd}
rmid    mid_s    mid     50

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xdac1   top1p top1n low low low low low low low high high high high
+       vrefp vrefn vdd 0 sar_dac1
xcomp1  top1p top1n low cmp1p cmp1n vdd 0 comparator wpair=32 wlatch=4 llatch=1
xphases amp rst rst_n cmfb1 cmfb2 ampi ampb rsti rstib pre preb
+       phia phiab phib phibb vdd 0 residue_phases
xamp    top1pa top1n resp resn vcm ibias ampi ampb rsti rstib pre preb
+       phia phiab phib phibb vdd 0 resetp resetn residue_amp_reset
xdac2   resp resn top2p top2n sample clear mid low low low low low low
+       vrefp vrefn vcm vdd 0 sar_dac2
xcomp2  top2p top2n low cmp2p cmp2n vdd 0 comparator

* Input for .noise and the gain: a 0 V source in series with the P top plate
* stands for a residue on the stage-1 array
vres    top1p  top1pa  dc 0 ac 0

* ----------------------------------------------------------------------------
* Charge probes
* ----------------------------------------------------------------------------
* In the reset phase S1 and the precharge switches are open, so the summing
* nodes gain charge only through the Cf reset switches. Each probe copies its
* switch current into 1 F, so the voltage there is the charge taken on, and
* its integrated noise is the charge that the reset leaves on the summing
* node with Cf, the input-pair gates and their wiring.

vprbp   resetp  blockp  0
vprbn   resetn  blockn  0
fqp     0  qp  vprbp  1
fqn     0  qn  vprbn  1
cqp     qp  0  1
cqn     qn  0  1
rqp     qp  0  1e15  noisy=0
rqn     qn  0  1e15  noisy=0

* With the reset switches closed at dc the .op falls into the dead state
* with the outputs and the input pair at 0 V. For .op, .ac and .noise each
* switch therefore reaches its summing node through 1 F, which blocks it at
* dc only, and the summing nodes are tied as in the amplification phase. In
* the transient the 1 mohm resistors join them directly. The amplification
* .op with the 1 mohm joins in place failed and fell back to the sources'
* values at time zero, so the joins stay blocked for both analyses.
rjoinp  blockp  xamp.sump  1m    noisy=0
rjoinn  blockn  xamp.sumn  1m    noisy=0
cjoinp  blockp  xamp.sump  1e-18
cjoinn  blockn  xamp.sumn  1e-18

* ----------------------------------------------------------------------------
* Operating-point ties
* ----------------------------------------------------------------------------
* The summing nodes and ctrl are held only by charge. For .op, .ac and
* .noise they are tied through 1 Gohm to the voltages found by the
* transient. At 85 C the switch leakage outweighs the 1 pA that a 1 Tohm tie
* can carry and the operating point falls to 0 V. The ties' poles stay below
* 2 kHz. The ctrl tie also follows the output common mode, as the sense
* capacitors do, because the CMFB loop is open at dc and a fixed tie would
* rail the outputs.

vtiesp  tiesp    0  0.9
vtiesn  tiesn    0  0.9
vtiec   tiebase  0  -0.3
etiec   tiec     tiebase  poly(2) resp 0 resn 0  0 0.5 0.5
rtiesp  tiesp    xamp.sump  1e9 noisy=0
rtiesn  tiesn    xamp.sumn  1e9 noisy=0
rtiec   tiec     xamp.ctrl  1e9 noisy=0

* The transient starts with the CMFB sense capacitors charged as in
* operation, because at dc they are open and the outputs would start railed
.ic v(resp)=0.9 v(resn)=0.9 v(xamp.ctrl)=0.64

* Start the operating points away from the dead state at 0 V
.nodeset v(resp)=0.9 v(resn)=0.9 v(xamp.sump)=0.9 v(xamp.sumn)=0.9
+ v(xamp.ctrl)=0.62 v(xamp.v1p)=1.18 v(xamp.v1n)=1.18

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
save v(resp) v(resn) v(xamp.sump) v(xamp.sumn) v(xamp.ctrl) v(vdd)

* One transient serves both phases, which run the same controls up to
* 9.5 us. Its step is left to the truncation error up to 50 ns.
tran 2n 16u 0 50n

* Operating points found by the transient
meas tran vdd_v     find v(vdd) at=15.9u
meas tran outp_rst  find v(resp) at=9.4u
meas tran outn_rst  find v(resn) at=9.4u
meas tran ctrl_rst  find v(xamp.ctrl) at=9.4u
meas tran sump_rst  find v(xamp.sump) at=9.4u
meas tran sumn_rst  find v(xamp.sumn) at=9.4u
meas tran outp_amp  find v(resp) at=15.9u
meas tran outn_amp  find v(resn) at=15.9u
meas tran ctrl_amp  find v(xamp.ctrl) at=15.9u
meas tran sump_amp  find v(xamp.sump) at=15.9u
meas tran sumn_amp  find v(xamp.sumn) at=15.9u
set vdd_v = "$&vdd_v"
set sump_rst = "$&sump_rst"
set sumn_rst = "$&sumn_rst"
set sump_amp = "$&sump_amp"
set sumn_amp = "$&sumn_amp"
let ocm_rst = (outp_rst + outn_rst)/2
let odm_rst = outp_rst - outn_rst
let tie_rst = ctrl_rst - ocm_rst
set tie_rst = "$&tie_rst"
let ocm_amp = (outp_amp + outn_amp)/2
let tie_amp = ctrl_amp - ocm_amp
set tie_amp = "$&tie_amp"
echo "tran_sump_v = $sump_rst"
echo "tran_out_cm_v = $&ocm_rst"
echo "tran_out_dm_v = $&odm_rst"
echo "tie_sump_v = $sump_amp"
echo "tie_sumn_v = $sumn_amp"
echo "tie_ctrl_v = $&ctrl_amp"
echo "out_cm_v = $&ocm_amp"

* The kit's junctions each carry gmin, which would pull on the ties
option gmin=1e-15
save all
alter rjoinp r = 1e15
alter rjoinn r = 1e15
alter cjoinp c = 1
alter cjoinn c = 1

* --------------------------------------------------------------------------
* Amplification
* --------------------------------------------------------------------------

alter vtiec dc = $tie_amp
alter vtiesp dc = $sump_amp
alter vtiesn dc = $sumn_amp
op

* Second pass takes out the offset that leakage leaves across the ties
let t = 2*$sump_amp - v(xamp.sump)
alter vtiesp dc = $&t
let t = 2*$sumn_amp - v(xamp.sumn)
alter vtiesn dc = $&t
op
let t = v(xamp.sump)
echo "op_amp_sump_v = $&t"
let t = (v(resp) + v(resn))/2
echo "op_amp_out_cm_v = $&t"

* Closed-loop gain from the top-plate residue to the stage-2 top plates
alter vres acmag = 1
ac dec 10 1k 100meg
let gain = mag(v(top2p) - v(top2n))
meas ac ota_gain find gain at=10k
set ota_gain = "$&ota_gain"

* Output noise on the stage-2 top plates, 1 kHz to 1 GHz. The ties are
* noiseless, and the summing-node tie pole sits near 70 Hz.
noise v(top2p, top2n) vres dec 20 1k 1g
setplot
let out_uv = 1e6*onoise_total
echo "ota_out_uv = $&out_uv"
echo "ota_gain = $ota_gain"

* --------------------------------------------------------------------------
* Cf reset, cmfb1 high
* --------------------------------------------------------------------------

alter vamp dc = 0
alter vrst dc = $vdd_v
alter vcmfb1 dc = $vdd_v
alter vcmfb2 dc = 0
alter vsample dc = 0
alter vclear dc = $vdd_v
alter vtiec dc = $tie_rst
alter vtiesp dc = $sump_rst
alter vtiesn dc = $sumn_rst
op

let t = 2*$sump_rst - v(xamp.sump)
alter vtiesp dc = $&t
let t = 2*$sumn_rst - v(xamp.sumn)
alter vtiesn dc = $&t
op
let t = v(xamp.sump)
echo "op_sump_v = $&t"
let t = (v(resp) + v(resn))/2
echo "op_out_cm_v = $&t"
let t = v(resp) - v(resn)
echo "op_out_dm_v = $&t"

* Whole band, far past the reset network's pole, 50 points a decade as in
* the sampling bench. The charge is printed in fC.
noise v(qp, qn) vres dec 50 1k 100g
setplot
let charge = 1e15*onoise_total
echo "reset_charge_fc = $&charge"
.endc

.end
