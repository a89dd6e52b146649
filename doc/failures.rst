.. ----------------------------------------------------------------------------
.. failures.rst : design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

Fretta design failures
======================

Each note gives what failed, its cause and the fix. Every figure comes from
a schematic simulation, in the bench that the note names or otherwise in a
scratch deck that is not kept.

1 Logic
-------

1.1 Outputs unknown after power-up
   Under d_cosim the flip-flops never saw a reset, because ``rst_n`` starts
   low and has no falling edge, so every output was unknown until the first
   clock edges. Every output is now also forced by ``rst_n`` itself, which
   gives the reset state about 4 ns into the run.

1.2 Clock-gate enables untimed
   The gates that form clk1, clk2 and cmfb1 drive only output ports, so
   OpenSTA inferred no clock-gating check on them and the paths from the
   enable registers to the gates were not timed at all. The SDC now gives
   each gate data checks from its clock pin to its other inputs, with
   multicycles that put the setup check on the next rising edge and the
   hold check on the launching falling edge. On the first routed layout the
   hold check read -0.13 ns at the fast corner, because the clock tree had
   put four delay buffers ahead of the gates' clock pins. With the checks in
   the SDC the flow repairs them, and the flow bench reads +0.20 ns there.

1.3 Clock tree half of the logic's power
   With the kit's default buffer list the tree was built of 16x clock
   buffers, which took 4.4 of 8.9 uW (report_power on the first routed
   layout at tt, with rst_n and the comparator inputs toggling 0.5 a cycle).
   The tree is now built of 2x and 4x clock buffers: 2.25 of 6.68 uW in the
   same estimate. The flow bench now holds rst_n still, which gives 5.98 uW.

1.4 Outputs reported unknown by ``$isunknown``
   In the first runs of the logic bench under Icarus 13, ``$isunknown``
   over the concatenated outputs returned 1 in the last conversions of the
   run, after the mid-conversion resets, while every bit printed as 0 or 1
   and ``$isunknown`` of ``dout`` alone returned 0. The cause was not
   found. The bench now tests the reduction XOR of the outputs against
   ``1'bx``, as the reset test does.

1.5 Reset asserted on a check instant
   The logic bench first asserted ``rst_n`` exactly in the middle of a half
   cycle, where the phase checks sample, so whether ``valid`` read 1 or 0
   there depended on the order of events in the same time step. The resets
   now fall 0.4 and 0.85 of a period after a rising edge, away from both
   the edges and the check instants.

1.6 Logic bench stopped by a missing model parameter
   The model gained a ``noise_scale`` parameter after the logic bench's two
   offset parameter sets were written, so the model stopped with ``$fatal``
   on them and the ``logic`` bench printed no count (CI run). Both sets now
   carry it, at 1 as in the ideal set.

1.7 Gate-pin multicycles warned about as no endpoint
   The multicycles of note 1.2 named each enable pin with ``-to``, and
   OpenSTA warned twelve times a corner (STA-1551) that the pin is not a
   valid endpoint. The exceptions took effect all the same. With the two
   lines removed the setup check fell back to the rising edge before the
   launch, and the slow corner read -500.54 ns of setup slack (``make
   flow``), where the same routed netlist read +4.85 ns with them. The
   lines now name the pin with ``-through``, which OpenSTA takes without a
   warning and which gives the same slack on that netlist. flow/run.py now
   fails on any warning printed while the report script reads the SDC. The
   flow run with the new lines reads 5.51 ns of setup and 0.20 ns of hold
   slack with no SDC warning (``make flow``).

2 Stage-2 DAC
-------------

2.1 Stage-2 steps 4.5 % short with Cx = 24 Cu2
   The main top-plate parasitic Cp2 (comparator input gates, S2 junctions and
   wiring) came out at 23.5 fF, 1.54 Cu2, against the plan's 15 fF. Cx was cut
   to 22.5 Cu2 (22 units and two quarter units).

2.2 Bridge capacitor over-corrected
   The bridge capacitor was first sized from a run at +275 mV, where the
   comparator's gate capacitance is not the same as at mid range, and the
   16-code transitions showed a DNL of -0.18 LSB2. It was re-measured at 0 V
   and set to 15.42 fF (2.617 um square).

2.3 Stage-2 switches nearly off at ss and -40 C
   The S2 transmission gates and the clear switches were standard-threshold
   devices passing about 0.9 V. At ss and -40 C the clear left about 0.2 of
   the previous residue (57 mV) on the top plates and S2 left about 1 LSB2
   after its 1 us window, so the inter-stage gain error read 3.56 % in the
   residue bench. Both are now low-threshold transmission gates (S2 nfet
   1/0.15 with pfet 2/0.35), and the error fell to 0.42 % there.

2.4 Stage-2 steps following the capacitor corner
   With Cu2 = 15 fF the inter-stage gain error read -0.42 % at ss with Cx of
   22.5 Cu2 and +0.83 % at ff with 22.25 Cu2 (residue bench). A quarter unit
   moves it by about 0.8 %, so the corners lay about 2 % apart, which no
   choice of Cx could fit within 1 %. The parasitic Cp2 (about 25 fF of
   gates, junctions and wiring) does not follow the MIM corners, whose unit
   capacitance differs by 38 % between cap high and cap low, so Cp2 was 5 %
   of the top plate and moved the steps by 2 %. Cu2 is now the 31 fF stage-1
   unit, which halves that share, and Cx (23 units and a quarter) centres the
   error between the corners. The CI run reads 0.14 % at tt, 0.31 % at ss
   and 0.61 % at ff.

