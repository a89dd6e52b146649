.. ----------------------------------------------------------------------------
.. datasheet_figures.rst : generated datasheet figures, do not edit
.. ----------------------------------------------------------------------------
.. Written by fretta/datasheet.py (make datasheet) from /work/ci9/build/signoff/fretta
.. and the plots beside it. Edit the script, never this file.

.. begin run

The run's verdict is OPEN, and it is not a release.
The following table gives each check of the run as its report (``/work/ci9/build/signoff/fretta/report.json``) holds it.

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
     - open
     - levels\_tt: pass; levels: pass; levels\_mismatch: pass; startup: pass; power: pass; ota\_gain: pass; ota\_pm: pass; cm\_pm: pass; settling: pass; noise: pass; sndr: pass; agreement: pass; logic\_bench: pass; logic\_setup: pass; logic\_hold: pass; logic\_route: pass; interstage\_gain: pass; fullscale: pass; switch\_stress: pass; comparator\_offset: pass; amplifier\_offset: fail
   * - faults
     - pass
     - fault\_circuit: pass; fault\_logic: pass; fault\_model\_figure: pass

The checks logic, liberty, arcs, reference, rebuilt, goals had nothing to judge in this configuration.

The run notes the following about what it left out or estimated:

- spec: levels\_tt: the main function at the typical corner on its own, ahead of the row at every corner.
- spec: bootstrap\_switch, sar\_dac1, residue\_phases, comparator, sar\_dac2: simulated from the SPICE netlist, with no layout extracted.
- spec: power: the specification sets the power limit at the typical corner.
- spec: sar\_dac1, comparator, residue\_phases, sar\_dac2: simulated from the SPICE netlist, with no layout extracted.
- spec: bootstrap\_switch, sar\_dac1, comparator, residue\_phases, sar\_dac2: simulated from the SPICE netlist, with no layout extracted.
- spec: stretch row sndr\_stretch, missed on the schematic: 68.23 dB (at least 70) at ff; 3 values from 68.23 to 70.53, 2 outside.
- spec: logic\_bench: logic simulation has no process corner, so it is run once.
- spec: logic\_setup: the flow times its own slow and fast Liberty corners in one run.
- spec: logic\_hold: the flow times its own slow and fast Liberty corners in one run.
- spec: logic\_route: the flow is run once, at its own corners.
- spec: bootstrap\_switch, sar\_dac1, comparator: simulated from the SPICE netlist, with no layout extracted.
- spec: not run, as no row uses them: stage1\_hold, comparator.
- spec: commands that simulate no corner: logic (the logic runs in Icarus around the model with ideal parameters, where no process, supply or temperature corner applies), flow (the flow times the logic at its own slow and fast Liberty corners in one run, and routing has no process corner).
- spec: the project's own commands, whose figures are taken as printed: levels, noise, model, logic, flow, switch\_stress.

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
     - 0.54
     - 0.57
     - 0.99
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
     - 35.9
     - (33.9)
     - (40.5)
     - met
     - schematic, residue_amp extracted
     - levels
   * - Span of the endpoint line (project row)
     - at least 2 Vpp
     - 2.083
     - 2.096
     - 2.067
     - met
     - schematic, residue_amp extracted
     - levels
   * - Inter-stage gain error seen by stage 2 (project row)
     - at most 1 %
     - 0.26
     - 0.12
     - 0.36
     - met
     - schematic, residue_amp extracted
     - residue
   * - Input-referred noise at 85 C, estimate from .noise
     - at most 200 uV
     - 111.2
     - 103.2
     - 119.3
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
     - 72.3
     - 73.5
     - 67.9
     - met
     - schematic, residue_amp extracted
     - ota_ac
   * - Phase margin, worse of amplification and reset
     - at least 60 deg
     - 68.1
     - 65.7
     - 63.5
     - met
     - schematic, residue_amp extracted
     - ota_loop
   * - Common-mode phase margin, worse of amplification and reset
     - at least 60 deg
     - 73.4
     - 74.9
     - 72.8
     - met
     - schematic, residue_amp extracted
     - ota_loop
   * - Residue settling error at the end of the 1 us phase
     - at most 0.25 LSB2
     - 0.023
     - 0.119
     - 0.022
     - met
     - schematic, residue_amp extracted
     - residue
   * - SNDR, -1 dBFS tone near Nyquist (model)
     - at least 66 dB
     - 69.8
     - 70.5
     - 68.2
     - met
     - model
     - model
   * - SNDR stretch goal, gates nothing (model)
     - at least 70 dB
     - 69.8
     - 70.5
     - 68.2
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
     - 74.3
     - 85.3
     - 64.9
     - 73.9
     - 78.8
     - 1.46
     - 0.022
     - 19.0
   * - ``ff_temp_85``
     - extracted
     - 67.9
     - 84.3
     - 63.5
     - 72.8
     - 77.1
     - 1.11
     - 0.021
     - 19.2
   * - ``ss_temp_-40``
     - extracted
     - 73.6
     - 96.9
     - 65.7
     - 78.0
     - 84.7
     - 1.21
     - 0.057
     - 19.0
   * - ``ss_temp_85``
     - extracted
     - 73.5
     - 89.4
     - 75.0
     - 74.9
     - 81.9
     - 0.95
     - 0.119
     - 19.0
   * - ``tt_temp_-40``
     - extracted
     - 74.1
     - 88.3
     - 68.1
     - 75.9
     - 82.0
     - 1.32
     - 0.018
     - 19.0
   * - ``tt_temp_85``
     - extracted
     - 72.3
     - 85.9
     - 71.3
     - 73.4
     - 79.4
     - 1.04
     - 0.023
     - 19.1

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
     - -2.96 / +2.31
     - 30
     - -1.68 to 1.52
     - met
     - schematic, residue_amp extracted
   * - Amplifier offset at the stage-2 input, 3 sigma (project row)
     - -3.75 to 3.75 mV
     - -5.27 / +4.59
     - 30
     - -4.55 to 1.90
     - missed, pending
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
     - 0.88
   * - ``tt_sample_3``
     - 0.61
   * - ``tt_sample_4``
     - 0.88
   * - ``tt_sample_5``
     - 0.64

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
     - 69.8
     - 70.5
     - 68.2
     - model, ``spec/model/CORNER``
   * - SFDR (dB)
     - model
     - 75.5
     - 77.9
     - 71.8
     - model, ``spec/model/CORNER``
   * - ENOB (bit)
     - model
     - 11.31
     - 11.42
     - 11.04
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

   Loop gain of the residue amplifier in its three phases, differential (solid) and common mode (dashed), at tt and the temperature of its least phase margin. The dashed red line is the phase for 60 degrees of margin. ota_loop bench, ``/work/ci9/build/signoff/fretta/spec/ota_loop/tt_temp_-40``, extracted residue_amp.

