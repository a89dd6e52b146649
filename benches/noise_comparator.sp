comparator input-referred noise estimate at stage-2 loading

* ----------------------------------------------------------------------------
* noise_comparator.sp : comparator input-referred noise estimate
* ----------------------------------------------------------------------------

.include spice/comparator.spice

.param vcm = 0.9

* supply and clock
vdd     vdd      0        {vdd}
vclk    clk_src  0        pulse(0 {vdd} 1u 2n 2n 498n 1u)
rclk    clk_src  clk      50

* inputs
* vid carries the small-signal input for .noise. It is zero in the transient.
vcm_src cm       0        {vcm}
vid     cm_p     cm       dc 0 ac 1
rsrc_p  cm_p     inp      50
rsrc_n  cm       inn      50

* stage-2 top plates
xplate_p inp     0        sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xplate_n inn     0        sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* device under test
xdut    inp inn clk outp outn vdd 0 comparator
cload_p outp     0        2f
cload_n outn     0        2f

* integration-phase ties
* Open (1 Tohm) in the transient. For .noise they hold the pair's drains,
* common source and the latch outputs at the voltages found half way through
* the integration, so the latch cannot regenerate at the operating point. The
* drain ties are 1 ohm and noiseless, so the differential drain voltage reads
* the pair's current noise.
vtie_dp tie_dp   0        0
vtie_dn tie_dn   0        0
vtie_tl tie_tl   0        0
vtie_oa tie_oa   0        0
vtie_ob tie_ob   0        0
rtie_dp tie_dp   xdut.dp   1e12 noisy=0
rtie_dn tie_dn   xdut.dn   1e12 noisy=0
rtie_tl tie_tl   xdut.tail 1e12 noisy=0
rtie_oa tie_oa   xdut.oa   1e12 noisy=0
rtie_ob tie_ob   xdut.ob   1e12 noisy=0

.control
save v(xdut.clki) v(xdut.dp) v(xdut.dn) v(xdut.tail) v(xdut.oa) v(xdut.ob) v(vdd)

* --------------------------------------------------------------------------
* Integration time and bias from the transient
* --------------------------------------------------------------------------
* Integration runs from the internal clock edge until the drains have fallen
* by one nfet threshold (0.45 V below vdd), where the cross-coupled nfets take
* over. The bias is the average over that window.
* Steps of up to 0.2 ns, set by the truncation error at the edges, read
* tint_ns 1.434 and comp_noise_uv 389.05 against 1.435 and 389.65 with the
* 0.02 ns cap, in 3.5 CPU s rather than 26 (scratch runs, tt, 85 C).
tran 0.02n 2.02u 0 0.2n
let vsupply = v(vdd)[0]
let vend = vsupply - 0.45
let vhalf = vsupply / 2
meas tran tstart when v(xdut.clki)=vhalf rise=2
meas tran tend when v(xdut.dp)=vend fall=1 td=2u
let tint = tend - tstart
let tint_ns = tint * 1e9
meas tran bias_dp avg v(xdut.dp) from=tstart to=tend
meas tran bias_dn avg v(xdut.dn) from=tstart to=tend
meas tran bias_tl avg v(xdut.tail) from=tstart to=tend
meas tran bias_oa avg v(xdut.oa) from=tstart to=tend
meas tran bias_ob avg v(xdut.ob) from=tstart to=tend
set integration = "$&tint"
echo "tint_ns = $&tint_ns"

* --------------------------------------------------------------------------
* Noise of the pair at that bias
* --------------------------------------------------------------------------
alter vtie_dp dc = $&bias_dp
alter vtie_dn dc = $&bias_dn
alter vtie_tl dc = $&bias_tl
alter vtie_oa dc = $&bias_oa
alter vtie_ob dc = $&bias_ob
alter rtie_dp = 1
alter rtie_dn = 1
alter rtie_tl = 1m
alter rtie_oa = 1m
alter rtie_ob = 1m
let vclk_high = vsupply
alter @vclk[pulse] = [ $&vclk_high $&vclk_high 0 2n 2n 1 2 ]
save all
noise v(xdut.dp, xdut.dn) vid dec 20 100 100g

* The integration window weights the input-referred density by
* sinc^2(pi f tint). This is an estimate, because ngspice has no noise
* analysis of a clocked circuit.
setplot noise1
let f = frequency
let x = pi * f * $integration
let weight = (sin(x) / x) ^ 2
let density = inoise_spectrum ^ 2 * weight
let variance = integ(density)
let comp_noise_uv = sqrt(variance[length(variance) - 1]) * 1e6
echo "comp_noise_uv = $&comp_noise_uv"
.endc

.end
