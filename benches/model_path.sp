Stage-1 transfer, residue amplifier and stage-2 step for the model
* ----------------------------------------------------------------------------
* model_path.sp : the converter's path at five levels, for the model
* ----------------------------------------------------------------------------

.include spice/bootstrap_switch.spice
.include spice/sar_dac1.spice
.include spice/residue_phases.spice
.include spice/residue_amp.spice
.include spice/comparator.spice
.include spice/sar_dac2.spice

.param vin_cm = 0.85
.param charge = 10f

* ----------------------------------------------------------------------------
* Supplies, references, bias and input
* ----------------------------------------------------------------------------

vvdd    vdd      0  {vdd}
vvrefp  vrefp_s  0  1.45
vvrefn  vrefn_s  0  0.35
vvcm    vcm_s    0  0.9
rrefp   vrefp_s  vrefp  50
rrefn   vrefn_s  vrefn  50
rvcm    vcm_s    vcm    50
ibias   vdd      ibias  1u

* Source of 1 kohm with 5 pF a side, as the levels bench drives the
* converter. Against 50 ohm it moved the plates at +-0.99 V by 55 uV.
vinp_s  inp_s    0  {vin_cm}
vinn_s  inn_s    0  {vin_cm}
rinp    inp_s    vinp   1k
rinn    inn_s    vinn   1k
cinp    vinp     0      5p
cinn    vinn     0      5p

* ----------------------------------------------------------------------------
* Phases of one run
* ----------------------------------------------------------------------------
* The control section sets the level and the codes of each run.
*
*   0.1 to 1 us     track, stage-1 array at mid code with the half unit in
*   1.2 us          stage-1 array to code, half unit in          read 1.6 us
*   1.7 us          half unit out                                read 2.1 us
*   2.2 us          one segment moved (code_step)                read 2.28 us
*   2.3 to 2.5 us   10 fC into each P plate and out of each N
*                   plate of both stages                         read 2.6 us
*   2.7 us          stage-1 array back to code                   read 3.05 us
*   3.0 us          Cf reset released
*   3.1 us          S1 and S2 close                              read 4.1, 6.1 us
*   6.15 us         S2 opens                                     read 6.25 us
*   6.3 us          stage-2 MSB from 1 to 0                      read 6.45 us
*
* Stage 2 is cleared until 0.5 us. The CMFB rests with cmfb2 high, as it
* does through an amplification, and starts from its operating charge.

vtrack  track_s  0  pulse(0 {vdd} 0.1u 2n 2n 0.9u 1)
vhalf   half_s   0  pwl(0 {vdd} 1.7u {vdd} 1.702u 0)
vclear  clear_s  0  pwl(0 {vdd} 0.5u {vdd} 0.502u 0)
vrst    rst_s    0  pwl(0 {vdd} 3u {vdd} 3.002u 0)
vamp    amp_s    0  pwl(0 0 3.1u 0 3.102u {vdd})
vsample sample_s 0  pwl(0 0 3.1u 0 3.102u {vdd} 6.15u {vdd} 6.152u 0)
vmsb2   msb2_s   0  pwl(0 {vdd} 6.3u {vdd} 6.302u 0)
rtrack  track_s  track   50
rhalf   half_s   half    50
rclear  clear_s  clear   50
rrst    rst_s    rst     50
ramp    amp_s    amp     50
rsample sample_s sample  50
rmsb2   msb2_s   msb2    50

