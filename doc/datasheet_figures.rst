.. ----------------------------------------------------------------------------
.. datasheet_figures.rst : generated datasheet figures, do not edit
.. ----------------------------------------------------------------------------
.. Written by fretta/datasheet.py (make datasheet) from build/signoff/fretta
.. and build/signoff/residue_amp, both at commit 41a56e7b6f183aba27ac875f796ebee08f10fcdb
.. with residue_amp.gds fec0ee37c3e14522, and the plots beside
.. them. Edit the script, never this file.

.. begin run

The run's verdict is PASS, and it is not a release.
The following table gives each check of the run as its report (``build/signoff/fretta/report.json``) holds it.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Check
     - State
     - Items
   * - lock
     - pass
     - files: pass; limits: pass
   * - spec
     - pass
     - levels\_tt: pass; levels: pass; levels\_mismatch: pass; startup: pass; power: pass; ota\_gain: pass; ota\_pm: pass; cm\_pm: pass; settling: pass; noise: pass; sndr: pass; agreement: pass; logic\_bench: pass; logic\_setup: pass; logic\_hold: pass; logic\_route: pass; interstage\_gain: pass; stage2\_drift: pass; stage2\_held: pass; fullscale: pass; switch\_stress: pass; comparator\_offset: pass; amplifier\_offset: pass
   * - faults
     - pass
     - fault\_circuit: pass; fault\_logic: pass; fault\_model\_figure: pass

The checks logic, liberty, arcs, reference, rebuilt, goals had nothing to judge in this configuration.

The run notes the following about what it left out or estimated:

- spec: levels\_tt: the main function at the typical corner on its own, ahead of the row at every corner.
- spec: bootstrap\_switch, sar\_dac1, residue\_phases, comparator, sar\_dac2: simulated from the SPICE netlist, with no layout extracted.
- spec: power: the specification sets the power limit at the typical corner.
- spec: sar\_dac1, comparator, residue\_phases, sar\_dac2: simulated from the SPICE netlist, with no layout extracted.
- spec: sar\_dac1, residue\_phases, comparator, sar\_dac2: simulated from the SPICE netlist, with no layout extracted.
- spec: bootstrap\_switch, sar\_dac1, comparator, residue\_phases, sar\_dac2: simulated from the SPICE netlist, with no layout extracted.
- spec: stretch row sndr\_stretch, missed on the schematic: 68.03 dB (at least 70) at ff; 3 values from 68.03 to 70.45, 2 outside.
- spec: logic\_bench: logic simulation has no process corner, so it is run once.
- spec: logic\_setup: the flow times its own slow and fast Liberty corners in one run.
- spec: logic\_hold: the flow times its own slow and fast Liberty corners in one run.
- spec: logic\_route: the flow is run once, at its own corners.
- spec: sar\_dac2, comparator: simulated from the SPICE netlist, with no layout extracted.
- spec: bootstrap\_switch, sar\_dac1, comparator: simulated from the SPICE netlist, with no layout extracted.
- spec: not run, as no row uses them: stage1\_hold, comparator.
- spec: commands that simulate no corner: logic (the logic runs in Icarus around the model with ideal parameters, where no process, supply or temperature corner applies), flow (the flow times the logic at its own slow and fast Liberty corners in one run, and routing has no process corner).
- spec: the project's own commands, whose figures are taken as printed: levels, ota\_loop, noise, model, logic, flow, switch\_stress.

.. end run

.. begin converter

The following table gives the rows of the specification and the project's
own rows at the three corners. Each corner column gives the worst figure of
the corner (for the amplifier rows, the worse of -40 and 85 C). A figure in
parentheses was printed by the bench at that corner but not judged by the
row, either because the row binds another corner or because the row was
left without a value at another corner. The state is the run's verdict on
the row, and pending marks a row on the project's list of open items.