.. figure:: datasheet_settling.png
   :width: 80 %

   Stage-2 top plate during the 1 us amplification and after S2 opens (dotted line), and its distance from the value that stage 2 holds after 10 us of amplification, with the specification's 0.25 LSB2. Until S2 opens the distance also holds the charge that S2 injects as it opens, which both held values share. The dots are the judged settling figures, read 0.45 us after S2 opens. residue bench at tt, ``/work/ci9/build/signoff/fretta/spec/residue/tt``, extracted residue_amp.

.. figure:: datasheet_spectrum.png
   :width: 80 %

   Output spectrum of the real-number model at tt, -1 dBFS tone near 25 kHz, 4096 conversions (model bench, ``/work/ci9/build/signoff/fretta/spec/model/tt``).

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
     - 65.7
     - 60.9
     - 69.9
   * - Stage-2 sampling, divided by G
     - 18
     - 13.3
     - 12.7
     - 14.3
   * - Stage-2 comparator, divided by G
     - 50
     - 46.7
     - 42.8
     - 50.0
   * - Bootstrapped switch and references
     - 40
     - not in the estimate
     - not in the estimate
     - not in the estimate
   * - Total
     - 139
     - 111.2
     - 103.2
     - 119.3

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
     - 2.96 (comparator_offset)
   * - Residue amplifier offset, 3 sigma
     - 5
     - 5.27 (amplifier_offset)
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
     - 119.3 (noise, worst corner)
   * - Inter-stage gain error of 1 %
     - 90
     - 0.36 % (residue, worst corner)
   * - Capacitor mismatch, static
     - 100
     - not measured
   * - Distortion of switch and drivers, -80 dBc
     - 63
     - not yet measured (model)
   * - Total, SNDR 68.1 dB
     - 248
     - SNDR 68.2 dB (model, worst corner)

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
     - 32.84
     - levels, ``spec/levels/tt``
   * - Bias current
     - 4
     - 1.82
     - levels, ``spec/levels/tt``
   * - Two comparators
     - 2
     - 0.49
     - levels, ``spec/levels/tt``
   * - DAC drivers and reference charge
     - 2
     - 0.19
     - levels, ``spec/levels/tt``
   * - Bootstrapped switches
     - 1
     - 0.01
     - levels, ``spec/levels/tt``
   * - Phase receivers (residue_phases)
     -  
     - 0.52
     - levels, ``spec/levels/tt``
   * - Logic at 1 MHz
     - 5
     - 5.97
     - flow, routed netlist
   * - Total
     - 54
     - 41.85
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
     - 0.01
     - 0.04
     - 0.40
   * - sar_dac1 (vdd_dac1)
     - 0.02
     - 0.00
     - 0.68
   * - comparators (vdd_comp)
     - 0.49
     - 0.49
     - 0.95
   * - residue_phases (vdd_phases)
     - 0.52
     - 0.40
     - 1.10
   * - residue_amp (vdd_amp)
     - 32.84
     - 31.02
     - 34.71
   * - sar_dac2 (vdd_dac2)
     - 0.01
     - 0.01
     - 0.56
   * - vrefp
     - 0.21
     - 0.24
     - 0.19
   * - vrefn
     - -0.05
     - -0.06
     - -0.04
   * - vcm
     - -0.00
     - -0.00
     - -0.01
   * - ibias
     - 1.82
     - 1.73
     - 1.91
   * - Total
     - 35.88
     - 33.86
     - 40.46
   * - Logic, flow estimate
     - 5.97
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
     - 0.20
     - met
     - flow
   * - Routing and DRC violations
     - at most 0
     - 0
     - met
     - flow
   * - Power at 1 MHz, estimate from the routed netlist (uW)
     -  
     - 5.97
     -  
     - flow