* Stage-1 controls as 0 or 1 from the control section, which rewrites the
* levels of each line for every run: mid code, code, code_step, code
vseg0   seg0_s   0  pwl(0 0 1.2u 0 1.202u 0 2.2u 0 2.202u 0 2.7u 0 2.702u 0)
vseg1   seg1_s   0  pwl(0 0 1.2u 0 1.202u 0 2.2u 0 2.202u 0 2.7u 0 2.702u 0)
vseg2   seg2_s   0  pwl(0 0 1.2u 0 1.202u 0 2.2u 0 2.202u 0 2.7u 0 2.702u 0)
vseg3   seg3_s   0  pwl(0 0 1.2u 0 1.202u 0 2.2u 0 2.202u 0 2.7u 0 2.702u 0)
vseg4   seg4_s   0  pwl(0 0 1.2u 0 1.202u 0 2.2u 0 2.202u 0 2.7u 0 2.702u 0)
vseg5   seg5_s   0  pwl(0 0 1.2u 0 1.202u 0 2.2u 0 2.202u 0 2.7u 0 2.702u 0)
vseg6   seg6_s   0  pwl(0 0 1.2u 0 1.202u 0 2.2u 0 2.202u 0 2.7u 0 2.702u 0)
vbin1   bin1_s   0  pwl(0 0 1.2u 0 1.202u 0 2.2u 0 2.202u 0 2.7u 0 2.702u 0)
vbin2   bin2_s   0  pwl(0 0 1.2u 0 1.202u 0 2.2u 0 2.202u 0 2.7u 0 2.702u 0)
vbin4   bin4_s   0  pwl(0 0 1.2u 0 1.202u 0 2.2u 0 2.202u 0 2.7u 0 2.702u 0)
eseg0   seg0     0  seg0_s  0  {vdd}
eseg1   seg1     0  seg1_s  0  {vdd}
eseg2   seg2     0  seg2_s  0  {vdd}
eseg3   seg3     0  seg3_s  0  {vdd}
eseg4   seg4     0  seg4_s  0  {vdd}
eseg5   seg5     0  seg5_s  0  {vdd}
eseg6   seg6     0  seg6_s  0  {vdd}
ebin1   bin1     0  bin1_s  0  {vdd}
ebin2   bin2     0  bin2_s  0  {vdd}
ebin4   bin4     0  bin4_s  0  {vdd}

iq1p    0        top1p  pulse(0 {charge/0.2u} 2.3u 10n 10n {0.2u-10n} 1 1)
iq1n    top1n    0      pulse(0 {charge/0.2u} 2.3u 10n 10n {0.2u-10n} 1 1)
iq2p    0        top2p  pulse(0 {charge/0.2u} 2.3u 10n 10n {0.2u-10n} 1 1)
iq2n    top2n    0      pulse(0 {charge/0.2u} 2.3u 10n 10n {0.2u-10n} 1 1)

vhigh   high_s   0  {vdd}
rhigh   high_s   high   50
rlow    low      0      50

* ----------------------------------------------------------------------------
* Converter blocks
* ----------------------------------------------------------------------------

xswp    vinp top1p track vdd 0 bootstrap_switch
xswn    vinn top1n track vdd 0 bootstrap_switch
xdac1   top1p top1n half bin4 bin2 bin1 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+       vrefp vrefn vdd 0 sar_dac1
xcomp1  top1p top1n low cmp1p cmp1n vdd 0 comparator wpair=32 wlatch=4 llatch=1
xphases amp rst high low high ampi ampb rsti rstib pre preb
+       phia phiab phib phibb vdd 0 residue_phases
xamp    top1p top1n resp resn vcm ibias ampi ampb rsti rstib pre preb
+       phia phiab phib phibb vdd 0 residue_amp
xdac2   resp resn top2p top2n sample clear msb2 low low low low low low
+       vrefp vrefn vcm vdd 0 sar_dac2
xcomp2  top2p top2n low cmp2p cmp2n vdd 0 comparator

cload1p cmp1p    0  2f
cload1n cmp1n    0  2f
cload2p cmp2p    0  2f
cload2n cmp2n    0  2f

* The CMFB sense capacitors start charged as in operation, because at dc
* they are open and the outputs would start railed
.ic v(resp)=0.9 v(resn)=0.9 v(xamp.ctrl)=0.64
.nodeset v(xamp.v1p)=1.18 v(xamp.v1n)=1.18

* ----------------------------------------------------------------------------
* Comparators for the offset search
* ----------------------------------------------------------------------------
* Each copy sits on plates of its stage's size, fed through 10 kohm so that
* the plates float for the few ns of a decision. The control section sets
* the differential input before each run, and the decision is taken at the
* clock edge at 1.2 us and read at 1.45 us.

vclk    clk_s    0  pulse(0 {vdd} 1.2u 2n 2n 0.5u 1u 1)
rclk    clk_s    clk    50