2.5 Bridge nodes leaking past the rails
   Eight evenly spaced levels from -0.98 to +0.98 V at 0.9 V common mode
   read 2.29 LSB at ff, 1.71 V and 85 C against the 2 LSB of the levels row
   (``levels_even`` in ``signoff/crossings.toml``, extracted core), with
   -0.70 and +0.70 V at -2.29 and +2.29 LSB. The levels bench had run only
   at tt, ss and ff. The bridge nodes were cleared to vcm with every
   sub-array bit at 0, and each bit that the SAR set moved subp down and
   subn up by its share of the 1.1 V span, so the nodes reached -0.18 V and
   1.77 V there (1.97 V at tt). There the low-threshold clear switches
   conducted, and the stage-2 top plates drifted by up to 0.82 LSB2 in one
   decision cycle and 2.14 LSB2 over six (``stage2_hold``, which clears the
   DAC, holds its top plates with S2 open and sets bits 5 to 0 one a
   cycle). The drift read 0.29 and 0.57 LSB2 a cycle at tt and ff, and
   0.62 LSB2 at fs, 1.71 V and -40 C, where subn reached 1.89 V. No bench
   had set the sub-array bits with the top plates held at a hot corner with
   the low supply. Standard-threshold switches passing 0.9 V had left a
   fifth of the residue on the plates at ss and -40 C (2.3), so the cleared
   voltage moved instead. subp is now cleared to vrefp and subn to vrefn,
   the levels that their sub-array bottom plates hold at mid code, by one
   standard-threshold device each with the whole supply on its gate. The
   nodes then stay between 0.35 and 1.46 V, the drift is at most 0.0031
   LSB2 a cycle and 0.013 LSB2 over six at every corner, and the eight
   levels read 0.71 LSB at ff, 1.71 V and 85 C with codes 107, 661, 1216,
   1770, 2326, 2880, 3435 and 3989. A node started 0.55 V from its
   reference is cleared to within 2 uV in 2 us at ss (``stage2_hold``,
   schematic).
   The leak reached the locked rows as well. Before the change the levels
   row at ff read 0.99 LSB with L1 at code 79, and after it 0.49 LSB with L1
   at 78, on the same host (levels, ff, extracted core). In the CI run of
   the change the worst of the five mismatch samples at tt reads 0.73 LSB,
   where the run before it read 1.19 on another host, and tt and ss read
   the same codes as before.

3 Residue amplifier
-------------------

3.1 Input pair in triode
   A standard pfet load needs 1.08 V of source-gate voltage at 1 uA, which
   pushed the input pair into triode. The loads and the output stage use
   low-threshold pfets.

3.2 Standard-threshold switches at 0.9 V
   Transmission gates of standard devices did not conduct at mid supply.
   Every switch of the amplifier is built of low-threshold devices.

3.3 Precharge fighting the output stage
   Forcing the outputs during the power-on precharge fought the output stage
   (summing node at 1.13 V), and pulling the outputs to vdd left the
   amplifier dead at release. The precharge now holds only the summing nodes
   at vcm and the refresh capacitors on vcm and the bias node.

3.4 CMFB offset of 38 mV
   Mirror devices of different widths mismatched through the narrow-width
   effect. Every mirror is built from one unit device.

3.5 Gain of 65.4 dB at ff and 85 C
   The loads were lengthened to 2 um and the mirror units to 4 um, which
   gives 70.2 dB there (ota_ac).

3.6 Reset-phase margin of 47 degrees
   A 48 um2 input pair loaded the first stage too much for the unity-feedback
   reset loop. The pair went back to 16/1, and the nulling resistor went from
   21 kohm (67 degrees) to 36 kohm.

3.7 Amplifier offset three times its share
   The mismatch bench read 3.07 mV sigma at the stage-2 input, referred to
   the converter input (3 sigma -8.7/+9.8 mV against +-3.75 mV, 30 samples,
   tt, schematic). The hand estimate had used the standard nfet's matching
   coefficient, where the low-threshold nfet's is 1.6 times and the pfet's
   3.2 times as large, and the 4/2 loads gave as much offset as the pair.
   The pair went to 32/1.9 and the loads and their diode to 3/6, which gave
   1.43 mV sigma on the same draws. The row is still missed (see 3.8).

3.8 Larger pair against the reset-phase margin
   The shorted Cf puts the pair's gate capacitance on the output in the
   reset phase. Three attempts to reach the offset row failed on that loop
   (ota_loop, tt, 85 C, schematic): a 48/3 pair with 2/6 loads left 34.9
   degrees, the same with Rz at 62 kohm 34.8 degrees or with the output
   stage doubled 38.8 degrees, and a 48/2 pair with a 15.2 um Miller
   capacitor 56.7 degrees. The 32/1.9 pair with a 16.1 um Miller capacitor
   keeps 64.8 degrees at ff and 85 C, where 15.2 um left 58.6.

3.9 Loads in triode at ff
   Loads of 2/6 went into triode at ff and 85 C and left 64.2 dB of gain
   (ota_ac, schematic). At 3/6 the gain is 67.7 dB there.

