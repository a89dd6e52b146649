Residue amplifier in the conversion timing: settling, gain and start-up
* ----------------------------------------------------------------------------
* residue.sp : residue transfer from stage 1 to stage 2
* ----------------------------------------------------------------------------

.include spice/bootstrap_switch.spice
.include spice/sar_dac1.spice
.include spice/residue_phases.spice
.include spice/residue_amp.spice
.include spice/comparator.spice
.include spice/sar_dac2.spice

* ----------------------------------------------------------------------------
* Supplies, references, bias and input
* ----------------------------------------------------------------------------
* The amplifier has its own supply source so that its current can be read.

vvdd    vdd      0  pwl(0 0 10u {vdd})
vvdda   vdda     0  pwl(0 0 10u {vdd})
vvrefp  vrefp_s  0  1.45
vvrefn  vrefn_s  0  0.35
vvcm    vcm_s    0  0.9
rrefp   vrefp_s  vrefp  50
rrefn   vrefn_s  vrefn  50
rvcm    vcm_s    vcm    50
ibias   vdda     ibias  pwl(0 0 10u 1u)

* Half a stage-1 LSB (about 16 mV) puts the residue at +1, 0 and -1 LSB1 for
* D1 = 31, 32 and 33
.param vin = 16m
vinp    inp_s    0  {0.9 + vin/2}
vinn    inn_s    0  {0.9 - vin/2}
rinp    inp_s    vinp   50
rinn    inn_s    vinn   50

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Conversions start (rise 0) at 12, 32, 52, 72, 92 and 121 us with D1 = 33,
* 31, 33, 32, 31 and 33. The last two amplify for 10 us instead of 1 us and
* give the settled outputs. Stage-2 ctrl6 steps from 1 to 0 at fall 1 of the
* conversion at 72 us, while the -LSB1 residue is held. rst_n is released
* at 11 us, after the supply ramp.

vrstn   rstn_s    0  pwl(0 0 11u 0 11.002u {vdd})
rrstn   rstn_s    rst_n     50
vhigh   high_s    0  pwl(0 0 10u {vdd})
rhigh   high_s    high      50
rlow    low       0         50