.. list-table::
   :header-rows: 1
   :widths: 26 12 9 9 9 12 13 10

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - State
     - Netlist
     - Bench
   * - Eight levels, largest error from the endpoint line
     - at most 2 LSB
     - 0.61
     - 0.57
     - 0.49
     - met
     - schematic, residue_amp extracted
     - levels
   * - First conversion after the supply ramp against the second
     - at most 2 LSB
     - 1.00
     - 1.00
     - 1.00
     - met
     - schematic, residue_amp extracted
     - levels
   * - Power while converting
     - at most 90 uW
     - 35.6
     - (33.5)
     - (39.9)
     - met
     - schematic, residue_amp extracted
     - levels
   * - Span of the endpoint line (project row)
     - at least 2 Vpp
     - 2.083
     - 2.096
     - 2.066
     - met
     - schematic, residue_amp extracted
     - levels
   * - Inter-stage gain error seen by stage 2 (project row)
     - at most 1 %
     - 0.32
     - 0.23
     - 0.69
     - met
     - schematic, residue_amp extracted
     - residue
   * - Input-referred noise at 85 C, estimate from .noise
     - at most 200 uV
     - 136.5
     - 119.9
     - 153.5
     - met
     - schematic, residue_amp extracted
     - noise
   * - Largest voltage across an input-switch device (project row)
     - at most 1.95 V
     - 1.832
     - 1.892
     - 1.920
     - met
     - schematic
     - switch_stress
   * - Residue amplifier DC gain
     - at least 60 dB
     - 77.6
     - 77.7
     - 75.7
     - met
     - schematic, residue_amp extracted
     - ota_ac
   * - Phase margin, worse of amplification and reset
     - at least 60 deg
     - 68.3
     - 65.4
     - 63.1
     - met
     - schematic, residue_amp extracted
     - ota_loop
   * - Common-mode phase margin, worse of amplification and reset
     - at least 60 deg
     - 70.1
     - 71.9
     - 68.2
     - met
     - schematic, residue_amp extracted
     - ota_loop
   * - Residue settling error at the end of the 1 us phase
     - at most 0.25 LSB2
     - 0.070
     - 0.213
     - 0.024
     - met
     - schematic, residue_amp extracted
     - residue
   * - Stage-2 top-plate drift in one decision cycle (project row)
     - at most 0.125 LSB2
     - 0.001
     - 0.002
     - 0.003
     - met
     - schematic
     - stage2_hold
   * - Stage-2 top-plate drift over six decision cycles (project row)
     - at most 0.125 LSB2
     - 0.003
     - 0.006
     - 0.013
     - met
     - schematic
     - stage2_hold
   * - SNDR, -1 dBFS tone near Nyquist (model)
     - at least 66 dB
     - 69.6
     - 70.5
     - 68.0
     - met
     - model
     - model
   * - SNDR stretch goal, gates nothing (model)
     - at least 70 dB
     - 69.6
     - 70.5
     - 68.0
     - stretch, gates nothing
     - model
     - model
   * - Model codes against the transistors at the eight levels
     - at most 2 LSB
     - 2.00
     - 1.00
     - 1.00
     - met
     - model against transistors
     - levels

.. end converter

.. begin amplifier

The following table gives the residue amplifier in each run of its benches,
named by its folder (corner and temperature) under ``spec/ota_ac``,
``spec/ota_loop`` and ``spec/residue``. The phase margins are those of
the differential and common-mode loops in the amplification phase and the
worse of the two reset phases, with the real C1, Cf and C2 around the
amplifier. The unity-gain frequency is that of the differential loop in
the amplification phase.

.. list-table::
   :header-rows: 1
   :widths: 12 10 9 9 9 9 9 9 9 9

   * - Run
     - Netlist
     - DC gain (dB)
     - PM amplify (deg)
     - PM reset (deg)
     - CM PM amplify (deg)
     - CM PM reset (deg)
     - Unity gain (MHz)
     - Settling (LSB2)
     - Current (uA)
   * - ``ff_temp_-40``
     - extracted
     - 79.0
     - 84.0
     - 64.6
     - 69.9
     - 73.1
     - 1.46
     - 0.002
     - 19.0
   * - ``ff_temp_85``
     - extracted
     - 75.7
     - 83.0
     - 63.1
     - 68.2
     - 71.5
     - 1.06
     - 0.024
     - 19.1
   * - ``ss_temp_-40``
     - extracted
     - 78.2
     - 95.7
     - 65.4
     - 74.5
     - 79.6
     - 1.23
     - 0.066
     - 18.9
   * - ``ss_temp_85``
     - extracted
     - 77.7
     - 88.3
     - 77.6
     - 71.9
     - 77.7
     - 0.88
     - 0.213
     - 19.0
   * - ``tt_temp_-40``
     - extracted
     - 78.7
     - 87.1
     - 68.3
     - 72.2
     - 76.6
     - 1.33
     - 0.008
     - 18.9
   * - ``tt_temp_85``
     - extracted
     - 77.6
     - 85.0
     - 72.3
     - 70.1
     - 74.8
     - 0.96
     - 0.070
     - 19.0

