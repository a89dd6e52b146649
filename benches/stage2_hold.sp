Stage-2 hold: top-plate drift while the SAR sets the sub-array bits
* ----------------------------------------------------------------------------
* stage2_hold.sp : stage-2 top-plate drift over the decision cycles
* ----------------------------------------------------------------------------

.include spice/comparator.spice
.include spice/sar_dac2.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vvdd    vdd      0  {vdd}
vvrefp  vrefp_s  0  1.45
vvrefn  vrefn_s  0  0.35
vvcm    vcm_s    0  0.9
rrefp   vrefp_s  vrefp  50
rrefn   vrefn_s  vrefn  50
rvcm    vcm_s    vcm    50

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Clear until 2 us at mid code, as the logic leaves it, then bits 5 to 0 set
* one a cycle from 3 us. S2 stays open, so the top plates hold no residue,
* and the comparator stays in reset, so that only leakage moves the plates.

.param edge = 2n

vclear  clear_s  0  pulse({vdd} 0 2u {edge} {edge} 1 2)
vbit5   bit5_s   0  pulse(0 {vdd} 3u {edge} {edge} 1 2)
vbit4   bit4_s   0  pulse(0 {vdd} 4u {edge} {edge} 1 2)
vbit3   bit3_s   0  pulse(0 {vdd} 5u {edge} {edge} 1 2)
vbit2   bit2_s   0  pulse(0 {vdd} 6u {edge} {edge} 1 2)
vbit1   bit1_s   0  pulse(0 {vdd} 7u {edge} {edge} 1 2)
vbit0   bit0_s   0  pulse(0 {vdd} 8u {edge} {edge} 1 2)
rclear  clear_s  clear  50
rbit5   bit5_s   bit5   50
rbit4   bit4_s   bit4   50
rbit3   bit3_s   bit3   50
rbit2   bit2_s   bit2   50
rbit1   bit1_s   bit1   50
rbit0   bit0_s   bit0   50
rlow    low      0      50

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* S2's far side sits at vcm, where the amplifier's outputs rest in its reset.

xdac2   vcm vcm topp topn low clear vdd bit5 bit4 bit3 bit2 bit1 bit0
+       vrefp vrefn vcm vdd 0 sar_dac2
xcomp2  topp topn low cmp2p cmp2n vdd 0 comparator

* The bridge nodes start at vcm, 0.55 V from the references that the clear
* takes them to, and the clear must remove that before it ends at 2 us
.ic v(xdac2.subp)=0.9 v(xdac2.subn)=0.9

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------
* Each cycle's drift is read from 50 ns after its bit is set to 10 ns before
* the next, in units of the stage-2 LSB at the top plates, which is a 32nd
* of bit 5's step in the same run.

.control
save v(topp) v(topn) v(xdac2.subp) v(xdac2.subn) v(vrefp) v(vrefn)
tran 20n 9u 0 20n
let cleared = abs(v(xdac2.subp) - v(vrefp)) + abs(v(xdac2.subn) - v(vrefn))
meas tran clear_error find cleared at=1.99u
let clear_error_mv = clear_error * 1000
let held = v(topp) - v(topn)
meas tran before5 find held at=2.99u
meas tran after5  find held at=3.05u
let lsb = abs(after5 - before5) / 32
let drifts = vector(6)
let total = 0
let k = 0
while k < 6
  let t_from = 3.05e-6 + k*1e-6
  let t_to = 3.99e-6 + k*1e-6
  meas tran held_from find held at=$&t_from
  meas tran held_to   find held at=$&t_to
  let drifts[k] = (held_to - held_from) / lsb
  let total = total + drifts[k]
  let k = k + 1
end
let worst = vecmax(abs(drifts))
let total_size = abs(total)
let lsb_mv = lsb * 1000
meas tran subp_low  min v(xdac2.subp) from=2.05u to=9u
meas tran subp_high max v(xdac2.subp) from=2.05u to=9u
meas tran subn_low  min v(xdac2.subn) from=2.05u to=9u
meas tran subn_high max v(xdac2.subn) from=2.05u to=9u
echo "clear_error_mv = $&clear_error_mv"
echo "lsb2_mv = $&lsb_mv"
echo cycle_drift_lsb = $&drifts
echo "subp_range_v = $&subp_low $&subp_high"
echo "subn_range_v = $&subn_low $&subn_high"
echo "drift_lsb = $&worst"
echo "drift_total_lsb = $&total_size"
.endc

.end
