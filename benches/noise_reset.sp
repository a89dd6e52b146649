Charge left on the summing nodes when the Cf reset opens
* ----------------------------------------------------------------------------
* noise_reset.sp : kT/C of the Cf reset from .noise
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
* clocked. The reset opens at the end of a cmfb1 half cycle, so the dc values
* are those of the reset phase with cmfb1 high, for the operating point.

vrstn   rstn_s   0  dc {vdd}  pwl(0 0 1.6u 0 1.602u {vdd})
vamp    amp_s    0  dc 0      pwl(0 {vdd} 1.5u {vdd} 1.502u 0)
vrst    rst_s    0  {vdd}
vcmfb1  cmfb1_s  0  dc {vdd}  pulse(0 {vdd} 2u 2n 2n 498n 1u 8)
vcmfb2  cmfb2_s  0  dc 0      pulse({vdd} 0 2u 2n 2n 498n 1u 8)
vsample sample_s 0  0
vclear  clear_s  0  {vdd}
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

xdac1   top1pa top1n low low low low low low low high high high high
+       vrefp vrefn vdd 0 sar_dac1
xcomp1  top1p top1n low cmp1p cmp1n vdd 0 comparator wpair=32 wlatch=4 llatch=1
xphases amp rst rst_n cmfb1 cmfb2 ampi ampb rsti rstib pre preb
+       phia phiab phib phibb vdd 0 residue_phases
xamp    top1p top1n resp resn vcm ibias ampi ampb rsti rstib pre preb
+       phia phiab phib phibb vdd 0 resetp resetn residue_amp_reset
xdac2   resp resn top2p top2n sample clear mid low low low low low low
+       vrefp vrefn vcm vdd 0 sar_dac2
xcomp2  top2p top2n low cmp2p cmp2n vdd 0 comparator

* The input source that .noise needs, a 0 V source on the P top plate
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
* with the outputs and the input pair at 0 V. For .op and .noise each switch
* therefore reaches its summing node through 1 F, which blocks it at dc
* only, and the summing nodes are tied as in the amplification phase. In
* the transient the 1 mohm resistors join them directly.
rjoinp  blockp  xamp.sump  1m    noisy=0
rjoinn  blockn  xamp.sumn  1m    noisy=0
cjoinp  blockp  xamp.sump  1e-18
cjoinn  blockn  xamp.sumn  1e-18

* ----------------------------------------------------------------------------
* Operating-point ties
* ----------------------------------------------------------------------------
* The summing nodes and ctrl are held only by charge once the switches are
* blocked. For .op and .noise they are tied through 1 Gohm to the voltages
* found by the transient, and the ctrl tie follows the output common mode,
* as the sense capacitors do.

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

* Start the operating point away from the dead state at 0 V
.nodeset v(resp)=0.9 v(resn)=0.9 v(xamp.sump)=0.9 v(xamp.sumn)=0.9
+ v(xamp.ctrl)=0.62 v(xamp.v1p)=1.18 v(xamp.v1n)=1.18

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
save v(resp) v(resn) v(xamp.sump) v(xamp.sumn) v(xamp.ctrl)
tran 2n 9.5u 0 50n

* Operating point found by the transient, late in a cmfb1 half cycle
meas tran outp_rst  find v(resp) at=9.4u
meas tran outn_rst  find v(resn) at=9.4u
meas tran ctrl_rst  find v(xamp.ctrl) at=9.4u
meas tran sump_rst  find v(xamp.sump) at=9.4u
meas tran sumn_rst  find v(xamp.sumn) at=9.4u
set sump_rst = "$&sump_rst"
set sumn_rst = "$&sumn_rst"
let ocm = (outp_rst + outn_rst)/2
let odm = outp_rst - outn_rst
let t = ctrl_rst - ocm
alter vtiec dc = $&t
alter vtiesp dc = $sump_rst
alter vtiesn dc = $sumn_rst
alter rjoinp r = 1e15
alter rjoinn r = 1e15
alter cjoinp c = 1
alter cjoinn c = 1
echo "tran_sump_v = $sump_rst"
echo "tran_out_cm_v = $&ocm"
echo "tran_out_dm_v = $&odm"

* The kit's junctions each carry gmin, which would pull on the ties
option gmin=1e-15
save all
op

* Second pass takes out the offset that leakage leaves across the ties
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