.. end amplifier

.. begin mismatch

The following table gives the offsets under device mismatch, from 30
fixed-seed samples at tt (mismatch bench, ``spec/mismatch/tt_sample_N``).
The judged figure is the mean less and plus 3 sigma, as the run gives it,
and the sample range is that of the figures the samples printed.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 8 14 10 12

   * - Row
     - Limit
     - 3 sigma (mV)
     - Samples
     - Range (mV)
     - State
     - Netlist
   * - Stage-1 comparator offset, 3 sigma (project row)
     - -4.5 to 4.5 mV
     - -2.93 / +2.29
     - 30
     - -1.68 to 1.52
     - met
     - schematic, residue_amp extracted
   * - Amplifier offset at the stage-2 input, 3 sigma (project row)
     - -3.75 to 3.75 mV
     - -2.86 / +2.46
     - 30
     - -2.28 to 1.16
     - met
     - schematic, residue_amp extracted

The following table gives the eight levels under mismatch at tt, each
sample's largest error from its endpoint line (at most 2 LSB, state:
met, levels bench, schematic, residue_amp extracted).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Run folder
     - Largest error (LSB)
   * - ``tt_sample_1``
     - 0.64
   * - ``tt_sample_2``
     - 0.73
   * - ``tt_sample_3``
     - 0.54
   * - ``tt_sample_4``
     - 0.64
   * - ``tt_sample_5``
     - 0.54

.. end mismatch

.. begin model

The following table gives the model's figures at each corner. SFDR and ENOB
are printed by the model bench without a row of their own.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - Figure
     - Netlist
     - tt
     - ss
     - ff
     - Bench, run folder
   * - SNDR (dB)
     - model
     - 69.6
     - 70.5
     - 68.0
     - model, ``spec/model/CORNER``
   * - SFDR (dB)
     - model
     - 75.3
     - 77.5
     - 71.7
     - model, ``spec/model/CORNER``
   * - ENOB (bit)
     - model
     - 11.27
     - 11.41
     - 11.01
     - model, ``spec/model/CORNER``
   * - Largest code difference from the transistors (LSB)
     - model against transistors
     - 2.00
     - 1.00
     - 1.00
     - levels, ``spec/levels/CORNER``

.. end model

.. begin plots

.. figure:: datasheet_transfer.png
   :width: 80 %

   Eight-level transfer and its error from the endpoint line, with the specification's +-2 LSB, from the levels bench (``spec/levels/tt``, ``spec/levels/ss``, ``spec/levels/ff``, extracted residue_amp).

.. figure:: datasheet_loop_gain.png
   :width: 80 %

   Loop gain of the residue amplifier in its three phases, differential (solid) and common mode (dashed), at tt and the temperature of its least phase margin. Each loop is cut at the gates that start its forward path (the input pair, and the CMFB device), so Cf, the sense capacitors and every wiring capacitance around them stay in the loop, and the voltage and current injections of Tian's method are combined. At 1 kHz the differential loop in amplification reads 54.2 dB, its voltage half 57.8 dB and its current half 63.3 dB (dotted and dash-dotted). The phase is drawn so that it reads the margin less 180 degrees where the gain falls through 0 dB, and the dashed red line is the phase for 60 degrees of margin. ota_loop bench, ``build/signoff/fretta/spec/ota_loop/tt_temp_-40``, extracted residue_amp.

.. figure:: datasheet_settling.png
   :width: 80 %

   Stage-2 top plate during the 1 us amplification and after S2 opens (dotted line), and its distance from the 10 us amplification of the same sample at the same time before and after its own S2 opening, so that both sides of the comparison hold S2's charge step or neither does. The dashed red line is the specification's 0.25 LSB2, and the dots are the judged settling figures, read 0.45 us after S2 opens. residue bench at tt and 85 C, ``build/signoff/fretta/spec/residue/tt_temp_85``, extracted residue_amp.

.. figure:: datasheet_spectrum.png
   :width: 80 %

   Output spectrum of the real-number model at tt, -1 dBFS tone near 25 kHz, 4096 conversions (model bench, ``build/signoff/fretta/spec/model/tt``).

.. end plots

.. begin budgets