.. end logic

.. begin layout

The following table gives the checks of the drawn core's own run
(``/work/ci9/build/signoff/residue_amp``, verdict PASS).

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
     - 719.1 fF and 0 resistors of wiring in build/signoff/residue\_amp/netlists/residue\_amp.spice
   * - spec
     - ota_gain
     - pass
     - 67.8942 dB (at least 60) at ff temp=85; 6 values from 67.894 to 74.257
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

Area of the drawn core: 15564 um2.

Extracted wiring capacitance: 719 fF.

The following table gives the open-loop DC gain of the extracted core
alone at each corner and temperature (ota_ac bench of that run).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - DC gain (dB)
     - Netlist
   * - ``tt_temp_-40``
     - 74.1
     - extracted
   * - ``tt_temp_85``
     - 72.3
     - extracted
   * - ``ss_temp_-40``
     - 73.6
     - extracted
   * - ``ss_temp_85``
     - 73.5
     - extracted
   * - ``ff_temp_-40``
     - 74.3
     - extracted
   * - ``ff_temp_85``
     - 67.9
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
     - a levels run takes 4.2 (tt), 6.4 (ss) and 5.6 (ff) CPU minutes for the converter against the 5-minute aim, and 6.7 at tt with the model's parameter decks that follow it (signoff sim, extracted core); three recorded attempts at the deck (truncation tolerance 7, then with KLU, then tolerance 30, which moved codes) in doc/failures.rst
   * - ``fretta:spec:amplifier_offset``
     - 3 sigma -5.27/+4.59 mV against +-3.75 mV with the 32/1.9 pair and 3/6 loads (mismatch, 30 samples, tt, extracted core); the same seeds read -3.63/+3.82 mV before the stage-1 comparator was resized, which moved the amplifier's draws; three recorded attempts with larger pairs left the reset-phase margin at 35 to 57 degrees

Every row that failed in this run is on that list.

.. end open
