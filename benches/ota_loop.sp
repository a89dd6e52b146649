Residue amplifier loop gain, amplification and reset phases
* ----------------------------------------------------------------------------
* ota_loop.sp : residue amplifier phase margins, both loops and phases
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
* Operating-point ties, reset bridges and loop probes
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

* The loops close inside the cell, so the series probe of Tian's method is
* applied as its Norton equivalent across the cut element: Cf for the
* differential loop, the two sense capacitors for the common-mode loop.
* In the reset phase the Cf reset switches are held open and these
* resistors short Cf instead, so that the cut admittance is known. A 1 F
* capacitor blocks them at dc, where a short would let the operating point
* fall to the state with the outputs and the input pair at 0 V. Both are
* switched in only for the reset-phase .op and .ac.
rbridgep resn    bridgep    1e15
rbridgen resp    bridgen    1e15
cbridgep bridgep xamp.sump  1e-18
cbridgen bridgen xamp.sumn  1e-18

iinjsp  0  xamp.sump  dc 0 ac 0
iinjsn  0  xamp.sumn  dc 0 ac 0
iinjop  0  resp       dc 0 ac 0
iinjon  0  resn       dc 0 ac 0
iinjc   0  xamp.ctrl  dc 0 ac 0

* The transient starts with the CMFB sense capacitors charged as in
* operation, because at dc they are open and the outputs would start railed
.ic v(resp)=0.9 v(resn)=0.9 v(xamp.ctrl)=0.64

* Start the operating points away from the dead state at 0 V
.nodeset v(resp)=0.9 v(resn)=0.9 v(xamp.sump)=0.9 v(xamp.sumn)=0.9
+ v(xamp.ctrl)=0.62 v(xamp.v1p)=1.18 v(xamp.v1n)=1.18

* Replicas of the MIM units: Cf is 8 of the 3.8 um unit, each sense
* capacitor 1, and each refresh capacitor one 2.6 um unit
xunit   unit     0  sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xrefr   refr     0  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
vunit   unit     0  0
vrefr   refr     0  0

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
save v(resp) v(resn) v(xamp.sump) v(xamp.sumn) v(xamp.ctrl) v(vdd)
tran 2n 16u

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

* Frequency once, then each loop gain's magnitude and phase, with names
set wr_singlescale
set wr_vecnames

* A margin that cannot be measured stays at -999
set pm_amp = -999
set pm_rst = -999
set pm_rsta = -999
set cpm_amp = -999
set cpm_rst = -999
set cpm_rsta = -999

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
  let cu = @c.xunit.c1[capacitance]
  set cu = "$&cu"
  let cr = @c.xrefr.c1[capacitance]
  set cr = "$&cr"
  let sump = v(xamp.sump)
  let ctl = v(xamp.ctrl)
  echo "op $phase: summing node $&sump V, ctrl $&ctl V, output cm $&ocm V"

  * Differential injections
  alter iinjsp acmag = 1
  alter iinjsn acmag = -1
  ac dec 20 10 1g
  let sum = v(xamp.sump)
  let out = v(resn)
  set dm_s = $curplot
  alter iinjsp acmag = 0
  alter iinjsn acmag = 0
  alter iinjon acmag = 1
  alter iinjop acmag = -1
  ac dec 20 10 1g
  let sum = v(xamp.sump)
  set dm_o = $curplot
  alter iinjon acmag = 0
  alter iinjop acmag = 0

  * Common-mode injections
  alter iinjc acmag = 1
  ac dec 20 10 1g
  let ctl = v(xamp.ctrl)
  let ocm = (v(resp) + v(resn))/2
  set cm_s = $curplot
  alter iinjc acmag = 0
  alter iinjop acmag = 0.5
  alter iinjon acmag = 0.5
  ac dec 20 10 1g
  let ctl = v(xamp.ctrl)
  set cm_o = $curplot
  alter iinjop acmag = 0
  alter iinjon acmag = 0

  * Loop gain T from 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
  let s = 2*pi*frequency*j(1)
  if $phase = 1
    let ydm = s*8*$cu
  else
    let ydm = s*8*$cu + 1/(5k + 1/s)
  end
  if $phase = 3
    let ycm = s*2*($cu + $cr)
  else
    let ycm = s*2*$cu
  end
  let a = ydm*({$dm_s}.sum - {$dm_o}.sum)
  let ir = ydm*({$dm_s}.sum - {$dm_s}.out)
  let tv = (1 - a)/a
  let ti = ir/(1 - ir)
  let tdm = (tv*ti - 1)/(tv + ti + 2)
  let a = ycm*({$cm_s}.ctl - {$cm_o}.ctl)
  let ir = ycm*({$cm_s}.ctl - {$cm_s}.ocm)
  let tv = (1 - a)/a
  let ti = ir/(1 - ir)
  let tcm = (tv*ti - 1)/(tv + ti + 2)

  let dm_mag = mag(tdm)
  let dm_ph = 180/pi*ph(tdm)
  let cm_mag = mag(tcm)
  let cm_ph = 180/pi*ph(tcm)
  meas ac dm_fu when dm_mag=1 fall=1
  meas ac dm_phu find dm_ph at=dm_fu
  meas ac cm_fu when cm_mag=1 fall=1
  meas ac cm_phu find cm_ph at=cm_fu
  let pm = 180 + dm_phu
  let cpm = 180 + cm_phu

  * Loop gains for the datasheet plot
  wrdata loop_gain_{$phase}.txt dm_mag dm_ph cm_mag cm_ph

  if $phase = 1
    set pm_amp = "$&pm"
    set cpm_amp = "$&cpm"
    set fu_amp = "$&dm_fu"
    set cfu_amp = "$&cm_fu"
  end
  if $phase = 2
    set pm_rst = "$&pm"
    set cpm_rst = "$&cpm"
    set fu_rst = "$&dm_fu"
    set cfu_rst = "$&cm_fu"
  end
  if $phase = 3
    set pm_rsta = "$&pm"
    set cpm_rsta = "$&cpm"
    set fu_rsta = "$&dm_fu"
    set cfu_rsta = "$&cm_fu"
  end
end

* Reset is the worse of its two CMFB phases
let t = $pm_rst
if $pm_rsta < $pm_rst
  let t = $pm_rsta
end
set pm_reset = "$&t"
let t = $cpm_rst
if $cpm_rsta < $cpm_rst
  let t = $cpm_rsta
end
set cpm_reset = "$&t"

echo "pm_amp_deg = $pm_amp"
echo "pm_rst_deg = $pm_reset"
echo "cm_pm_amp_deg = $cpm_amp"
echo "cm_pm_rst_deg = $cpm_reset"
echo "pm_rst_cmfb2_deg = $pm_rst"
echo "pm_rst_cmfb1_deg = $pm_rsta"
echo "cm_pm_rst_cmfb2_deg = $cpm_rst"
echo "cm_pm_rst_cmfb1_deg = $cpm_rsta"
echo "ugb_amp_hz = $fu_amp"
echo "ugb_rst_hz = $fu_rst"
echo "cm_ugb_amp_hz = $cfu_amp"
echo "cm_ugb_rst_cmfb2_hz = $cfu_rst"
echo "cm_ugb_rst_cmfb1_hz = $cfu_rsta"

* Worse of the two phases
let pm = $pm_amp
if $pm_reset < $pm_amp
  let pm = $pm_reset
end
let cpm = $cpm_amp
if $cpm_reset < $cpm_amp
  let cpm = $cpm_reset
end
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cpm"
.endc

.end