The following table gives the noise budget in uV rms at the converter input,
against the noise bench at 85 C (``spec/noise/tt_temp_85``, ``spec/noise/ss_temp_85``, ``spec/noise/ff_temp_85``), extracted
residue_amp.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Contributor
     - Budget
     - tt
     - ss
     - ff
   * - Stage-1 sampling, 2kT/C1
     - 70
     - 75.4
     - 70.4
     - 81.5
   * - Residue amplifier, divided by G
     - 100
     - 74.5
     - 69.2
     - 79.6
   * - Stage-2 sampling, divided by G
     - 18
     - 13.3
     - 12.7
     - 14.3
   * - Stage-2 comparator, divided by G
     - 50
     - 46.6
     - 42.8
     - 49.8
   * - Bootstrapped switch and references
     - 40
     - not in the estimate
     - not in the estimate
     - not in the estimate
   * - Cf reset, charge left on the summing nodes
     - not in the plan
     - 70.9
     - 51.4
     - 88.8
   * - Total
     - 139
     - 136.5
     - 119.9
     - 153.5

The following table gives the errors of a stage-1 decision in mV at the
stage-1 input, which the redundancy corrects up to half a stage-1 LSB
(16.7 mV with the 1.1 V span). The offsets are the larger side of the
3 sigma figures of section 4.3, whose rows hold them to 4.5 and 3.75 mV.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Error
     - Budget
     - Measured
   * - Stage-1 comparator offset, 3 sigma
     - 6
     - 2.93 (comparator_offset)
   * - Residue amplifier offset, 3 sigma
     - 5
     - 2.86 (amplifier_offset)
   * - Comparator and sampling noise, 4 sigma
     - 4
     - not measured
   * - DAC settling and comparator kickback
     - 1.5
     - not measured
   * - Total
     - 16.5
     - not measured

The following table gives the SNDR budget for a -1 dBFS tone in uV rms
against the figures that stand for each term. The static capacitor
mismatch needs a full-code linearity record, which is later work.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Contributor
     - Budget
     - Measured
   * - Quantization
     - 141
     - by the LSB
   * - Noise
     - 139
     - 153.5 (noise, worst corner)
   * - Inter-stage gain error of 1 %
     - 90
     - 0.69 % (residue, worst corner)
   * - Capacitor mismatch, static
     - 100
     - not measured
   * - Distortion of switch and drivers, -80 dBc
     - 63
     - not yet measured (model)
   * - Total, SNDR 68.1 dB
     - 248
     - SNDR 68.0 dB (model, worst corner)

The following table gives the power budget at tt in uW against the levels
bench, extracted residue_amp, and the flow's estimate for the logic. The
plan counted the phase receivers with the amplifier.

.. list-table::
   :header-rows: 1
   :widths: 40 12 20 28

   * - Block
     - Budget
     - Measured
     - Bench, run folder
   * - Residue amplifier with CMFB
     - 40
     - 32.76
     - levels, ``spec/levels/tt``
   * - Bias current
     - 4
     - 1.82
     - levels, ``spec/levels/tt``
   * - Two comparators
     - 2
     - 0.57
     - levels, ``spec/levels/tt``
   * - DAC drivers and reference charge
     - 2
     - 0.23
     - levels, ``spec/levels/tt``
   * - Bootstrapped switches
     - 1
     - 0.04
     - levels, ``spec/levels/tt``
   * - Phase receivers (residue_phases)
     -  
     - 0.15
     - levels, ``spec/levels/tt``
   * - Logic at 1 MHz
     - 5
     - 5.38
     - flow, routed netlist
   * - Total
     - 54
     - 40.95
     - levels and flow

.. end budgets

.. begin power

The following table gives the power in uW drawn from each supply, reference
and the bias source at each corner (levels bench, ``spec/levels/CORNER``,
extracted residue_amp). A reference that takes back more charge than it
gives shows a negative figure. The specification's limit binds at tt only.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Supply
     - tt
     - ss
     - ff
   * - bootstrap_switch (vdd_switch)
     - 0.04
     - 0.04
     - 0.41
   * - sar_dac1 (vdd_dac1)
     - 0.03
     - 0.00
     - 0.68
   * - comparators (vdd_comp)
     - 0.57
     - 0.47
     - 1.02
   * - residue_phases (vdd_phases)
     - 0.15
     - 0.12
     - 0.62
   * - residue_amp (vdd_amp)
     - 32.76
     - 30.93
     - 34.59
   * - sar_dac2 (vdd_dac2)
     - 0.04
     - 0.01
     - 0.56
   * - vrefp
     - 0.21
     - 0.24
     - 0.18
   * - vrefn
     - -0.05
     - -0.06
     - -0.04
   * - vcm
     - -0.00
     - -0.00
     - -0.00
   * - ibias
     - 1.82
     - 1.73
     - 1.91
   * - Total
     - 35.57
     - 33.48
     - 39.92
   * - Logic, flow estimate
     - 5.38
     -  
     -  