vamp     amp_s     0  pwl(
+ 0u 0  31u 0  31.002u {vdd}  32.500u {vdd}  32.502u 0  51u 0  51.002u {vdd}
+ 52.500u {vdd}  52.502u 0  71u 0  71.002u {vdd}  72.500u {vdd}  72.502u 0
+ 91u 0  91.002u {vdd}  92.500u {vdd}  92.502u 0  111u 0  111.002u {vdd}
+ 121.500u {vdd}  121.502u 0  140u 0  140.002u {vdd}  150.500u {vdd}
+ 150.502u 0)
vrst     rst_s     0  pwl(
+ 0u 0  12.500u 0  12.502u {vdd}  30.500u {vdd}  30.502u 0  32.500u 0
+ 32.502u {vdd}  50.500u {vdd}  50.502u 0  52.500u 0  52.502u {vdd}
+ 70.500u {vdd}  70.502u 0  72.500u 0  72.502u {vdd}  90.500u {vdd}
+ 90.502u 0  92.500u 0  92.502u {vdd}  110.500u {vdd}  110.502u 0
+ 121.500u 0  121.502u {vdd}  139.500u {vdd}  139.502u 0)
vcmfb1   cmfb1_s   0  pwl(
+ 0u 0  12u 0  12.002u {vdd}  12.500u {vdd}  12.502u 0  13u 0  13.002u {vdd}
+ 13.500u {vdd}  13.502u 0  14u 0  14.002u {vdd}  14.500u {vdd}  14.502u 0
+ 15u 0  15.002u {vdd}  15.500u {vdd}  15.502u 0  16u 0  16.002u {vdd}
+ 16.500u {vdd}  16.502u 0  17u 0  17.002u {vdd}  17.500u {vdd}  17.502u 0
+ 18u 0  18.002u {vdd}  18.500u {vdd}  18.502u 0  19u 0  19.002u {vdd}
+ 19.500u {vdd}  19.502u 0  20u 0  20.002u {vdd}  20.500u {vdd}  20.502u 0
+ 21u 0  21.002u {vdd}  21.500u {vdd}  21.502u 0  22u 0  22.002u {vdd}
+ 22.500u {vdd}  22.502u 0  23u 0  23.002u {vdd}  23.500u {vdd}  23.502u 0
+ 24u 0  24.002u {vdd}  24.500u {vdd}  24.502u 0  25u 0  25.002u {vdd}
+ 25.500u {vdd}  25.502u 0  26u 0  26.002u {vdd}  26.500u {vdd}  26.502u 0
+ 27u 0  27.002u {vdd}  27.500u {vdd}  27.502u 0  28u 0  28.002u {vdd}
+ 28.500u {vdd}  28.502u 0  29u 0  29.002u {vdd}  29.500u {vdd}  29.502u 0
+ 30u 0  30.002u {vdd}  30.500u {vdd}  30.502u 0  32u 0  32.002u {vdd}
+ 32.500u {vdd}  32.502u 0  33u 0  33.002u {vdd}  33.500u {vdd}  33.502u 0
+ 34u 0  34.002u {vdd}  34.500u {vdd}  34.502u 0  35u 0  35.002u {vdd}
+ 35.500u {vdd}  35.502u 0  36u 0  36.002u {vdd}  36.500u {vdd}  36.502u 0
+ 37u 0  37.002u {vdd}  37.500u {vdd}  37.502u 0  38u 0  38.002u {vdd}
+ 38.500u {vdd}  38.502u 0  39u 0  39.002u {vdd}  39.500u {vdd}  39.502u 0
+ 40u 0  40.002u {vdd}  40.500u {vdd}  40.502u 0  41u 0  41.002u {vdd}
+ 41.500u {vdd}  41.502u 0  42u 0  42.002u {vdd}  42.500u {vdd}  42.502u 0
+ 43u 0  43.002u {vdd}  43.500u {vdd}  43.502u 0  44u 0  44.002u {vdd}
+ 44.500u {vdd}  44.502u 0  45u 0  45.002u {vdd}  45.500u {vdd}  45.502u 0
+ 46u 0  46.002u {vdd}  46.500u {vdd}  46.502u 0  47u 0  47.002u {vdd}
+ 47.500u {vdd}  47.502u 0  48u 0  48.002u {vdd}  48.500u {vdd}  48.502u 0
+ 49u 0  49.002u {vdd}  49.500u {vdd}  49.502u 0  50u 0  50.002u {vdd}
+ 50.500u {vdd}  50.502u 0  52u 0  52.002u {vdd}  52.500u {vdd}  52.502u 0
+ 53u 0  53.002u {vdd}  53.500u {vdd}  53.502u 0  54u 0  54.002u {vdd}
+ 54.500u {vdd}  54.502u 0  55u 0  55.002u {vdd}  55.500u {vdd}  55.502u 0
+ 56u 0  56.002u {vdd}  56.500u {vdd}  56.502u 0  57u 0  57.002u {vdd}
+ 57.500u {vdd}  57.502u 0  58u 0  58.002u {vdd}  58.500u {vdd}  58.502u 0
+ 59u 0  59.002u {vdd}  59.500u {vdd}  59.502u 0  60u 0  60.002u {vdd}
+ 60.500u {vdd}  60.502u 0  61u 0  61.002u {vdd}  61.500u {vdd}  61.502u 0
+ 62u 0  62.002u {vdd}  62.500u {vdd}  62.502u 0  63u 0  63.002u {vdd}
+ 63.500u {vdd}  63.502u 0  64u 0  64.002u {vdd}  64.500u {vdd}  64.502u 0
+ 65u 0  65.002u {vdd}  65.500u {vdd}  65.502u 0  66u 0  66.002u {vdd}
+ 66.500u {vdd}  66.502u 0  67u 0  67.002u {vdd}  67.500u {vdd}  67.502u 0
+ 68u 0  68.002u {vdd}  68.500u {vdd}  68.502u 0  69u 0  69.002u {vdd}
+ 69.500u {vdd}  69.502u 0  70u 0  70.002u {vdd}  70.500u {vdd}  70.502u 0
+ 72u 0  72.002u {vdd}  72.500u {vdd}  72.502u 0  73u 0  73.002u {vdd}
+ 73.500u {vdd}  73.502u 0  74u 0  74.002u {vdd}  74.500u {vdd}  74.502u 0
+ 75u 0  75.002u {vdd}  75.500u {vdd}  75.502u 0  76u 0  76.002u {vdd}
+ 76.500u {vdd}  76.502u 0  77u 0  77.002u {vdd}  77.500u {vdd}  77.502u 0
+ 78u 0  78.002u {vdd}  78.500u {vdd}  78.502u 0  79u 0  79.002u {vdd}
+ 79.500u {vdd}  79.502u 0  80u 0  80.002u {vdd}  80.500u {vdd}  80.502u 0
+ 81u 0  81.002u {vdd}  81.500u {vdd}  81.502u 0  82u 0  82.002u {vdd}
+ 82.500u {vdd}  82.502u 0  83u 0  83.002u {vdd}  83.500u {vdd}  83.502u 0
+ 84u 0  84.002u {vdd}  84.500u {vdd}  84.502u 0  85u 0  85.002u {vdd}
+ 85.500u {vdd}  85.502u 0  86u 0  86.002u {vdd}  86.500u {vdd}  86.502u 0
+ 87u 0  87.002u {vdd}  87.500u {vdd}  87.502u 0  88u 0  88.002u {vdd}
+ 88.500u {vdd}  88.502u 0  89u 0  89.002u {vdd}  89.500u {vdd}  89.502u 0
+ 90u 0  90.002u {vdd}  90.500u {vdd}  90.502u 0  92u 0  92.002u {vdd}
+ 92.500u {vdd}  92.502u 0  93u 0  93.002u {vdd}  93.500u {vdd}  93.502u 0
+ 94u 0  94.002u {vdd}  94.500u {vdd}  94.502u 0  95u 0  95.002u {vdd}
+ 95.500u {vdd}  95.502u 0  96u 0  96.002u {vdd}  96.500u {vdd}  96.502u 0
+ 97u 0  97.002u {vdd}  97.500u {vdd}  97.502u 0  98u 0  98.002u {vdd}
+ 98.500u {vdd}  98.502u 0  99u 0  99.002u {vdd}  99.500u {vdd}  99.502u 0
+ 100u 0  100.002u {vdd}  100.500u {vdd}  100.502u 0  101u 0  101.002u {vdd}
+ 101.500u {vdd}  101.502u 0  102u 0  102.002u {vdd}  102.500u {vdd}
+ 102.502u 0  103u 0  103.002u {vdd}  103.500u {vdd}  103.502u 0  104u 0
+ 104.002u {vdd}  104.500u {vdd}  104.502u 0  105u 0  105.002u {vdd}
+ 105.500u {vdd}  105.502u 0  106u 0  106.002u {vdd}  106.500u {vdd}
+ 106.502u 0  107u 0  107.002u {vdd}  107.500u {vdd}  107.502u 0  108u 0
+ 108.002u {vdd}  108.500u {vdd}  108.502u 0  109u 0  109.002u {vdd}
+ 109.500u {vdd}  109.502u 0  110u 0  110.002u {vdd}  110.500u {vdd}
+ 110.502u 0  121u 0  121.002u {vdd}  121.500u {vdd}  121.502u 0  122u 0
+ 122.002u {vdd}  122.500u {vdd}  122.502u 0  123u 0  123.002u {vdd}
+ 123.500u {vdd}  123.502u 0  124u 0  124.002u {vdd}  124.500u {vdd}
+ 124.502u 0  125u 0  125.002u {vdd}  125.500u {vdd}  125.502u 0  126u 0
+ 126.002u {vdd}  126.500u {vdd}  126.502u 0  127u 0  127.002u {vdd}
+ 127.500u {vdd}  127.502u 0  128u 0  128.002u {vdd}  128.500u {vdd}
+ 128.502u 0  129u 0  129.002u {vdd}  129.500u {vdd}  129.502u 0  130u 0
+ 130.002u {vdd}  130.500u {vdd}  130.502u 0  131u 0  131.002u {vdd}
+ 131.500u {vdd}  131.502u 0  132u 0  132.002u {vdd}  132.500u {vdd}
+ 132.502u 0  133u 0  133.002u {vdd}  133.500u {vdd}  133.502u 0  134u 0
+ 134.002u {vdd}  134.500u {vdd}  134.502u 0  135u 0  135.002u {vdd}
+ 135.500u {vdd}  135.502u 0  136u 0  136.002u {vdd}  136.500u {vdd}
+ 136.502u 0  137u 0  137.002u {vdd}  137.500u {vdd}  137.502u 0  138u 0
+ 138.002u {vdd}  138.500u {vdd}  138.502u 0  139u 0  139.002u {vdd}
+ 139.500u {vdd}  139.502u 0)
vcmfb2   cmfb2_s   0  pwl(
+ 0u 0  12.500u 0  12.502u {vdd}  13u {vdd}  13.002u 0  13.500u 0
+ 13.502u {vdd}  14u {vdd}  14.002u 0  14.500u 0  14.502u {vdd}  15u {vdd}
+ 15.002u 0  15.500u 0  15.502u {vdd}  16u {vdd}  16.002u 0  16.500u 0
+ 16.502u {vdd}  17u {vdd}  17.002u 0  17.500u 0  17.502u {vdd}  18u {vdd}
+ 18.002u 0  18.500u 0  18.502u {vdd}  19u {vdd}  19.002u 0  19.500u 0
+ 19.502u {vdd}  20u {vdd}  20.002u 0  20.500u 0  20.502u {vdd}  21u {vdd}
+ 21.002u 0  21.500u 0  21.502u {vdd}  22u {vdd}  22.002u 0  22.500u 0
+ 22.502u {vdd}  23u {vdd}  23.002u 0  23.500u 0  23.502u {vdd}  24u {vdd}
+ 24.002u 0  24.500u 0  24.502u {vdd}  25u {vdd}  25.002u 0  25.500u 0
+ 25.502u {vdd}  26u {vdd}  26.002u 0  26.500u 0  26.502u {vdd}  27u {vdd}
+ 27.002u 0  27.500u 0  27.502u {vdd}  28u {vdd}  28.002u 0  28.500u 0
+ 28.502u {vdd}  29u {vdd}  29.002u 0  29.500u 0  29.502u {vdd}  30u {vdd}
+ 30.002u 0  30.500u 0  30.502u {vdd}  32u {vdd}  32.002u 0  32.500u 0
+ 32.502u {vdd}  33u {vdd}  33.002u 0  33.500u 0  33.502u {vdd}  34u {vdd}
+ 34.002u 0  34.500u 0  34.502u {vdd}  35u {vdd}  35.002u 0  35.500u 0
+ 35.502u {vdd}  36u {vdd}  36.002u 0  36.500u 0  36.502u {vdd}  37u {vdd}
+ 37.002u 0  37.500u 0  37.502u {vdd}  38u {vdd}  38.002u 0  38.500u 0
+ 38.502u {vdd}  39u {vdd}  39.002u 0  39.500u 0  39.502u {vdd}  40u {vdd}
+ 40.002u 0  40.500u 0  40.502u {vdd}  41u {vdd}  41.002u 0  41.500u 0
+ 41.502u {vdd}  42u {vdd}  42.002u 0  42.500u 0  42.502u {vdd}  43u {vdd}
+ 43.002u 0  43.500u 0  43.502u {vdd}  44u {vdd}  44.002u 0  44.500u 0
+ 44.502u {vdd}  45u {vdd}  45.002u 0  45.500u 0  45.502u {vdd}  46u {vdd}
+ 46.002u 0  46.500u 0  46.502u {vdd}  47u {vdd}  47.002u 0  47.500u 0
+ 47.502u {vdd}  48u {vdd}  48.002u 0  48.500u 0  48.502u {vdd}  49u {vdd}
+ 49.002u 0  49.500u 0  49.502u {vdd}  50u {vdd}  50.002u 0  50.500u 0
+ 50.502u {vdd}  52u {vdd}  52.002u 0  52.500u 0  52.502u {vdd}  53u {vdd}
+ 53.002u 0  53.500u 0  53.502u {vdd}  54u {vdd}  54.002u 0  54.500u 0
+ 54.502u {vdd}  55u {vdd}  55.002u 0  55.500u 0  55.502u {vdd}  56u {vdd}
+ 56.002u 0  56.500u 0  56.502u {vdd}  57u {vdd}  57.002u 0  57.500u 0
+ 57.502u {vdd}  58u {vdd}  58.002u 0  58.500u 0  58.502u {vdd}  59u {vdd}
+ 59.002u 0  59.500u 0  59.502u {vdd}  60u {vdd}  60.002u 0  60.500u 0
+ 60.502u {vdd}  61u {vdd}  61.002u 0  61.500u 0  61.502u {vdd}  62u {vdd}
+ 62.002u 0  62.500u 0  62.502u {vdd}  63u {vdd}  63.002u 0  63.500u 0
+ 63.502u {vdd}  64u {vdd}  64.002u 0  64.500u 0  64.502u {vdd}  65u {vdd}
+ 65.002u 0  65.500u 0  65.502u {vdd}  66u {vdd}  66.002u 0  66.500u 0
+ 66.502u {vdd}  67u {vdd}  67.002u 0  67.500u 0  67.502u {vdd}  68u {vdd}
+ 68.002u 0  68.500u 0  68.502u {vdd}  69u {vdd}  69.002u 0  69.500u 0
+ 69.502u {vdd}  70u {vdd}  70.002u 0  70.500u 0  70.502u {vdd}  72u {vdd}
+ 72.002u 0  72.500u 0  72.502u {vdd}  73u {vdd}  73.002u 0  73.500u 0
+ 73.502u {vdd}  74u {vdd}  74.002u 0  74.500u 0  74.502u {vdd}  75u {vdd}
+ 75.002u 0  75.500u 0  75.502u {vdd}  76u {vdd}  76.002u 0  76.500u 0
+ 76.502u {vdd}  77u {vdd}  77.002u 0  77.500u 0  77.502u {vdd}  78u {vdd}
+ 78.002u 0  78.500u 0  78.502u {vdd}  79u {vdd}  79.002u 0  79.500u 0
+ 79.502u {vdd}  80u {vdd}  80.002u 0  80.500u 0  80.502u {vdd}  81u {vdd}
+ 81.002u 0  81.500u 0  81.502u {vdd}  82u {vdd}  82.002u 0  82.500u 0
+ 82.502u {vdd}  83u {vdd}  83.002u 0  83.500u 0  83.502u {vdd}  84u {vdd}
+ 84.002u 0  84.500u 0  84.502u {vdd}  85u {vdd}  85.002u 0  85.500u 0
+ 85.502u {vdd}  86u {vdd}  86.002u 0  86.500u 0  86.502u {vdd}  87u {vdd}
+ 87.002u 0  87.500u 0  87.502u {vdd}  88u {vdd}  88.002u 0  88.500u 0
+ 88.502u {vdd}  89u {vdd}  89.002u 0  89.500u 0  89.502u {vdd}  90u {vdd}
+ 90.002u 0  90.500u 0  90.502u {vdd}  92u {vdd}  92.002u 0  92.500u 0
+ 92.502u {vdd}  93u {vdd}  93.002u 0  93.500u 0  93.502u {vdd}  94u {vdd}
+ 94.002u 0  94.500u 0  94.502u {vdd}  95u {vdd}  95.002u 0  95.500u 0
+ 95.502u {vdd}  96u {vdd}  96.002u 0  96.500u 0  96.502u {vdd}  97u {vdd}
+ 97.002u 0  97.500u 0  97.502u {vdd}  98u {vdd}  98.002u 0  98.500u 0
+ 98.502u {vdd}  99u {vdd}  99.002u 0  99.500u 0  99.502u {vdd}  100u {vdd}
+ 100.002u 0  100.500u 0  100.502u {vdd}  101u {vdd}  101.002u 0  101.500u 0
+ 101.502u {vdd}  102u {vdd}  102.002u 0  102.500u 0  102.502u {vdd}
+ 103u {vdd}  103.002u 0  103.500u 0  103.502u {vdd}  104u {vdd}  104.002u 0
+ 104.500u 0  104.502u {vdd}  105u {vdd}  105.002u 0  105.500u 0
+ 105.502u {vdd}  106u {vdd}  106.002u 0  106.500u 0  106.502u {vdd}
+ 107u {vdd}  107.002u 0  107.500u 0  107.502u {vdd}  108u {vdd}  108.002u 0
+ 108.500u 0  108.502u {vdd}  109u {vdd}  109.002u 0  109.500u 0
+ 109.502u {vdd}  110u {vdd}  110.002u 0  110.500u 0  110.502u {vdd}
+ 121u {vdd}  121.002u 0  121.500u 0  121.502u {vdd}  122u {vdd}  122.002u 0
+ 122.500u 0  122.502u {vdd}  123u {vdd}  123.002u 0  123.500u 0
+ 123.502u {vdd}  124u {vdd}  124.002u 0  124.500u 0  124.502u {vdd}
+ 125u {vdd}  125.002u 0  125.500u 0  125.502u {vdd}  126u {vdd}  126.002u 0
+ 126.500u 0  126.502u {vdd}  127u {vdd}  127.002u 0  127.500u 0
+ 127.502u {vdd}  128u {vdd}  128.002u 0  128.500u 0  128.502u {vdd}
+ 129u {vdd}  129.002u 0  129.500u 0  129.502u {vdd}  130u {vdd}  130.002u 0
+ 130.500u 0  130.502u {vdd}  131u {vdd}  131.002u 0  131.500u 0
+ 131.502u {vdd}  132u {vdd}  132.002u 0  132.500u 0  132.502u {vdd}
+ 133u {vdd}  133.002u 0  133.500u 0  133.502u {vdd}  134u {vdd}  134.002u 0
+ 134.500u 0  134.502u {vdd}  135u {vdd}  135.002u 0  135.500u 0
+ 135.502u {vdd}  136u {vdd}  136.002u 0  136.500u 0  136.502u {vdd}
+ 137u {vdd}  137.002u 0  137.500u 0  137.502u {vdd}  138u {vdd}  138.002u 0
+ 138.500u 0  138.502u {vdd}  139u {vdd}  139.002u 0  139.500u 0
+ 139.502u {vdd})
vtrack   track_s   0  pwl(
+ 0u 0  12.500u 0  12.502u {vdd}  24.500u {vdd}  24.502u 0  32.500u 0
+ 32.502u {vdd}  44.500u {vdd}  44.502u 0  52.500u 0  52.502u {vdd}
+ 64.500u {vdd}  64.502u 0  72.500u 0  72.502u {vdd}  84.500u {vdd}
+ 84.502u 0  92.500u 0  92.502u {vdd}  104.500u {vdd}  104.502u 0
+ 121.500u 0  121.502u {vdd}  133.500u {vdd}  133.502u 0)
vsample  sample_s  0  pwl(
+ 0u 0  31u 0  31.002u {vdd}  32u {vdd}  32.002u 0  51u 0  51.002u {vdd}
+ 52u {vdd}  52.002u 0  71u 0  71.002u {vdd}  72u {vdd}  72.002u 0  91u 0
+ 91.002u {vdd}  92u {vdd}  92.002u 0  111u 0  111.002u {vdd}  121u {vdd}
+ 121.002u 0  140u 0  140.002u {vdd}  150u {vdd}  150.002u 0)
vclear   clear_s   0  pwl(
+ 0u 0  21u 0  21.002u {vdd}  30.500u {vdd}  30.502u 0  41u 0  41.002u {vdd}
+ 50.500u {vdd}  50.502u 0  61u 0  61.002u {vdd}  70.500u {vdd}  70.502u 0
+ 81u 0  81.002u {vdd}  90.500u {vdd}  90.502u 0  101u 0  101.002u {vdd}
+ 110.500u {vdd}  110.502u 0  130u 0  130.002u {vdd}  139.500u {vdd}
+ 139.502u 0)
vctrl110 ctrl1_10_s 0  pwl(
+ 0u 0  12.500u 0  12.502u {vdd}  30.500u {vdd}  30.502u 0  32.500u 0
+ 32.502u {vdd}  50.500u {vdd}  50.502u 0  52.500u 0  52.502u {vdd}
+ 70.500u {vdd}  70.502u 0  72.500u 0  72.502u {vdd}  90.500u {vdd}
+ 90.502u 0  92.500u 0  92.502u {vdd}  110.500u {vdd}  110.502u 0
+ 121.500u 0  121.502u {vdd}  139.500u {vdd}  139.502u 0)
vctrl19  ctrl1_9_s 0  pwl(
+ 0u 0  45.500u 0  45.502u {vdd}  52.500u {vdd}  52.502u 0  105.500u 0
+ 105.502u {vdd}  121.500u {vdd}  121.502u 0)
vctrl18  ctrl1_8_s 0  pwl(
+ 0u 0  45.500u 0  45.502u {vdd}  52.500u {vdd}  52.502u 0  105.500u 0
+ 105.502u {vdd}  121.500u {vdd}  121.502u 0)
vctrl17  ctrl1_7_s 0  pwl(
+ 0u 0  25.500u 0  25.502u {vdd}  32.500u {vdd}  32.502u 0  45.500u 0
+ 45.502u {vdd}  52.500u {vdd}  52.502u 0  65.500u 0  65.502u {vdd}
+ 72.500u {vdd}  72.502u 0  105.500u 0  105.502u {vdd}  121.500u {vdd}
+ 121.502u 0  134.500u 0  134.502u {vdd})
vctrl13  ctrl1_3_s 0  pwl(
+ 0u 0  12.500u 0  12.502u {vdd}  45.500u {vdd}  45.502u 0  52.500u 0
+ 52.502u {vdd}  105.500u {vdd}  105.502u 0  121.500u 0  121.502u {vdd})
vctrl26  ctrl2_6_s 0  pwl(
+ 0u 0  21u 0  21.002u {vdd}  73.500u {vdd}  73.502u 0  81u 0  81.002u {vdd})