3.10 Amplifier offset figure moved by another block's sizes
   The extracted core read 3 sigma -3.63/+3.82 mV (mismatch, CI run). With
   the stage-1 comparator resized (5.10) and nothing in the amplifier
   changed, the same seeds read -5.27/+4.59 mV, 1.64 mV sigma against 1.24
   (mismatch, 30 samples, tt, extracted core). The draws that reach the
   amplifier's devices therefore depend on the devices ahead of them in the
   netlist, and a 30-sample figure of this row is uncertain by at least that
   much. The row stays missed and pending.

3.11 Offset of the low-threshold pair and loads
   The low-threshold pair (5.46 mV um of threshold matching) and loads
   (10.89 mV um, scaled by gm_load/gm_pair of 0.21) left 3 sigma
   -5.27/+4.59 mV at the stage-2 input (mismatch, 30 samples, tt,
   extracted), and a larger pair had already failed on the reset-phase
   margin (3.8). The pair, the loads and their diode became standard-threshold
   devices at the same sizes (3.36 and 5.86 mV um), which read
   -2.86/+2.46 mV (mismatch, 30 samples, tt, extracted). The low-threshold
   output stage still sets v1p and v1n, so the standard loads lower only
   xload, to 0.28 V at ss, 1.71 V and -40 C, and the tail keeps 0.20 V there
   with the inputs at 0.85 V (scratch .op, schematic). Loads of 4/8 read
   -2.11/+1.95 mV against -2.22/+2.08 mV at 3/6 (mismatch, 30 samples, tt,
   schematic), too little to justify the lower xload pole. The reset-phase
   margin at tt and -40 C went from 70.2 to 68.3 degrees (ota_loop with the
   cut at the gates, extracted).

4 Benches
---------

4.1 Operating point lost at 85 C
   Ties of 1 Tohm carry about 1 pA, less than the leakage and gmin at 85 C,
   and the AC operating point fell to 0 V. The ties are 1 Gohm (poles below
   2 kHz), gmin is lowered to 1e-15 after the transient, and the summing-node
   ties take one correction pass. A fixed tie on the CMFB control node railed
   the outputs, so that tie follows the output common mode.

4.2 Reset-phase operating point dead
   With the Cf reset switches closed the .op fell into the dead state. For
   .op and .ac only they are held open and bridged by 5 kohm resistors blocked
   at DC.

4.3 Phase unwrapping
   Continuous unwrapping of the common-mode loop phase gave 437 degrees of
   margin. The margin is now taken from the principal value.

4.4 No .noise data with a save list
   A restricted ``save`` list left .noise without data. The noise decks save
   all nodes before .ac and .noise.

4.5 Comparator hysteresis from the time step
   An apparent 0.6 mV hysteresis of the comparator was a time-step artefact.
   The comparator bench limits the step to 0.2 ns, and the hysteresis reads
   0.001 mV.

4.6 Sampling noise read from the top-plate voltage
   Integrating .noise of the top-plate voltage to 100 GHz gave 201 uV for
   stage 1, because the bottom-plate drivers make fast noise on the plates
   that is never stored. The estimate now integrates the noise of the
   charge that the switch delivers, whose variance is kT C for the plate's
   whole capacitance, parasitics included. With 10 points a decade the
   integral read an RC network's capacitance 11 % low, so the deck uses 50.

4.7 Comparator decisions from the trapezoidal rule
   In the mismatch bench the default integration put the comparator's
   threshold 0.08 mV off a run with a 0.5 ns step cap, and 2.2 mV off with
   a looser truncation tolerance. The bench integrates with Gear, which
   agrees with the capped run within one 0.078 mV bisection step.

4.8 Kit models reloaded for every level
   The first parameter deck of the model set each level with ``alterparam``
   and ``reset``, and every reset reloaded the whole circuit with the kit's
   models, which cost several CPU seconds a level. The deck now alters its
   sources directly between transients.

4.9 Stage-1 codes left at mid code without an error
   In that deck, ``alter @vseg$bit[pwl]`` read ``$bit[pwl]`` as an index of
   the variable, and ``<`` in a ``let`` as a redirection, so every line kept
   its mid-code level and the steps read zero. Each line is now altered by
   its own name, and comparisons in ``let`` use ``lt`` and ``gt``.

4.10 Model agreement at its limit at tt
   At tt the model reads 2 codes above the transistors at L7 and L8 and 1
   below at L1 and L2, so its span is about 0.08 % wide and
   ``model_error_lsb`` reads 2, the limit of the agreement row (levels, tt,
   extracted core). At ss and ff it reads 1. A copy of the parameter deck
   that walked the stage-1 array through the trial codes of L8 matched the
   model's stage-1 residue within 0.06 mV, so the stage-1 step alone does
   not explain it. A scratch deck that held +-20 mV on the plates and
   clocked the stage-1 comparator three times found the first decision
   moving the plates 165 to 175 uV toward zero and the next two equal
   decisions under 3 uV each (tt, extracted core). The model carries no
   such kickback term. Whether it makes the 2 codes was not shown, because
   the residue inside the levels run was not probed, so the cause is not
   found. The row is met, with no margin at tt.

