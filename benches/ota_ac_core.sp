Residue amplifier core open-loop gain between its source and load capacitors
* ----------------------------------------------------------------------------
* ota_ac_core.sp : residue amplifier core alone, open-loop gain
* ----------------------------------------------------------------------------

.include spice/residue_amp.spice

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------

vvdd    vdd      0  {vdd}
vvcm    vcm_s    0  0.9
rvcm    vcm_s    vcm    50
ibias   vdd      ibias  1u

* ----------------------------------------------------------------------------
* Source and load
* ----------------------------------------------------------------------------
* Stage-1 top plate: 64 Cu1 and its parasitics, about 2.2 pF a side, as two
* 23.3 um MIM squares (1.10 pF each at tt, scratch .op). Stage-2 top plate:
* 1 pF, plus the comparator's w = 8, l = 1 input gate taken at its full
* area, 0.07 pF, as one 23 um square (1.07 pF at tt, scratch .op). The
* bottom plates sit on ground, as the references and vcm do for ac.

xsrcp1  inp      0  sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xsrcp2  inp      0  sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xsrcn1  inn      0  sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xsrcn2  inn      0  sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
xloadp  resp     0  sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xloadn  resn     0  sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Power-on precharge with S1 closed to 1.5 us, which sets the source
* capacitors to vcm, and pre high to 1.6 us. Then the reset phase with the
* CMFB clocked to 10 us, and the amplification phase from 10.5 us. phia and
* phib leave 8 to 10 ns between them, as residue_phases does. The dc values
* are those of the amplification phase, for the operating point.

vampi   ampi_s   0  dc {vdd}  pwl(0 {vdd} 1.5u {vdd} 1.502u 0 10.5u 0 10.502u {vdd})
vampb   ampb_s   0  dc 0      pwl(0 0 1.5u 0 1.502u {vdd} 10.5u {vdd} 10.502u 0)
vrsti   rsti_s   0  dc 0      pwl(0 0 1.6u 0 1.602u {vdd} 10u {vdd} 10.002u 0)
vrstib  rstib_s  0  dc {vdd}  pwl(0 {vdd} 1.6u {vdd} 1.602u 0 10u 0 10.002u {vdd})
vpre    pre_s    0  dc 0      pwl(0 {vdd} 1.6u {vdd} 1.602u 0)
vpreb   preb_s   0  dc {vdd}  pwl(0 0 1.6u 0 1.602u {vdd})
vphia   phia_s   0  dc 0      pulse(0 {vdd} 2.01u 2n 2n 478n 1u 8)
vphiab  phiab_s  0  dc {vdd}  pulse({vdd} 0 2.01u 2n 2n 478n 1u 8)
vphib   phib_s   0  dc {vdd}  pulse({vdd} 0 2u 2n 2n 498n 1u 8)
vphibb  phibb_s  0  dc 0      pulse(0 {vdd} 2u 2n 2n 498n 1u 8)
rampi   ampi_s   ampi   50
rampb   ampb_s   ampb   50
rrsti   rsti_s   rsti   50
rrstib  rstib_s  rstib  50
rpre    pre_s    pre    50
rpreb   preb_s   preb   50
rphia   phia_s   phia   50
rphiab  phiab_s  phiab  50
rphib   phib_s   phib   50
rphibb  phibb_s  phibb  50

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xamp    inp inn resp resn vcm ibias ampi ampb rsti rstib pre preb
+       phia phiab phib phibb vdd 0 residue_amp

* ----------------------------------------------------------------------------
* Operating-point ties and test current
* ----------------------------------------------------------------------------
* The summing nodes and ctrl are held only by charge. For .op and .ac they
* are tied through 1 Gohm to the voltages found by the transient. At 85 C the
* switch leakage outweighs the 1 pA that a 1 Tohm tie can carry. The ties'
* poles stay below 2 kHz. The ctrl tie also follows the output common mode,
* as the sense capacitors do, because the CMFB loop is open at dc and a
* fixed tie would rail the outputs.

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
set num_threads=1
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

* Source and load as simulated at this corner
let t = (@c.xsrcp1.c1[capacitance] + @c.xsrcp2.c1[capacitance])*1e12
echo "source_pf = $&t"
let t = @c.xloadp.c1[capacitance]*1e12
echo "load_pf = $&t"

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
