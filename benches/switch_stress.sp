Input switch terminal voltages over track and hold, full-scale steps
* ----------------------------------------------------------------------------
* switch_stress.sp : input switch device voltages over whole cycles
* ----------------------------------------------------------------------------

.include spice/bootstrap_switch.spice
.include spice/sar_dac1.spice
.include spice/comparator.spice

* ----------------------------------------------------------------------------
* Supply, references and input
* ----------------------------------------------------------------------------
* Each side steps between its extremes at the upper input common mode, so
* every track phase starts with the top plate 1.1 V from the input, as after
* a full-scale sample at the previous edge of a tone near Nyquist.

vvdd    vdd      0  {vdd}
vvrefp  vrefp_s  0  1.45
vvrefn  vrefn_s  0  0.35
rrefp   vrefp_s  vrefp  50
rrefn   vrefn_s  vrefn  50

.param vin_cm = 0.95
.param swing  = 0.55
vinp_s  inp_s    0  pwl(0 {vin_cm-swing} 14u {vin_cm-swing} 14.002u {vin_cm+swing}
+                       34u {vin_cm+swing} 34.002u {vin_cm-swing})
vinn_s  inn_s    0  pwl(0 {vin_cm+swing} 14u {vin_cm+swing} 14.002u {vin_cm-swing}
+                       34u {vin_cm-swing} 34.002u {vin_cm+swing})
rinp    inp_s    vinp   1k
rinn    inn_s    vinn   1k
cinp    vinp     0      5p
cinn    vinn     0      5p

* ----------------------------------------------------------------------------
* Track, 12 us in each 20 us frame
* ----------------------------------------------------------------------------

vtrack  track_s  0  pulse(0 {vdd} 4u 2n 2n 11.998u 20u)
rtrack  track_s  track  50
rlow    low      0      50
vhigh   high_s   0  {vdd}
rhigh   high_s   high   50

* ----------------------------------------------------------------------------
* Circuit: both switches onto the stage-1 array at mid code
* ----------------------------------------------------------------------------

xswp    vinp top1p track vdd 0 bootstrap_switch
xswn    vinn top1n track vdd 0 bootstrap_switch
xdac1   top1p top1n low low low low low low low high high high high
+       vrefp vrefn vdd 0 sar_dac1
xcomp1  top1p top1n low cmp1p cmp1n vdd 0 comparator wpair=32 wlatch=4 llatch=1

.tran 20n 56u 0 20n
.end