4.11 Loop gain read against Cf alone
   ota_loop applied Tian's probe as a Norton equivalent across Cf and the
   sense capacitors, with the cut admittance taken as their drawn units
   alone. The extracted core also holds about 10 fF of wiring from each
   summing node to the output that its Cf returns to, 2 to 3 fF to the other
   output and 5.45 fF from ctrl to the outputs. That wiring stayed outside
   the cut and closed the loops around it, so the current half saturated
   near Cf over the wiring. The amplification loop gain read 29.5 dB at
   1 kHz where the loop holds about 50 dB, and the common-mode margin read
   73.4 degrees where 67.7 is found now (ota_loop, tt, 85 C, extracted core,
   the old bench and the new one on the same netlist). The bench is now a
   command, fretta/loop_gain.py, that copies the netlist under test with the
   gates of the input pair and of the CMFB device on ports of their own and
   closes each loop there through series probes. Every element that returns
   the outputs to the summing nodes or to ctrl, parasitics included, then
   stays inside the loop whatever the layout holds, and the bench prints the
   voltage and current halves beside the loop gain. At 1 kHz the
   amplification loop reads 49.7 dB, with 52.1 dB for its voltage half and
   61.9 dB for its current half (``signoff sim signoff/fretta.toml ota_loop
   --corner tt``, 85 C, extracted core), and 49.3 dB with ``--schematic``.

4.12 Residue settling read low with 500 ns steps
   The residue bench let the truncation error set its step up to 500 ns
   between source edges. The output read 1 us into the amplification then
   carried an integration error as large as the settling error it stands
   for, while the output read after 10 us agreed within 10 uV. At tt
   ``settle_lsb`` read half the value of a run with trtol 1, reltol 1e-5
   and a 20 ns cap, and at 85 C 0.40 of it. Gear integration (0.051) and
   device bypass (0.071) moved it as well at tt and 27 C. The bench now caps
   the step at 50 ns, which costs about 7 % more Newton iterations. A looser
   truncation limit to pay for the cap (trtol 20 or 40) agreed at tt but
   read 0.0018 and 0.0058 against 0.0209 at ff and -40 C, and
   ``gain_error_pct`` 0.670 against 0.606 with trtol 40, so the default
   trtol of 7 is kept. The following table gives the reads on the same
   decks and netlist (residue, extracted core; before and now with
   ``signoff sim``, except ff before, and the tight runs, which are ngspice
   on the run folder's deck with the step settings changed).

   ===========  ==================  ==================  ==================
   Corner       500 ns cap          50 ns cap (now)     20 ns cap, trtol 1,
                (before)                                reltol 1e-5
   ===========  ==================  ==================  ==================
   tt, 27 C     0.0151, 0.256 %     0.0317, 0.231 %     0.0329, 0.230 %
   tt, -40 C    0.0185, 0.242 %     0.0225, 0.235 %     0.0272, 0.233 %
   tt, 85 C     0.0227, 0.194 %     0.0529, 0.147 %     0.0563, 0.144 %
   ff, -40 C    0.0220, 0.610 %     0.0245, 0.607 %     0.0209, 0.606 %
   ff, 85 C     0.0215, 0.359 %     0.0339, 0.341 %     0.0350, 0.335 %
   ===========  ==================  ==================  ==================

   Each cell gives ``settle_lsb`` (LSB2) and ``gain_error_pct``. With trtol
   7 a 100 ns cap read 0.0277 and 0.237 % at tt and 27 C, so the cap, not
   the truncation limit, sets the read there.

4.13 Amplification .op fell back to time zero
   When the amplifier noise and the Cf reset charge moved into one deck
   (``benches/noise_amp.sp``), the amplification .op ran on the reset copy
   of the netlist with the 1 mohm resistors joining each reset switch to its
   summing node. The .op failed without a message and ngspice fell back to
   the sources' values at time zero, so rst read 1.8 V, sample 0 V and the
   output common mode 0.989 V, and ``ota_gain`` read 1.5e-11 (noise, tt,
   85 C, extracted core). The joins now stay blocked by 1 F for every .op,
   .ac and .noise, and fretta/noise.py fails the run when the amplification
   .op leaves the summing node or the output common mode more than 50 mV
   from the transient. ``ota_out_uv`` then read 547.943 uV and ``ota_gain``
   8.33556, against 547.939 uV and 8.33551 from the separate amplifier deck.

4.14 Noise estimate without the Cf reset
   The noise estimate added the sampled charge of the stage-1 and stage-2
   tracking networks but not the charge that the Cf reset leaves on the
   summing nodes when it opens, so it read 111.2 uV at tt and 85 C (noise,
   extracted core, CI run before the change) where the circuit carries more.
   The noise bench now integrates .noise of the reset switches' current on a
   copy of the netlist with their summing-node ends on ports, and refers that
   charge to the input through the stage-1 capacitance. It reads 70.9 uV at
   tt and 85 C, not the 25 uV of a kT/C estimate, because it also holds the
   amplifier's own noise in the reset phase, which the opening reset freezes
   on the summing nodes. The total reads 136.5 uV (noise, tt, 85 C,
   extracted core, CI run of f7391d0), within the 200 uV row.

4.15 Settling plot showing S2's charge step
   The datasheet's settling plot took the 1 us waveform before S2 opened
   against the settled value after S2 opened, so S2's charge step of about
   0.2 LSB2 showed as settling error just inside the 0.25 LSB2 limit. The
   residue bench now writes the 10 us run's window as well, and the plot
   compares the two at the same time from each one's own S2 opening, where
   both hold the step. At 0.99 us the plotted error reads 0.004 LSB2 where
   it read about 0.20 (residue, tt, extracted core). ``settle_lsb`` already
   read both values 0.45 us after their own S2 opening and is unchanged.

5 Comparator and input switch
-----------------------------

5.1 Offset from the SR latch load
   With the set inputs on the upper nfet of each NAND, the StrongARM outputs
   were loaded differently by the held state, a 2.4 mV systematic offset.
   The set inputs moved to the nfet next to vss, behind inverter buffers.

5.2 Kickback of a long input pair
   An L = 2 um input pair pulled channel charge from its drains at the clock
   edge and kicked them to 2.55 V. The pair is W = 8 um, L = 1 um.

5.3 Noise of 652 uV
   With only parasitic drain capacitance the integration was too short. A
   50 fF MIM capacitor on each drain gives 342 uV at tt.

5.4 First conversion wrong after power-up
   The logic held the input switches on through reset, so their boost
   capacitors never charged and the first sample was taken through an
   unboosted switch. A scratch levels run, with a behavioural stand-in in
   place of the residue amplifier, read the first code 166 LSB off. The switches
   now stay open while ``rst_n`` is low, and the first track phase runs from
   the falling edge of cycle 10 after the release.

5.5 Gate over-stress at the start of tracking
   When tracking starts with the plate at 0.9 V and the input at 1.45 V, the
   switch gate sees about 0.3 V more than vdd for under 1 ns. A weaker gate
   drive removed the peak but under-drove the gate, so the first cut kept
   the stronger drive. The bench written for it (``switch_stress``, every
   terminal pair of every device over whole track and hold cycles with
   full-scale steps) read 3.24 V at ff, worse than the peak, as 5.6 to 5.8
   explain. After those fixes it reads 1.92 V at ff, 1.83 V at tt and 1.89 V
   at ss against the 1.95 V of the kit's 1.8 V devices (schematic,
   ``signoff sim`` of ``switch_stress`` at each corner).