vofs1p  ofs1p_s  0  0.9
vofs1n  ofs1n_s  0  0.9
vofs2p  ofs2p_s  0  0.9
vofs2n  ofs2n_s  0  0.9
rofs1p  ofs1p_s  ofs1p  10k
rofs1n  ofs1n_s  ofs1n  10k
rofs2p  ofs2p_s  ofs2p  10k
rofs2n  ofs2n_s  ofs2n  10k
xplate1p ofs1p   0  sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xplate1n ofs1n   0  sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xplate2p ofs2p   0  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xplate2n ofs2n   0  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xofs1   ofs1p ofs1n clk dec1p dec1n vdd 0 comparator wpair=32 wlatch=4 llatch=1
xofs2   ofs2p ofs2n clk dec2p dec2n vdd 0 comparator
cload3p dec1p    0  2f
cload3n dec1n    0  2f
cload4p dec2p    0  2f
cload4n dec2n    0  2f

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
* Bypass moved the stage-1 reads by under 20 uV and the steps by 0.004 %
* against a run without it, and saved about a third of the time.
option method=gear klu bypass=1
save v(top1p) v(top1n) v(top2p) v(top2n) v(resp) v(resn)
+ v(dec1p) v(dec1n) v(dec2p) v(dec2n)

* --------------------------------------------------------------------------
* Five levels, with one step of each comparator search a run
* --------------------------------------------------------------------------
* Each code leaves a residue within one LSB1 of zero at spans of 2.0 to
* 2.2 Vpp, so every stage-1 read is taken where the plates take each step
* at the same voltage. The residues spread over both signs for the gain.
* Each search halves +-5 mV five times. Search bounds are shell variables,
* because each transient opens a new plot and vectors stay in their own.

set levels = ( -0.99 -0.5 0 0.5 0.99 )
set codes = ( 1 17 32 46 61 )
set low1 = -5e-3
set high1 = 5e-3
set low2 = -5e-3
set high2 = 5e-3
set turns1 = 0
set turns2 = 0
set k = 0

