* Fretta whole ADC: eight DC levels, start-up and power
* ----------------------------------------------------------------------------
* levels.sp : whole ADC converting eight DC levels
* ----------------------------------------------------------------------------

.include spice/bootstrap_switch.spice
.include spice/sar_dac1.spice
.include spice/residue_phases.spice
.include spice/residue_amp.spice
.include spice/comparator.spice
.include spice/sar_dac2.spice
.include spice/fretta_analog.spice
.include spice/fretta_logic.spice

* ----------------------------------------------------------------------------
* Levels, in the order converted
* ----------------------------------------------------------------------------
* vin1 to vin8 are converted in that order after the start-up conversion,
* which repeats vin1. fretta/levels.py can set another eight and vin_cm.
* The deck's own set takes them as L4, L1, L8, L5, L2, L7, L3 and L6.
* The end levels sit within 0.6 % of full scale, so that a converter whose
* range falls short of 2 Vpp saturates there and fails the endpoint fit.
* L4 and L5 sit half an LSB either side of 0 V, where stage 1 decides
* between D1 = 31 and 32 whatever the span. Their residues sit at the edge
* of the half-LSB1 range, and a stage-1 offset beyond 0.25 mV either way
* takes one of them past it, so the redundancy is exercised at every corner.
* At the 2.083 Vpp span that this run measures at tt (extracted core), L1,
* L2, L3, L6, L7 and L8 read codes 93, 865, 1334, 2820, 3292 and 4007,
* which put them at D1 = 1, 13, 20, 44, 51 and 62 with stage-1 residues of
* -3, +1, +22, -28, -4 and +7 LSB (D1 = code div 64, residue = code - 64 D1
* - 32).

.param vin1 = -0.000244
.param vin2 = -0.993994
.param vin3 =  0.996240
.param vin4 =  0.000244
.param vin5 = -0.60140
.param vin6 =  0.63298
.param vin7 = -0.36312
.param vin8 =  0.39274
.param vin_cm = 0.85
.csparam vin1 = {vin1}
.csparam vin2 = {vin2}
.csparam vin3 = {vin3}
.csparam vin4 = {vin4}
.csparam vin5 = {vin5}
.csparam vin6 = {vin6}
.csparam vin7 = {vin7}
.csparam vin8 = {vin8}

* Sample k is taken at 15.5 us + 20 us k and read at 31.5 us + 20 us k
.param frame = 20u
.param first_read = 31.5u

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

* One supply a block, each with the same ramp, so that each block's power
* can be read
vswitch vdd_switch 0 pwl(0 0 10u {vdd})
vdac1   vdd_dac1   0 pwl(0 0 10u {vdd})
vcomp   vdd_comp   0 pwl(0 0 10u {vdd})
vphases vdd_phases 0 pwl(0 0 10u {vdd})
vamp    vdd_amp    0 pwl(0 0 10u {vdd})
vdac2   vdd_dac2   0 pwl(0 0 10u {vdd})
vibias  vdd_ibias  0 pwl(0 0 10u {vdd})

vvrefp  vrefp_s    0 1.45
vvrefn  vrefn_s    0 0.35
vvcm    vcm_s      0 0.9
rrefp   vrefp_s    vrefp 50
rrefn   vrefn_s    vrefn 50
rvcm    vcm_s      vcm   50

* Bias generator output: 1 uA that follows the supply ramp
ibias   vdd_ibias  ibias pwl(0 0 10u 1u)
rbias   vdd_ibias  ibias 100meg

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------

vclk   clk_s  0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk   clk_s  clk 50
vrst   rst_s  0 pwl(0 0 12.25u 0 12.252u {vdd})
rrst   rst_s  rst_n 50

* ----------------------------------------------------------------------------
* Input source, 1 kohm with 5 pF a side
* ----------------------------------------------------------------------------

