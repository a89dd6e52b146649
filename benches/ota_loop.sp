Residue amplifier loop gain, amplification and reset phases
* ----------------------------------------------------------------------------
* ota_loop.sp : residue amplifier loop gains by Tian's method
* ----------------------------------------------------------------------------
* Run by fretta/loop_gain.py, which supplies residue_amp_loop: a copy of the
* residue_amp netlist under test with the input-pair gates and the CMFB
* device gate brought out as three extra ports.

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
+       phia phiab phib phibb vdd 0 gatep gaten gatec residue_amp_loop
xdac2   resp resn top2p top2n sample clear mid low low low low low low
+       vrefp vrefn vcm vdd 0 sar_dac2
xcomp2  top2p top2n low cmp2p cmp2n vdd 0 comparator

* ----------------------------------------------------------------------------
* Loop probes
* ----------------------------------------------------------------------------
* Each loop is cut in a gate lead, where every path back from the outputs
* has already joined: the summing node or ctrl, with Cf, the sense and
* refresh capacitors, their switches and all wiring capacitance, is the
* return side, and the gates alone are the forward side. The series
* sources carry Tian's voltage injection and the current sources at the
* cut its current injection.

vprobep gatep    xamp.sump  dc 0 ac 0
vproben gaten    xamp.sumn  dc 0 ac 0
vprobec gatec    xamp.ctrl  dc 0 ac 0

iinjsp  0  xamp.sump  dc 0 ac 0
iinjsn  0  xamp.sumn  dc 0 ac 0
iinjc   0  xamp.ctrl  dc 0 ac 0

* ----------------------------------------------------------------------------
* Operating-point ties and reset bridges
* ----------------------------------------------------------------------------
* The summing nodes and ctrl are held only by charge. For .op and .ac they
* are tied through 1 Gohm to the voltages found by the transient. At 85 C the
* switch leakage outweighs the 1 pA that a 1 Tohm tie can carry and the
* operating point falls to 0 V. The ties' poles stay below 2 kHz. The ctrl
* tie also follows the output common mode, as the sense capacitors do,
* because the CMFB loop is open at dc and a fixed tie would rail the outputs.

vtiesp  tiesp    0  0.9
vtiesn  tiesn    0  0.9
vtiec   tiebase  0  -0.3
etiec   tiec     tiebase  poly(2) resp 0 resn 0  0 0.5 0.5
rtiesp  tiesp    xamp.sump  1e9
rtiesn  tiesn    xamp.sumn  1e9
rtiec   tiec     xamp.ctrl  1e9

* In the reset phase the Cf reset switches are held open and these 5 kohm
* resistors short Cf instead. A 1 F capacitor blocks them at dc, where a
* short would let the operating point fall to the state with the outputs
* and the input pair at 0 V. Both are switched in only for the reset-phase
* .op and .ac.
rbridgep resn    bridgep    1e15
rbridgen resp    bridgen    1e15
cbridgep bridgep xamp.sump  1e-18
cbridgen bridgen xamp.sumn  1e-18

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
save v(resp) v(resn) v(xamp.sump) v(xamp.sumn) v(xamp.ctrl) v(vdd) v(gatep) v(gaten) v(gatec) vprobep#branch vproben#branch vprobec#branch
* The transient only finds the operating points, so its step is left to the
* truncation error up to 50 ns. Against the 2 ns cap it took 41 CPU s
* rather than 96, with every margin, crossing and low-frequency gain equal
* to five digits (tt, 85 C, extracted core).
tran 2n 16u 0 50n

* Operating points found by the transient
meas tran vdd_v     find v(vdd) at=15.9u
meas tran outp_rst  find v(resp) at=9.9u
meas tran outn_rst  find v(resn) at=9.9u
meas tran ctrl_rst  find v(xamp.ctrl) at=9.9u
meas tran sum_rst   find v(xamp.sump) at=9.9u
meas tran outp_rsta find v(resp) at=9.4u
meas tran outn_rsta find v(resn) at=9.4u
meas tran ctrl_rsta find v(xamp.ctrl) at=9.4u
meas tran sum_rsta  find v(xamp.sump) at=9.4u
meas tran outp_amp  find v(resp) at=15.9u
meas tran outn_amp  find v(resn) at=15.9u
meas tran ctrl_amp  find v(xamp.ctrl) at=15.9u
meas tran sump_amp  find v(xamp.sump) at=15.9u
meas tran sumn_amp  find v(xamp.sumn) at=15.9u
let t = (outp_rst + outn_rst)/2
set target_rst = "$&t"
let t = (outp_amp + outn_amp)/2
set target_amp = "$&t"
let t = (outp_rsta + outn_rsta)/2
set target_rsta = "$&t"
set ctrl_rsta = "$&ctrl_rsta"
set sum_rsta = "$&sum_rsta"
set vdd_v = "$&vdd_v"
set ctrl_rst = "$&ctrl_rst"
set ctrl_amp = "$&ctrl_amp"
set sum_rst = "$&sum_rst"
set sump_amp = "$&sump_amp"
set sumn_amp = "$&sumn_amp"
echo "tie_amp_sump_v = $sump_amp"
echo "tie_amp_sumn_v = $sumn_amp"
echo "tie_amp_ctrl_v = $ctrl_amp"
echo "tie_rst_ctrl_v = $ctrl_rst"
echo "tie_rsta_ctrl_v = $ctrl_rsta"
echo "out_cm_amp_v = $target_amp"
echo "out_cm_rst_v = $target_rst"

