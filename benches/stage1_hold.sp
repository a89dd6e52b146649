Stage-1 sample and hold: top-plate residue after sampling, DAC step and hold
* ----------------------------------------------------------------------------
* stage1_hold.sp : stage-1 sampling, DAC step and hold droop
* ----------------------------------------------------------------------------

.include spice/bootstrap_switch.spice
.include spice/sar_dac1.spice
.include spice/comparator.spice

* ----------------------------------------------------------------------------
* Level and stage-1 code
* ----------------------------------------------------------------------------
* code is the number of units switched to vrefn on the P side, 32 at mid
* code, set near the level so the residue stays within one LSB1.

.param vin    = 0.0
.param code   = 32
.param vin_cm = 0.85
.param segs   = {floor(code/8)}
.param rest   = {code - 8*floor(code/8)}

* ----------------------------------------------------------------------------
* Supplies, references and input
* ----------------------------------------------------------------------------

vvdd    vdd      0  {vdd}
vvrefp  vrefp_s  0  1.45
vvrefn  vrefn_s  0  0.35
rrefp   vrefp_s  vrefp  50
rrefn   vrefn_s  vrefn  50

vinp_s  inp_s    0  {vin_cm + vin/2}
vinn_s  inn_s    0  {vin_cm - vin/2}
rinp    inp_s    vinp   1k
rinn    inn_s    vinn   1k
cinp    vinp     0      5p
cinn    vinn     0      5p

* ----------------------------------------------------------------------------
* Track from 0.5 us to 3.5 us, then the DAC steps from mid code at 4 us
* ----------------------------------------------------------------------------

vtrack  track_s  0  pulse(0 {vdd} 0.5u 2n 2n 3u 1)
rtrack  track_s  track  50
rlow    low      0      50

vseg0   seg0_s   0  pulse({vdd} {vdd*(segs > 0)} 4u 2n 2n 1 2)
vseg1   seg1_s   0  pulse({vdd} {vdd*(segs > 1)} 4u 2n 2n 1 2)
vseg2   seg2_s   0  pulse({vdd} {vdd*(segs > 2)} 4u 2n 2n 1 2)
vseg3   seg3_s   0  pulse({vdd} {vdd*(segs > 3)} 4u 2n 2n 1 2)
vseg4   seg4_s   0  pulse(0 {vdd*(segs > 4)} 4u 2n 2n 1 2)
vseg5   seg5_s   0  pulse(0 {vdd*(segs > 5)} 4u 2n 2n 1 2)
vseg6   seg6_s   0  pulse(0 {vdd*(segs > 6)} 4u 2n 2n 1 2)
vbin1   bin1_s   0  pulse(0 {vdd*(rest - 2*floor(rest/2))} 4u 2n 2n 1 2)
vbin2   bin2_s   0  pulse(0 {vdd*(floor(rest/2) - 2*floor(rest/4))} 4u 2n 2n 1 2)
vbin4   bin4_s   0  pulse(0 {vdd*floor(rest/4)} 4u 2n 2n 1 2)
rseg0   seg0_s   seg0   50
rseg1   seg1_s   seg1   50
rseg2   seg2_s   seg2   50
rseg3   seg3_s   seg3   50
rseg4   seg4_s   seg4   50
rseg5   seg5_s   seg5   50
rseg6   seg6_s   seg6   50
rbin1   bin1_s   bin1   50
rbin2   bin2_s   bin2   50
rbin4   bin4_s   bin4   50

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xswp    vinp top1p track vdd 0 bootstrap_switch
xswn    vinn top1n track vdd 0 bootstrap_switch
xdac1   top1p top1n low bin4 bin2 bin1 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+       vrefp vrefn vdd 0 sar_dac1
xcomp1  top1p top1n low cmp1p cmp1n vdd 0 comparator wpair=32 wlatch=4 llatch=1

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------
* The residue is read at mid code just after sampling, after the DAC step,
* and 6.5 us after sampling, when the amplifier would take it.

.control
save v(top1p) v(top1n) v(vinp) v(vinn)
let levels = vector(8)
let codes = vector(8)
let levels[0] = -0.993994
let levels[1] = -0.60140
let levels[2] = -0.36312
let levels[3] = -0.09456
let levels[4] =  0.12614
let levels[5] =  0.39274
let levels[6] =  0.63298
let levels[7] =  0.996240
let codes[0] = 2
let codes[1] = 14
let codes[2] = 21
let codes[3] = 29
let codes[4] = 36
let codes[5] = 44
let codes[6] = 51
let codes[7] = 62
let k = 0
while k < 8
  let vnow = levels[k]
  let cnow = codes[k]
  alterparam vin = $&vnow
  alterparam code = $&cnow
  reset
  tran 20n 10u 0 20n
  let residue = v(top1p) - v(top1n)
  meas tran held  find residue at=3.9u
  meas tran step  find residue at=5u
  meas tran late  find residue at=10u
  echo "level_$&k = $&vnow $&cnow $&held $&step $&late"
  let k = k + 1
end
.endc

.end