5.6 Gate to body of 3.24 V
   The nfets driven by the boosted gate (the sampling switch, the bottom
   plate's input device and the ctrl follower) had their bodies on vss, so
   their gate-to-body voltage reached v(vin) + vdd. They now sit in a p-well
   of their own over deep n-well, tied to the boost capacitor's bottom plate.
   The cascode of the gate discharge saw the same 3.24 V from drain to body
   and now has its body on its source, with that node pulled to vdd in
   track. Left floating, the node rose to 2.08 V.

5.7 Bottom plate pulled below ground
   At the start of tracking the gate draws its charge from the boost
   capacitor, which pulled its bottom plate 0.25 V below ground and put
   2.14 V across the ctrl start device. A delayed copy of trackb now holds
   that plate at vss through a 4 um device until the gate is up. Holding it
   late at the sampling edge as well left the top plate 2.26 V above the
   discharged gate, so the late hold acts only at the start of tracking.

5.8 Sampling made input-dependent by a slow gate discharge
   Slowing the gate discharge with a weak lower device relieved the cascode
   at ss, but the held top plates then bent +-1.8 LSB from a straight line
   at ff (``stage1_hold``, schematic), and letting the bottom plate's
   grounding open the switch bent them the other way. The discharge is fast
   again, through a 4 um low-threshold cascode on a 2 um device, and a unit
   capacitor on the node between them keeps that node from falling ahead of
   the gate. The held plates are straight within 0.02 LSB and the plates
   after the DAC step within 0.16 LSB at ff, as with the first-cut switch.

5.9 Kit junction diode stopped the transient
   The kit's p-well to deep n-well diode, placed for the isolated wells,
   stopped the switch transient at the first track edge (timestep too
   small). The junctions are reverse biased throughout, so each is carried
   as a linear capacitor of its zero-bias value from that diode model.

5.10 Stage-1 comparator offset over its share
   The mismatch bench read 2.36 mV sigma for the stage-1 comparator at its
   top-plate loading (3 sigma -7.2/+6.9 mV against +-4.5 mV, 30 samples,
   tt, schematic). The 8/1 pair accounts for about 1.7 mV and the latch for
   most of the rest. The same cell serves stage 2, where a larger pair grows
   the top-plate parasitic that Cx is trimmed against. The comparator now
   takes its pair and latch sizes as parameters, with the stage-2 sizes as
   defaults, and stage 1 passes a 32/1 pair and 4/1 latch devices. The
   32/1 pair alone read 1.06 mV sigma (schematic core), and with the larger
   latch 0.88 mV: 3 sigma -2.96/+2.31 mV (mismatch, 30 samples, tt,
   extracted core). The
   larger gates shrink the stage-1 steps, and the span at tt went from
   2.131 to 2.083 Vpp (levels, tt, extracted core), still above the 2 Vpp
   row.

6 Whole converter
-----------------

6.1 Eight-level line bowed at ff
   At ff the codes from -0.99 V to +1.0 V fell 0.7 to 1.6 LSB below the
   endpoint line over the upper half (1.58 LSB, levels at ff, schematic core,
   first-cut switch and DACs). The ``stage1_hold`` bench samples each level,
   steps the stage-1 array to its code and holds for 6.5 us. It found the
   held plates straight within 0.02 LSB and the stepped plates within
   0.16 LSB at ff, with under 3 uV of droop, for the first-cut and the new
   switch alike, so neither the plate junctions, nor leakage over the hold,
   nor the switch's charge bends stage 1. The rest of the path was not
   taken apart one block at a time. With the drawn core, the stage-1 unit
   fringe and Cx recentred (6.2), the levels read 0.50 LSB at ff and 0.52
   LSB at tt, and 0.48 LSB at ff with the first-cut switch (levels with
   ``--samples 0``, extracted core with its first input pair). With the core drawn but the fringe and
   Cx left as they were, ff read 1.36 LSB, most of it the 3-code gap
   between L4 and L5 that the inter-stage gain error leaves.

6.2 Inter-stage gain error of 3.2 % with the drawn core
   Magic extracts 0.73 fF from each Cf unit's met4 contact to its met3
   plate and a few fF of wiring between each summing node and its output,
   which the schematic stage-1 units lacked, so Cf read 3.2 % large against
   C1 (residue at tt, extracted core). The stage-1 array, which is to be
   drawn from the same unit, now carries the unit fringe as an estimated
   load, which left 0.91 %, and Cx gained a quarter unit for the wiring:
   0.14 % at tt, 0.41 % at ss and 0.09 % at ff.

6.3 Levels run over its CPU aim
   A levels run took about 11 CPU minutes. The XSPICE bridges make ngspice
   tighten its truncation tolerance to 1, which cost about 40 % more time
   points. Three attempts were recorded: a truncation tolerance of 7 (411 s
   at tt, codes unchanged), the same with KLU (315 to 372 s, codes unchanged
   at tt and ff), and a tolerance of 30 (3.6 minutes, rejected because four
   codes at tt and two at ff moved by one). The second was kept, and 6.5
   takes the run further. A relative tolerance of 1e-3 was also tried on
   a 52 us window and not adopted, because its Newton tolerance of about
   0.9 mV exceeds one LSB.

6.4 Residue settling taken from two samples
   The first residue bench took the 1 us output and the settled output from
   conversions 60 to 70 us apart, so a few uV of difference in the sampled
   residue entered the settling figure. Both now come from one sample, with
   S2 opening after 1 us and again after 10 us.

6.5 Levels runs over their share of CI
   The eight levels runs stood above their share of 50 CPU minutes on the
   slow host (architecture, section 7). On a 2.0 GHz Xeon a run at tt took
   427 CPU s, of which 83 s went to the model's path and noise decks, and a
   mismatch sample about 470 s (two samples of one run, less its nominal).
   The step log of the tt run held 27,046 accepted and 7,727 rejected time
   points and 144,412 Newton iterations, and three quarters of the time went
   to device evaluation. Of the 147 time points in each 1 us clock period,
   126 fell within 20 ns of a clock edge: on the 2 ns bridge ramps of clk1
   and clk2 (a fifth of all points), while the comparator latches regenerated
   (a seventh) and in the settling after them (two fifths, median step 175
   ps). The latches' charges sit below chgtol, so with reltol = 1e-4 their
   truncation floor was 1e-18 C.

   Three attempts were recorded, each against a reference run with chgtol =
   1e-15 and no bypass (6.6). Bypass alone kept the Newton iterations and cut
   the deck at tt from 375 CPU s (with the step log's extra saves) to 292 s,
   but moved L3 at ff. Bypass with chgtol = 3e-14 cut the iterations to
   106,340 and the deck to 208 s, about 53 CPU minutes for the eight runs on
   the slow host, but moved two codes of the second mismatch sample. Bypass
   with chgtol = 2e-14 is kept: 116,168 iterations, and 315, 331 and 298 CPU
   s at tt, ss and ff with the model's path deck and 239 to 290 s a sample,
   measured beside other runs, so 36 to 40 minutes here and 63 to 70 on the
   slow host at the levels ratio of 1.76, against the 50 of the share. The
   noiseless model now skips its noise decks. Gear integration was slower on
   a 52 us window (120 against 94 s), itl4 = 40 and a 250 ns step cap saved
   nothing there, abstol = 1e-10 saved 3 %, and a chgtol of 3e-14 on the
   model's path deck saved nothing and moved its reads by up to 0.34 mV.

   A fourth setting was tried with the standard-threshold amplifier: the
   kept options with reltol = 2e-4 in the levels deck. It took 250 and
   244 CPU s at tt and ff against 278 and 289 s for the kept deck, run side
   by side, with every code equal, but moved the power by 0.26 and 0.21 uW.
   At about 56 CPU minutes on the slow host it would still miss the share,
   so it was not adopted (levels, tt and ff, ``--samples 0``, extracted
   core, Intel Xeon Processor at 2.00 GHz).

   A time-point count by cycle of the frame then showed where the rest
   went (levels, tt, extracted core, AMD EPYC). Cycle 19, the only one
   without a CMFB clock pulse, took 53 points against 100 to 135 in the
   others, and in the quiet cycles each CMFB edge cost about 30 points in
   the non-overlap gates of residue_phases. The logic now clocks the CMFB
   only in cycles 14 to 18 once the first amplification is over, which
   cut the time points of a run by 18 % and its CPU time by 12 % (242
   against 275 s alone), and the phase generator's power from 0.48 to
   0.15 uW at tt. At ss, with the charge tolerance of 6.8, the codes equal
   those that the earlier logic read. The extracted core adds 28 % to a
   run against its schematic, most of it in the 38 unit fingers of the
   nfet mirrors and the ten dummies, which Magic extracts as devices of
   their own. The charge tolerance that 6.8 then required costs about
   half as much again, so the eight runs still stand above their share.

   A profile of the converged deck followed (levels, tt, extracted core,
   AMD EPYC, 383 CPU s alone): 25,587 accepted and 7,357 rejected time
   points, 129,573 Newton iterations, and 76 % of the time in loading the
   398 BSIM4 devices (2,274 equations). A frame takes about 2,900 points:
   32 to 38 in each quiet cycle, 147 to 158 in each stage-2 decision and
   173 to 206 in each stage-1 decision, 86 % of them within 20 ns of a
   clock edge, where the comparators regenerate and the DAC drivers
   switch. Four more routes were measured, each on the first 52 us of the
   run (start-up and one conversion), counting Newton iterations against
   31,961 for the kept deck, and two of them on all eight runs against
   the reference runs of 6.6 and 6.8:

   * The logic's output ramps: 0.5 ns edges took 3 % of the iterations
     out, and 4 ns edges added 4 %.
   * Merging the extracted core's parallel fingers into one device each
     (scratch copy of the netlist, 92 devices to 42) took 12 % of the CPU
     time out and dropping the ten dummies 2 %, run side by side. It was
     not adopted: ngspice passes ``m`` to the kit's subcircuit without its
     ``mult``, so a merged device takes one mismatch draw at the sigma of
     one finger. Forty seeds of an nfet of four 1/4 fingers read a current
     spread of 4.4 % as ``m = 4`` against 2.1 % as four devices. The same
     holds for the ``m`` devices of the amplifier's schematic, on which no
     mismatch row is judged.
   * reltol = 2e-4 in the deck took 19 % of the iterations out, but moved
     codes by one in four of the eight runs: six levels at ss (INL 0.95
     against 0.57 LSB), L2 of the second sample (0.88 against 0.54) and
     the start-up conversion of the third and fifth samples.
   * reltol = 5e-5, the tighter side, reads the reference codes in all
     eight runs, so the kept reltol of 1e-4 is converged as well, at the
     edge where the looser setting fails.

   The deck's tolerances sit where a looser setting moves codes, a frame's
   points fall where the comparators decide, and the device count is the
   circuit's. Halving the eight runs would take fewer conversions or fewer
   devices than the locked rows and the drawn core need, so the share of
   50 minutes stays missed with the figure of 75.7 on the slow host, in
   ``signoff/pending``.

6.6 Codes moved by the simulator's settings
   Several codes sit within the simulator's error of a decision threshold. A
   run with chgtol = 1e-15 and no bypass (557 CPU s at tt, 456 s at ff and
   654 s for the second mismatch sample at tt) is the reference. Against it,
   bypass alone read L3 at ff as 1328 against 1329, bypass with chgtol =
   3e-14 read the sample's start-up conversion and L1 one code low (INL 0.73
   against 0.88 LSB), xtrtol = 10 with bypass, chgtol = 3e-14 and abstol =
   1e-10 read L3 at tt as 1334 against 1333, and the deck's earlier setting
   read the sample's L6 one code high. Bypass with chgtol = 2e-14 matches the
   reference at tt and ff and in the sample, except the sample's start-up
   conversion, which reads one code low and sets its start-up figure to 0
   against 1 (levels, tt, ff and tt sample 2, extracted core). The reference
   is the run to repeat when a change to the deck's options moves a code.
   This check covered three of the eight runs, and the setting it kept
   failed in the others (6.8).

6.7 Block powers following the charge tolerance
   The dynamic powers of the comparators, the phase generator and the DACs
   change with chgtol while the codes hold. At tt, with bypass, the
   comparators read 0.35 to 0.77 uW and the total 35.55 to 36.33 uW over
   chgtol = 1e-13 to 2e-14, against 0.54 and 35.93 uW in the reference
   (levels, tt, extracted core). These block figures are resolved by the
   transient to about 0.2 uW. The kept setting reads 35.77 uW at tt and 40.44
   uW at ff, 0.11 and 0.02 uW below the runs before and 0.16 and 0.07 uW
   below the reference.

6.8 Codes moved by the charge tolerance and by bypass
   Once the CMFB clock ran only before amplification (6.5), the levels run at
   ss read 1.96 LSB against 0.57 before, with codes up to 2 apart. A run
   with chgtol = 1e-15 and no bypass read the codes of the earlier run, and
   the same deck with chgtol = 2e-14 and no bypass read the 1.96 LSB again,
   so the charge tolerance moved them and the CMFB clock did not. Against
   such runs at all eight levels runs, the kept setting of 6.5 (bypass,
   chgtol = 2e-14) moved codes in six, by up to 2. It read the figures
   worse at ss and in the first and fifth samples (1.04 against 0.73 and
   1.24 against 0.92 LSB) and better at ff (0.87 against 0.99). The
   earlier check had
   covered tt, ff and one sample only (6.6). An LSB is about 1 fC on the
   stage-1 top plates and on the stage-2 array, and 2e-14 lets the step
   control pass charge errors well above it where the comparators decide.
   Bypass with chgtol = 5e-15 read L4 of the third and fourth samples one
   code apart from runs with 1e-15 and with 2e-16, both without bypass,
   which agree, and the fourth sample at 0.54 LSB against 1.19. chgtol =
   5e-15 without bypass reads the codes of those runs at ss, ff and in both
   samples, and is kept (levels, extracted core, AMD EPYC). It costs about
   half as much again as the setting it replaces. The model's path deck,
   with bypass and the default chgtol of 1e-14, reads its held plates and
   residues within 25 uV of a run with 1e-15 at tt (0.05 LSB at the
   input), and its amplified outputs within 0.2 mV, so it was left as it
   is. Without bypass the mismatch bench reads the same comparator offsets
   in its first three samples and amplifier offsets within 11 uV. The
   residue bench at ss and 85 C, with the default chgtol of 1e-14, reads
   its settling error 0.0005 LSB2 and its gain error 0.004 % below a run
   with 1e-15 (0.2128 against 0.2133 LSB2, 0.229 against 0.233 %), small
   beside the margins, so it was left as it is.

7 Residue amplifier layout
--------------------------

7.1 ctrl shorted to outp
   The CMFB switches first sat under the output stage, and their drops into
   the channel between the rows overlapped the pfet drops to outp, which LVS
   found. The switches moved to the right of the pfet row.

7.2 n-well tied to v1n
   After the tracks were reordered, the well ring's connection still used a
   fixed height that had become the v1n track. The ring now takes its height
   from the track table.

7.3 415 Magic errors beside the MIM units
   Magic keeps any met3 that is not a bottom plate 1.34 um from every MIM
   edge, a stricter form of KLayout's rule. The Cf column pitch went from
   7.06 to 7.7 um.

7.4 Parasitic feedback and output coupling
   The first extraction gave 17 to 20 fF from each summing node to its
   output (7 % of Cf) and 30 fF between the outputs, and the reset-phase
   margin fell to 65.8 degrees (ota_loop at tt, extracted). The Cf units now
   contact their top plates over a fifth of their width, which cut the
   extracted top-to-bottom capacitance of a unit from 1.59 to 0.73 fF, the
   two sides' tracks are kept apart and the top-plate stubs are narrower.
   The excess on Cf fell to 8.1 and 8.8 fF and the output coupling to
   10.2 fF, with 70.9 degrees in the reset phase.

7.5 Summing-node wiring grew with the larger pair
   Drawn as two blocks of 4 um fingers in the first floor plan, the larger
   pair put 52.7 and 51.8 fF of wiring on the summing nodes, against 42.9
   and 44.1 fF before, from twice the gate contacts and longer tracks. The
   pair is one block of 8 um fingers, its inner group on sump, and every
   switch nfet sits at the top of the input row: 42.1 and 43.5 fF (signoff
   extract).

7.6 Gain error of 0.99 % from inn beside outn
   A track reorder put inn beside outn (3.9 fF). inn joins sumn while S1 is
   closed, so that coupling worked against Cf and the inter-stage gain error
   read 0.99 % (residue at tt, extracted). inn moved beside sumn: 0.27 %.

7.7 v1n between two CMFB clocks
   After the CMFB columns moved right, v1n picked up 11.7 fF from phiab and
   phibb. The tracks were reordered, leaving at most 0.73 fF to any clock.

7.8 Reset-phase margin of 55.3 degrees at ff with the drawn core
   The wiring on v1p, v1n and the outputs took the reset-phase margin at ff
   and 85 C from 64.8 degrees on the schematic to 55.3 (ota_loop,
   extracted). A larger Miller capacitor restored it but slowed the
   amplification loop: 18 um read 0.29 LSB2 and 19.5 um 0.72 LSB2 of
   settling error at ss and 85 C (residue, extracted). The nulling resistor
   went from l = 35 to 42 um, standing higher in the layout so that its
   lower end stays clear of the CMFB devices, and the Miller capacitor to
   16.5 um: 63.5 degrees at ff, 65.7 at ss and 0.11 LSB2 of settling at ss.
   A first choice of l = 45 gave 65.1 degrees at ff but only 60.7 at ss and
   -40 C, where the resistors run high (CI run).

7.9 Two halves wired differently
   The channel below the mirror row held outn between vss and xload and
   outp beside tail, and the xload trunk ran beside the outn trunk of the
   Cf array. The extracted core held 15.0 fF from xload to outn against
   1.4 fF to outp, 10.2 fF from tail to outp against 0.5 fF to outn, and
   38.5 fF from outn to ground against 29.5 fF (signoff extract). Each
   output now lies between tail and a vss track at the same spacing, xload
   lies above both with its trunk between those of v1p and v1n, and v1p and
   v1n have neighbours of the same kind in c1 to c3. The extracted core then
   holds 1.0 and 0.5 fF from xload, 9.9 and 10.1 fF from tail and 41.8 and
   41.0 fF to ground on outn and outp (signoff extract). With no mismatch
   drawn the offset read -0.052 mV before and -0.058 mV after (mismatch,
   nominal run, tt, extracted, low-threshold devices), so the wiring made
   little systematic offset. The sump switches still stand at the left edge
   and the sumn switches in the middle, which leaves 132.6 fF on outn
   against 120.4 fF on outp.