foreach level $levels
  let c = $codes[1]
  shift codes
  let c_step = c - 8
  if c lt 8
    let c_step = c + 8
  end
  set code_now = "$&c"
  set code_then = "$&c_step"
  let side = 0.85 + $level/2
  alter vinp_s dc = $&side
  let side = 0.85 - $level/2
  alter vinn_s dc = $&side

  * one line at a time: ngspice reads $name[...] as an index of name
  let segments_now = floor(c/8)
  let segments_then = floor(c_step/8)
  let now = segments_now gt 0
  let then = segments_then gt 0
  alter @vseg0[pwl] = [ 0 1 1.2e-6 1 1.202e-6 $&now 2.2e-6 $&now 2.202e-6 $&then 2.7e-6 $&then 2.702e-6 $&now ]
  let now = segments_now gt 1
  let then = segments_then gt 1
  alter @vseg1[pwl] = [ 0 1 1.2e-6 1 1.202e-6 $&now 2.2e-6 $&now 2.202e-6 $&then 2.7e-6 $&then 2.702e-6 $&now ]
  let now = segments_now gt 2
  let then = segments_then gt 2
  alter @vseg2[pwl] = [ 0 1 1.2e-6 1 1.202e-6 $&now 2.2e-6 $&now 2.202e-6 $&then 2.7e-6 $&then 2.702e-6 $&now ]
  let now = segments_now gt 3
  let then = segments_then gt 3
  alter @vseg3[pwl] = [ 0 1 1.2e-6 1 1.202e-6 $&now 2.2e-6 $&now 2.202e-6 $&then 2.7e-6 $&then 2.702e-6 $&now ]
  let now = segments_now gt 4
  let then = segments_then gt 4
  alter @vseg4[pwl] = [ 0 0 1.2e-6 0 1.202e-6 $&now 2.2e-6 $&now 2.202e-6 $&then 2.7e-6 $&then 2.702e-6 $&now ]
  let now = segments_now gt 5
  let then = segments_then gt 5
  alter @vseg5[pwl] = [ 0 0 1.2e-6 0 1.202e-6 $&now 2.2e-6 $&now 2.202e-6 $&then 2.7e-6 $&then 2.702e-6 $&now ]
  let now = segments_now gt 6
  let then = segments_then gt 6
  alter @vseg6[pwl] = [ 0 0 1.2e-6 0 1.202e-6 $&now 2.2e-6 $&now 2.202e-6 $&then 2.7e-6 $&then 2.702e-6 $&now ]
  let now = floor(c/1) - 2*floor(c/2)
  let then = floor(c_step/1) - 2*floor(c_step/2)
  alter @vbin1[pwl] = [ 0 0 1.2e-6 0 1.202e-6 $&now 2.2e-6 $&now 2.202e-6 $&then 2.7e-6 $&then 2.702e-6 $&now ]
  let now = floor(c/2) - 2*floor(c/4)
  let then = floor(c_step/2) - 2*floor(c_step/4)
  alter @vbin2[pwl] = [ 0 0 1.2e-6 0 1.202e-6 $&now 2.2e-6 $&now 2.202e-6 $&then 2.7e-6 $&then 2.702e-6 $&now ]
  let now = floor(c/4) - 2*floor(c/8)
  let then = floor(c_step/4) - 2*floor(c_step/8)
  alter @vbin4[pwl] = [ 0 0 1.2e-6 0 1.202e-6 $&now 2.2e-6 $&now 2.202e-6 $&then 2.7e-6 $&then 2.702e-6 $&now ]

  let try1 = ($low1 + $high1)/2
  let try2 = ($low2 + $high2)/2
  set try1 = "$&try1"
  set try2 = "$&try2"
  let side = 0.9 + try1/2
  alter vofs1p dc = $&side
  let side = 0.9 - try1/2
  alter vofs1n dc = $&side
  let side = 0.9 + try2/2
  alter vofs2p dc = $&side
  let side = 0.9 - try2/2
  alter vofs2n dc = $&side

  tran 10n 6.5u 0 100n
  let v1 = v(top1p) - v(top1n)
  let v2 = v(top2p) - v(top2n)
  let ocm = (v(resp) + v(resn))/2
  meas tran held find v1 at=1.6u
  meas tran released find v1 at=2.1u
  meas tran stepped find v1 at=2.28u
  meas tran injected1 find v1 at=2.6u
  meas tran before2 find v2 at=2.28u
  meas tran injected2 find v2 at=2.6u
  meas tran residue find v1 at=3.05u
  meas tran out_early find v2 at=4.1u
  meas tran out_late find v2 at=6.1u
  meas tran out_cm find ocm at=6.1u
  meas tran held2 find v2 at=6.25u
  meas tran stepped2 find v2 at=6.45u
  meas tran d1p find v(dec1p) at=1.45u
  meas tran d1n find v(dec1n) at=1.45u
  meas tran d2p find v(dec2p) at=1.45u
  meas tran d2n find v(dec2n) at=1.45u
  let unit_step = (stepped - released)/($code_now - $code_then)
  let plate1 = 2*10e-15/(injected1 - stepped)
  let plate2 = 2*10e-15/(injected2 - before2)
  let step2 = stepped2 - held2
  echo "level_$k = $level"
  echo "code_$k = $code_now"
  echo "held_$k = $&held"
  echo "released_$k = $&released"
  echo "step_$k = $&unit_step"
  echo "plate1_f_$k = $&plate1"
  echo "plate2_f_$k = $&plate2"
  echo "residue_$k = $&residue"
  echo "out_early_$k = $&out_early"
  echo "out_late_$k = $&out_late"
  echo "out_cm_$k = $&out_cm"
  echo "msb2_step_$k = $&step2"

  if d1p > d1n
    set high1 = $try1
    let turn = $turns1 + 1
    set turns1 = "$&turn"
  else
    set low1 = $try1
  end
  if d2p > d2n
    set high2 = $try2
    let turn = $turns2 + 1
    set turns2 = "$&turn"
  else
    set low2 = $try2
  end
  let next = $k + 1
  set k = "$&next"
end

* A search that never turned one way left its threshold outside +-5 mV and
* prints no figure
let offset1 = ($low1 + $high1)/2
let offset2 = ($low2 + $high2)/2
if $turns1 > 0 & $turns1 < 5
  echo "comparator1_offset_v = $&offset1"
end
if $turns2 > 0 & $turns2 < 5
  echo "comparator2_offset_v = $&offset2"
end
.endc

.end