.. end power

.. begin logic

The following table gives the logic's figures. The logic has no process
corner of its own in these benches, so each is run once.

.. list-table::
   :header-rows: 1
   :widths: 44 14 16 14 12

   * - Figure
     - Limit
     - Value
     - State
     - Bench
   * - Failures of the logic's self-checking bench and reset test
     - at most 0
     - 0
     - met
     - logic
   * - Worst setup slack, slow and fast Liberty, 5 % derate
     - at least 0 ns
     - 5.51
     - met
     - flow
   * - Worst hold slack, slow and fast Liberty, 5 % derate
     - at least 0 ns
     - 0.21
     - met
     - flow
   * - Routing and DRC violations
     - at most 0
     - 0
     - met
     - flow
   * - Power at 1 MHz, estimate from the routed netlist (uW)
     -  
     - 5.38
     -  
     - flow

.. end logic

.. begin layout

The following table gives the checks of the drawn core's own run
(``build/signoff/residue_amp``, verdict PASS).

.. list-table::
   :header-rows: 1
   :widths: 10 18 8 64

   * - Check
     - Item
     - State
     - Result
   * - lock
     - files
     - pass
     - 0 of 2 locked files are missing or changed
   * - lock
     - limits
     - pass
     - 0 locked limits files of this name are not included
   * - drc
     - residue_amp
     - pass
     - no violation
   * - lvs
     - residue_amp
     - pass
     - 61 devices and 18 ports match
   * - pex
     - residue_amp
     - pass
     - 735.1 fF and 0 resistors of wiring in build/signoff/residue\_amp/netlists/residue\_amp.spice
   * - spec
     - ota_gain
     - pass
     - 75.748 dB (at least 60) at ff temp=85; 6 values from 75.748 to 78.972
   * - spec
     - corners
     - pass
     - tt, ss, ff
   * - faults
     - layout_cf_swap
     - pass
     - caught by lvs:residue\_amp: xcf\_p1 is cap\_mim\_m3\_1 area=115.52 in the schematic and area=101.08 in the layout; xcf\_n1 is cap\_mim\_m3\_1 area=115.52 in the schematic and area=129.96 in the layout

The run notes the following about what it left out or estimated:

- drc: density rules run only on cells with density = true.
- drc: antenna rules are not run.
- pex: wire resistance is extracted only where parasitics = "rc".
- spec: decks with kit devices that are in no layout: ota\_ac (6).
- spec: mismatch was not simulated.

Area of the drawn core: 15671 um2.

Extracted wiring capacitance: 735 fF.

The following table gives the open-loop DC gain of the extracted core
alone at each corner and temperature (ota_ac bench of that run).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - DC gain (dB)
     - Netlist
   * - ``tt_temp_-40``
     - 78.7
     - extracted
   * - ``tt_temp_85``
     - 77.6
     - extracted
   * - ``ss_temp_-40``
     - 78.2
     - extracted
   * - ``ss_temp_85``
     - 77.7
     - extracted
   * - ``ff_temp_-40``
     - 79.0
     - extracted
   * - ``ff_temp_85``
     - 75.7
     - extracted

.. end layout

.. begin open

The following table lists the project's open items (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason
   * - ``levels_cpu``
     - the eight levels runs with the model's path decks took 52.7 CPU minutes (3138 s user, 25 s system) on an AMD EPYC host, two at a time as on the 2-core target (signoff sim -j 2 of commit 7c5840f), 75.7 on the slow host at the levels ratio of 1.44, against a share of 50; the deck's tolerances are converged at the edge where a looser setting moves codes: chgtol = 2e-14 with bypass moved codes in six of the eight runs and costs about 1/1.4 of the kept 5e-15 without bypass, and reltol = 2e-4 took 19 % of the Newton iterations out but moved codes in four of the eight, while 5e-5 reads the same codes; the CMFB clock now runs only before amplification (18 % fewer time points), a frame's points fall where the comparators decide, and merging the extracted core's parallel fingers, 12 % in a scratch copy, would give each merged device one mismatch draw at a finger's sigma; halving the runs needs fewer conversions or devices than the locked rows and the drawn core hold, so the share needs revisiting in the plan (failure notes, sections 6.5, 6.6 and 6.8)

Every row that failed in this run is on that list.

.. end open
