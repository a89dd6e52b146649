* ----------------------------------------------------------------------------
* comparator.spice : StrongARM comparator with NAND output latch
* ----------------------------------------------------------------------------
* One circuit for both stages. The defaults are the stage-2 sizes, where the
* input gates add to the top-plate parasitic Cp2 that Cx is sized against and
* the offset only shifts every code alike.
*
* Stage 1 passes wpair=32 wlatch=4 llatch=1. Its offset must stay within
* 4.5 mV at 3 sigma (mismatch bench). With the stage-2 sizes it read 2.4 mV
* sigma, the pair 1.8 mV of it and the latch most of the rest. A 32 um2 pair
* halves the pair's share and raises the integration gain that divides the
* latch's; 4 um2 latch devices cut theirs further. Together 0.87 mV sigma
* (mismatch bench, 30 samples, tt, schematic; the 32 um2 pair alone gave
* 1.06 mV). The larger gate is a small part of the 2.2 pF stage-1 top plate,
* and Cx does not see it.

.subckt comparator inp inn clk outp outn vdd vss wpair=8 wlatch=1 llatch=0.5

* clock input and buffer
Xclk_in_n   clkb  clk   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclk_in_p   clkb  clk   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives the tail and four reset gates, about 8 fF
Xclk_buf_n  clki  clkb  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xclk_buf_p  clki  clkb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tail
* The long channel holds the pair near 7 uA a side while it integrates (tt,
* noise_comparator operating point), close to weak inversion, for gm/Id.
Xtail       tail  clki  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* wpair x 1 um each for offset. At 8 um2 the kit's 3.356 mV um per device
* (Pelgrom), with its 1.06 short-length factor at l = 1, gives 1.77 mV sigma
* for the pair. Shorter than 2 um, so less channel charge is pulled from the
* drains at the clock edge.
Xin_p       dp    inp   tail vss  sky130_fd_pr__nfet_01v8 w={wpair} l=1 ad={0.29*wpair} as={0.29*wpair} pd={2*wpair+0.58} ps={2*wpair+0.58}
Xin_n       dn    inn   tail vss  sky130_fd_pr__nfet_01v8 w={wpair} l=1 ad={0.29*wpair} as={0.29*wpair} pd={2*wpair+0.58} ps={2*wpair+0.58}

* integration capacitors
* 50 fF on each drain stretches the integration to about 1.3 ns at tt, which
* brings the input-referred noise under 0.4 mV (noise_comparator bench)
Xcint_p     dp    vss   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xcint_n     dn    vss   sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* cross-coupled latch
* Referred to the input through the integration gain. At 0.5 um2 its
* devices still added about as much offset as the 8 um2 pair did.
Xlatch_na   oa    ob    dp   vss  sky130_fd_pr__nfet_01v8 w={wlatch} l={llatch} ad={0.29*wlatch} as={0.29*wlatch} pd={2*wlatch+0.58} ps={2*wlatch+0.58}
Xlatch_nb   ob    oa    dn   vss  sky130_fd_pr__nfet_01v8 w={wlatch} l={llatch} ad={0.29*wlatch} as={0.29*wlatch} pd={2*wlatch+0.58} ps={2*wlatch+0.58}
Xlatch_pa   oa    ob    vdd  vdd  sky130_fd_pr__pfet_01v8 w={wlatch} l={llatch} ad={0.29*wlatch} as={0.29*wlatch} pd={2*wlatch+0.58} ps={2*wlatch+0.58}
Xlatch_pb   ob    oa    vdd  vdd  sky130_fd_pr__pfet_01v8 w={wlatch} l={llatch} ad={0.29*wlatch} as={0.29*wlatch} pd={2*wlatch+0.58} ps={2*wlatch+0.58}

* reset switches
Xreset_oa   oa    clki  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_ob   ob    clki  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_dp   dp    clki  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xreset_dn   dn    clki  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch output buffers
* Inverter gates load oa and ob the same whatever the SR latch holds, which
* keeps the previous decision from biasing the next one.
Xbuf_a1_n   oab   oa    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbuf_a1_p   oab   oa    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbuf_a2_n   seta  oab   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbuf_a2_p   seta  oab   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbuf_b1_n   obb   ob    vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbuf_b1_p   obb   ob    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbuf_b2_n   setb  obb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbuf_b2_p   setb  obb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR latch
* oa falls when v(inp) > v(inn) and sets outp, ob falls and sets outn
Xnand_p_na  nand_p seta vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_p_nb  outp  outn  nand_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_p_pa  outp  seta  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_p_pb  outp  outn  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_n_na  nand_n setb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_n_nb  outn  outp  nand_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_n_pa  outn  setb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnand_n_pb  outn  outp  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads (estimate)
cw_dp       dp    vss  1f
cw_dn       dn    vss  1f
cw_oa       oa    vss  1f
cw_ob       ob    vss  1f
cw_outp     outp  vss  2f
cw_outn     outn  vss  2f

.ends comparator