.param t0 = 4u
vinp_s inp_s 0 pwl(
+ 0 {vin_cm+vin1/2}
+ {t0+2*frame} {vin_cm+vin1/2}  {t0+2*frame+2n} {vin_cm+vin2/2}
+ {t0+3*frame} {vin_cm+vin2/2}  {t0+3*frame+2n} {vin_cm+vin3/2}
+ {t0+4*frame} {vin_cm+vin3/2}  {t0+4*frame+2n} {vin_cm+vin4/2}
+ {t0+5*frame} {vin_cm+vin4/2}  {t0+5*frame+2n} {vin_cm+vin5/2}
+ {t0+6*frame} {vin_cm+vin5/2}  {t0+6*frame+2n} {vin_cm+vin6/2}
+ {t0+7*frame} {vin_cm+vin6/2}  {t0+7*frame+2n} {vin_cm+vin7/2}
+ {t0+8*frame} {vin_cm+vin7/2}  {t0+8*frame+2n} {vin_cm+vin8/2} )
vinn_s inn_s 0 pwl(
+ 0 {vin_cm-vin1/2}
+ {t0+2*frame} {vin_cm-vin1/2}  {t0+2*frame+2n} {vin_cm-vin2/2}
+ {t0+3*frame} {vin_cm-vin2/2}  {t0+3*frame+2n} {vin_cm-vin3/2}
+ {t0+4*frame} {vin_cm-vin3/2}  {t0+4*frame+2n} {vin_cm-vin4/2}
+ {t0+5*frame} {vin_cm-vin4/2}  {t0+5*frame+2n} {vin_cm-vin5/2}
+ {t0+6*frame} {vin_cm-vin5/2}  {t0+6*frame+2n} {vin_cm-vin6/2}
+ {t0+7*frame} {vin_cm-vin6/2}  {t0+7*frame+2n} {vin_cm-vin7/2}
+ {t0+8*frame} {vin_cm-vin7/2}  {t0+8*frame+2n} {vin_cm-vin8/2} )
rinp   inp_s vinp 1k
rinn   inn_s vinn 1k
cinp   vinp 0 5p
cinn   vinn 0 5p

* ----------------------------------------------------------------------------
* Converter
* ----------------------------------------------------------------------------

xlogic clk rst_n comp1 comp2 track amp rst cmfb1 cmfb2 sample clear clk1 clk2
+ ctrl1_10 ctrl1_9 ctrl1_8 ctrl1_7 ctrl1_6 ctrl1_5 ctrl1_4 ctrl1_3 ctrl1_2 ctrl1_1 ctrl1_0
+ ctrl2_6 ctrl2_5 ctrl2_4 ctrl2_3 ctrl2_2 ctrl2_1 ctrl2_0
+ dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid
+ fretta_logic

xadc vinp vinn track
+ ctrl1_10 ctrl1_9 ctrl1_8 ctrl1_7 ctrl1_6 ctrl1_5 ctrl1_4 ctrl1_3 ctrl1_2 ctrl1_1 ctrl1_0
+ clk1 comp1 amp rst rst_n cmfb1 cmfb2 sample clear
+ ctrl2_6 ctrl2_5 ctrl2_4 ctrl2_3 ctrl2_2 ctrl2_1 ctrl2_0
+ clk2 comp2 vrefp vrefn vcm ibias
+ vdd_switch vdd_dac1 vdd_comp vdd_phases vdd_amp vdd_dac2 0 fretta_analog

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.save v(dout11) v(dout10) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4)
+ v(dout3) v(dout2) v(dout1) v(dout0) v(valid) v(vdd_amp)
+ vswitch#branch vdac1#branch vcomp#branch vphases#branch vamp#branch
+ vdac2#branch vibias#branch vvrefp#branch vvrefn#branch vvcm#branch
* The 100 ns figure only caps the largest step, since the clock and control
* edges are breakpoints. At tt it gave the same codes as a 5 ns cap, with the
* power within 0.01 uW, in a third less time.
* ngspice cuts trtol from 7 to 1 when XSPICE devices are present, which
* nearly doubled the time points here. xtrtol keeps the analog default, and
* KLU factors the matrix in half the time. With both, the codes at tt and ff
* equal those with trtol = 1 and the default solver, and the power moved by
* 0.1 uW or less (levels sim, schematic). A looser xtrtol of 30 moved four
* codes at tt by one.
* Most time points fall in the 20 ns after each clock edge, where the
* comparator latches regenerate and reset, and the charge tolerance sets
* their step. An LSB is about 1 fC on the stage-1 top plates and on the
* stage-2 array, so chgtol must stay near it. Against runs with chgtol =
* 1e-15 and no bypass (and 2e-16 in three of them, which agree), 2e-14 read
* codes up to 2 apart in six of the eight runs (1.96 LSB at ss against
* 0.57), and device bypass moved a code at L4 of two mismatch samples (0.54
* LSB against 1.19). 5e-15 without bypass reads the codes of the tighter
* runs in all eight (levels, extracted core).
* The reltol of 1e-4 from the configuration's header is needed too: 2e-4
* moved codes by one in four of the eight runs, and 5e-5 reads the
* reference codes in all eight.
.option xtrtol=7 klu chgtol=5e-15
.tran 100n 192u