ramp     amp_s     amp       50
rrst     rst_s     rst       50
rcmfb1   cmfb1_s   cmfb1     50
rcmfb2   cmfb2_s   cmfb2     50
rtrack   track_s   track     50
rsample  sample_s  sample    50
rclear   clear_s   clear     50
rctrl110 ctrl1_10_s ctrl1_10  50
rctrl19  ctrl1_9_s ctrl1_9   50
rctrl18  ctrl1_8_s ctrl1_8   50
rctrl17  ctrl1_7_s ctrl1_7   50
rctrl13  ctrl1_3_s ctrl1_3   50
rctrl26  ctrl2_6_s ctrl2_6   50

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xswp    vinp top1p track vdd 0 bootstrap_switch
xswn    vinn top1n track vdd 0 bootstrap_switch
xdac1   top1p top1n ctrl1_10 ctrl1_9 ctrl1_8 ctrl1_7 low low low ctrl1_3
+       high high high vrefp vrefn vdd 0 sar_dac1
xcomp1  top1p top1n low cmp1p cmp1n vdd 0 comparator
xphases amp rst rst_n cmfb1 cmfb2 ampi ampb rsti rstib pre preb
+       phia phiab phib phibb vdda 0 residue_phases
xamp    top1p top1n resp resn vcm ibias ampi ampb rsti rstib pre preb
+       phia phiab phib phibb vdda 0 residue_amp
xdac2   resp resn top2p top2n sample clear ctrl2_6 low low low low low low
+       vrefp vrefn vcm vdd 0 sar_dac2
xcomp2  top2p top2n low cmp2p cmp2n vdd 0 comparator

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
save v(top1p) v(top1n) v(top2p) v(top2n) v(resp) v(resn) i(vvdda) v(vdda)
tran 2n 150.6u