* Frequency once, then the real and imaginary parts of each half
set wr_singlescale
set wr_vecnames

* The kit's junctions each carry gmin, which would pull on the ties
option gmin=1e-15

* 1: amplification, 2: reset with the refresh capacitors on vcm (cmfb2),
* 3: reset with the refresh capacitors across the sense capacitors (cmfb1)
foreach phase 1 2 3

  * Phase set-up
  if $phase = 1
    alter vamp dc = $vdd_v
    alter vsample dc = $vdd_v
    alter vclear dc = 0
    alter rbridgep r = 1e15
    alter rbridgen r = 1e15
    alter cbridgep c = 1e-18
    alter cbridgen c = 1e-18
    alter vtiesp dc = $sump_amp
    alter vtiesn dc = $sumn_amp
    set target = $target_amp
    set ctrl0 = $ctrl_amp
    set sump0 = $sump_amp
    set sumn0 = $sumn_amp
  else
    alter vamp dc = 0
    alter vsample dc = 0
    alter vclear dc = $vdd_v
    alter rbridgep r = 5k
    alter rbridgen r = 5k
    alter cbridgep c = 1
    alter cbridgen c = 1
    if $phase = 2
      alter vtiesp dc = $sum_rst
      alter vtiesn dc = $sum_rst
      set target = $target_rst
      set ctrl0 = $ctrl_rst
      set sump0 = $sum_rst
      set sumn0 = $sum_rst
    else
      alter vcmfb1 dc = $vdd_v
      alter vcmfb2 dc = 0
      alter vtiesp dc = $sum_rsta
      alter vtiesn dc = $sum_rsta
      set target = $target_rsta
      set ctrl0 = $ctrl_rsta
      set sump0 = $sum_rsta
      set sumn0 = $sum_rsta
    end
  end

  let t = $ctrl0 - $target
  alter vtiec dc = $&t
  op

  * Second pass takes out the offset that leakage leaves across the ties
  let t = 2*$sump0 - v(xamp.sump)
  alter vtiesp dc = $&t
  let t = 2*$sumn0 - v(xamp.sumn)
  alter vtiesn dc = $&t
  op
  let ocm = (v(resp) + v(resn))/2
  let sump = v(xamp.sump)
  let ctl = v(xamp.ctrl)
  echo "op $phase: summing node $&sump V, ctrl $&ctl V, output cm $&ocm V"

  * Differential voltage injection: Tv = -v(return)/v(forward)
  alter vprobep acmag = 1
  alter vproben acmag = -1
  ac dec 20 10 1g
  let tv = -(v(xamp.sump) - v(xamp.sumn))/(v(gatep) - v(gaten))
  set dm_v = $curplot
  alter vprobep acmag = 0
  alter vproben acmag = 0

  * Differential current injection: Ti = i(return)/i(forward), where the
  * forward current flows from the summing node into the gate lead
  alter iinjsp acmag = 1
  alter iinjsn acmag = -1
  ac dec 20 10 1g
  let forward = i(vproben) - i(vprobep)
  let ti = (2 - forward)/forward
  set dm_i = $curplot
  alter iinjsp acmag = 0
  alter iinjsn acmag = 0

  * Common-mode voltage injection
  alter vprobec acmag = 1
  ac dec 20 10 1g
  let tv = -v(xamp.ctrl)/v(gatec)
  set cm_v = $curplot
  alter vprobec acmag = 0

  * Common-mode current injection
  alter iinjc acmag = 1
  ac dec 20 10 1g
  let forward = -i(vprobec)
  let ti = (1 - forward)/forward
  alter iinjc acmag = 0

  * Both halves of both loops, combined by fretta/loop_gain.py
  let dm_tv_re = real({$dm_v}.tv)
  let dm_tv_im = imag({$dm_v}.tv)
  let dm_ti_re = real({$dm_i}.ti)
  let dm_ti_im = imag({$dm_i}.ti)
  let cm_tv_re = real({$cm_v}.tv)
  let cm_tv_im = imag({$cm_v}.tv)
  let cm_ti_re = real(ti)
  let cm_ti_im = imag(ti)
  wrdata loop_halves_{$phase}.txt dm_tv_re dm_tv_im dm_ti_re dm_ti_im cm_tv_re cm_tv_im cm_ti_re cm_ti_im
end
.endc

.end