.control
esave none
run

* Conversions and their inputs
let read_first = 31.5e-6
let frame = 20e-6
let levels = vector(9)
let levels[0] = vin1
let levels[1] = vin1
let levels[2] = vin2
let levels[3] = vin3
let levels[4] = vin4
let levels[5] = vin5
let levels[6] = vin6
let levels[7] = vin7
let levels[8] = vin8
let vdd_now = v(vdd_amp)[length(v(vdd_amp))-1]
echo "vdd = $&vdd_now" > levels.txt
echo "conversions = 9" >> levels.txt
let k = 0
while k < 9
  let t_read = read_first + k*frame
  let vin_now = levels[k]
  meas tran b11 find v(dout11) at=$&t_read
  meas tran b10 find v(dout10) at=$&t_read
  meas tran b9 find v(dout9) at=$&t_read
  meas tran b8 find v(dout8) at=$&t_read
  meas tran b7 find v(dout7) at=$&t_read
  meas tran b6 find v(dout6) at=$&t_read
  meas tran b5 find v(dout5) at=$&t_read
  meas tran b4 find v(dout4) at=$&t_read
  meas tran b3 find v(dout3) at=$&t_read
  meas tran b2 find v(dout2) at=$&t_read
  meas tran b1 find v(dout1) at=$&t_read
  meas tran b0 find v(dout0) at=$&t_read
  meas tran vld find v(valid) at=$&t_read
  echo "vin_$&k = $&vin_now" >> levels.txt
  echo "valid_$&k = $&vld" >> levels.txt
  echo "bits_$&k = $&b11 $&b10 $&b9 $&b8 $&b7 $&b6 $&b5 $&b4 $&b3 $&b2 $&b1 $&b0" >> levels.txt
  let k = k + 1
end

* Whole conversions after the start-up one, rise 0 to rise 0
let t_from = 23e-6
let t_to = 183e-6
let window = t_to - t_from
meas tran q_switch integ i(vswitch) from=23u to=183u
meas tran q_dac1   integ i(vdac1)   from=23u to=183u
meas tran q_comp   integ i(vcomp)   from=23u to=183u
meas tran q_phases integ i(vphases) from=23u to=183u
meas tran q_amp    integ i(vamp)    from=23u to=183u
meas tran q_dac2   integ i(vdac2)   from=23u to=183u
meas tran q_ibias  integ i(vibias)  from=23u to=183u
meas tran q_vrefp  integ i(vvrefp)  from=23u to=183u
meas tran q_vrefn  integ i(vvrefn)  from=23u to=183u
meas tran q_vcm    integ i(vvcm)    from=23u to=183u
echo "window_s = $&window" >> levels.txt
echo "charge_switch = $&q_switch" >> levels.txt
echo "charge_dac1 = $&q_dac1" >> levels.txt
echo "charge_comp = $&q_comp" >> levels.txt
echo "charge_phases = $&q_phases" >> levels.txt
echo "charge_amp = $&q_amp" >> levels.txt
echo "charge_dac2 = $&q_dac2" >> levels.txt
echo "charge_ibias = $&q_ibias" >> levels.txt
echo "charge_vrefp = $&q_vrefp" >> levels.txt
echo "charge_vrefn = $&q_vrefn" >> levels.txt
echo "charge_vcm = $&q_vcm" >> levels.txt
echo "volts_switch = $&vdd_now" >> levels.txt
echo "volts_dac1 = $&vdd_now" >> levels.txt
echo "volts_comp = $&vdd_now" >> levels.txt
echo "volts_phases = $&vdd_now" >> levels.txt
echo "volts_amp = $&vdd_now" >> levels.txt
echo "volts_dac2 = $&vdd_now" >> levels.txt
echo "volts_ibias = $&vdd_now" >> levels.txt
echo "volts_vrefp = 1.45" >> levels.txt
echo "volts_vrefn = 0.35" >> levels.txt
echo "volts_vcm = 0.9" >> levels.txt
.endc

.end