let v2 = v(top2p) - v(top2n)
let v1 = v(top1p) - v(top1n)
let ocm = (v(resp) + v(resn))/2
let lsb2 = 2*(1.45 - 0.35)/512

* Start-up: output common mode just before the first amplification
meas tran startup_cm find ocm at=30.995u

* Stage-1 residues just before S1 closes
meas tran res_a find v1 at=50.995u
meas tran res_b find v1 at=70.995u
meas tran res_c find v1 at=90.995u

* Held outputs after S2 opens: +LSB1 after -LSB1, -LSB1 after +LSB1,
* zero after -LSB1, then +LSB1 and -LSB1 amplified for 10 us
meas tran out_a find v2 at=52.45u
meas tran out_b find v2 at=72.45u
meas tran out_c find v2 at=92.45u
meas tran out_a10 find v2 at=121.45u
meas tran out_b10 find v2 at=150.45u

* 64 LSB2 step of the stage-2 array, ctrl6 at fall 1 of the conversion at 72 us
meas tran step_after find v2 at=73.95u

* Amplifier supply current over the 20 us conversion at 32 us
meas tran q_amp integ i(vvdda) from=32u to=52u
meas tran vdd_amp find v(vdda) at=52u

let err_a = abs(out_a - out_a10)/lsb2
let err_b = abs(out_b - out_b10)/lsb2
let settle = err_a
if err_b > err_a
  let settle = err_b
end
let dv_residue = out_c - out_b
let dv_step = step_after - out_b
let gain_error = 100*abs(dv_residue/dv_step - 1)
let gain = (out_a - out_b)/(res_a - res_b)
let i_amp = -q_amp/20u + 1u
let p_amp = 1e6*i_amp*vdd_amp

echo "residue_pos_v = $&res_a"
echo "residue_neg_v = $&res_b"
echo "residue_zero_v = $&res_c"
echo "out_pos_v = $&out_a"
echo "out_neg_v = $&out_b"
echo "out_zero_v = $&out_c"
echo "out_pos_settled_v = $&out_a10"
echo "out_neg_settled_v = $&out_b10"
echo "settle_pos_lsb = $&err_a"
echo "settle_neg_lsb = $&err_b"
echo "dac2_step_v = $&dv_step"
echo "residue_step_v = $&dv_residue"
echo "amp_current_ua = $&i_amp"
echo "amp_power_uw = $&p_amp"
echo "settle_lsb = $&settle"
echo "gain_error_pct = $&gain_error"
echo "gain = $&gain"
echo "startup_cm_v = $&startup_cm"
.endc

.end
