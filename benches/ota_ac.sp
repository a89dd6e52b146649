Residue amplifier open-loop gain, amplification phase
* ----------------------------------------------------------------------------
* ota_ac.sp : residue amplifier open-loop differential gain
* ----------------------------------------------------------------------------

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
* are those of the amplification phase, for the operating point.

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
xamp    top1p top1n resp resn vcm ibias ampi ampb rsti rstib pre preb
+       phia phiab phib phibb vdd 0 residue_amp
xdac2   resp resn top2p top2n sample clear mid low low low low low low
+       vrefp vrefn vcm vdd 0 sar_dac2
xcomp2  top2p top2n low cmp2p cmp2n vdd 0 comparator

* ----------------------------------------------------------------------------
* Operating-point ties and test current
* ----------------------------------------------------------------------------
* The summing nodes and ctrl are held only by charge. For .op and .ac they
* are tied through 1 Gohm to the voltages found by the transient. At 85 C the
* switch leakage outweighs the 1 pA that a 1 Tohm tie can carry and the
* operating point falls to 0 V. The ties' poles stay below 2 kHz. The ctrl
* tie also follows the output common mode, as the sense capacitors do,
* because the CMFB loop is open at dc and a fixed tie would rail the
* outputs.

vtiesp  tiesp    0  0.9
vtiesn  tiesn    0  0.9
vtiec   tiebase  0  -0.3
etiec   tiec     tiebase  poly(2) resp 0 resn 0  0 0.5 0.5
rtiesp  tiesp    xamp.sump  1e9
rtiesn  tiesn    xamp.sumn  1e9
rtiec   tiec     xamp.ctrl  1e9

* The transient starts with the CMFB sense capacitors charged as in
* operation, because at dc they are open and the outputs would start railed
.ic v(resp)=0.9 v(resn)=0.9 v(xamp.ctrl)=0.64

* Start the operating point away from the dead state at 0 V
.nodeset v(resp)=0.9 v(resn)=0.9 v(xamp.sump)=0.9 v(xamp.sumn)=0.9
+ v(xamp.ctrl)=0.62 v(xamp.v1p)=1.18 v(xamp.v1n)=1.18

* Differential test current into the summing nodes. The gain is read as the
* ratio of output to input node voltages, so the feedback through Cf and the
* ties does not enter it.
iinjsp  0  xamp.sump  dc 0 ac 0.5
iinjsn  0  xamp.sumn  dc 0 ac -0.5

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
save v(resp) v(resn) v(xamp.sump) v(xamp.sumn) v(xamp.ctrl)
* The transient only finds the operating point, so its step is left to the
* truncation error up to 50 ns. Against the 2 ns cap it took 27 CPU s
* rather than 79, with gain_db and f3db_hz equal in every printed digit
* (ota_ac at tt, 85 C, extracted core).
tran 2n 16u 0 50n

* Operating point found by the transient
meas tran outp_amp  find v(resp) at=15.9u
meas tran outn_amp  find v(resn) at=15.9u
meas tran ctrl_amp  find v(xamp.ctrl) at=15.9u
meas tran sump_amp  find v(xamp.sump) at=15.9u
meas tran sumn_amp  find v(xamp.sumn) at=15.9u
set sump_amp = "$&sump_amp"
set sumn_amp = "$&sumn_amp"
let ocm = (outp_amp + outn_amp)/2
let t = ctrl_amp - ocm
alter vtiesp dc = $&sump_amp
alter vtiesn dc = $&sumn_amp
alter vtiec dc = $&t
echo "tie_sump_v = $&sump_amp"
echo "tie_sumn_v = $&sumn_amp"
echo "tie_ctrl_v = $&ctrl_amp"
echo "out_cm_v = $&ocm"

* The kit's junctions each carry gmin, which would pull on the ties
option gmin=1e-15
op

* Second pass takes out the offset that leakage leaves across the ties
let t = 2*$sump_amp - v(xamp.sump)
alter vtiesp dc = $&t
let t = 2*$sumn_amp - v(xamp.sumn)
alter vtiesn dc = $&t
op
let t = v(xamp.sump)
echo "op_sump_v = $&t"
let t = (v(resp) + v(resn))/2
echo "op_out_cm_v = $&t"

ac dec 20 1 1g
let gain = (v(resp) - v(resn))/(v(xamp.sump) - v(xamp.sumn))
let gain_mag = mag(gain)
let gdc = db(gain[0])
let g3 = gain_mag[0]/sqrt(2)
meas ac f_3db when gain_mag=g3 fall=1
echo "gain_db = $&gdc"
echo "f3db_hz = $&f_3db"
.endc

.end
