.. ----------------------------------------------------------------------------
.. corners.rst : block benches at the crossed corners
.. ----------------------------------------------------------------------------

Fretta crossed corners
======================

1 Corners
---------

The locked configuration judges every row at tt (1.80 V, 27 C), at ss
(1.71 V, -40 C, resistors and capacitors high) and at ff (1.89 V, 85 C,
resistors and capacitors low), and the amplifier rows at both ends of the
temperature range. The specification allows any supply from 1.71 to 1.89 V
at any temperature from -40 to 85 C, so the process corners are also run
with the other end of the supply, the mixed device corners at both ends of
the temperature range, and the passives against the transistors. These
crossings are held in ``signoff/crossings.toml``, which carries its own
corners and rows and includes no locked limits. The following table lists
them.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 14 16 30

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors
     - Aimed at
   * - ff_hot_low
     - ff
     - 1.71
     - 85
     - low
     - amplifier headroom and margin
   * - ss_hot_high
     - ss
     - 1.89
     - 85
     - high
     - switch and gate stress when slow
   * - sf_cold_low
     - sf
     - 1.71
     - -40
     - typical
     - input switch, comparator and drivers with a slow nfet
   * - sf_hot_high
     - sf
     - 1.89
     - 85
     - typical
     - stress and leakage with a fast pfet
   * - fs_cold_low
     - fs
     - 1.71
     - -40
     - typical
     - amplifier loads and output stage with a slow pfet
   * - fs_hot_high
     - fs
     - 1.89
     - 85
     - typical
     - amplifier gain with a fast nfet
   * - ss_rc_low
     - ss
     - 1.71
     - -40
     - low
     - slow transistors against low passives
   * - ff_rc_high
     - ff
     - 1.89
     - 85
     - high
     - fast transistors against high passives

2 Benches
---------

Each block is run once per crossing on its shortest bench. The following
table gives the bench, the figure and the limit for each block. The limits
are those of the specification's rows, except the comparator's decision
time, which must leave the decision well inside the 500 ns high phase of
its clock, and the stage-2 drifts, each held to half of the settling row's
quarter LSB2 because both add at the stage-2 input. The whole converter is
run at ff_hot_low only, where the stage-2 bridge nodes leaked most before
they were cleared to the references (section 2.5 of the failure notes),
because a levels run takes about six CPU minutes.

.. list-table::
   :header-rows: 1
   :widths: 26 16 28 14 16

   * - Block
     - Bench
     - Figure
     - Limit
     - Netlist
   * - Comparator
     - comparator
     - decision time at 1 mV overdrive (ns), offset without mismatch (mV)
     - at most 20 ns
     - schematic
   * - Residue amplifier
     - ota_ac
     - open-loop DC gain (dB)
     - at least 60 dB
     - schematic, residue_amp extracted
   * - Residue amplifier
     - ota_loop
     - phase margin and common-mode phase margin, worse of the
       amplification and reset phases, each loop cut at the gates that
       start its forward path (deg)
     - at least 60 deg
     - schematic, residue_amp extracted
   * - Stage-2 DAC and S2
     - residue
     - inter-stage gain error (%), settling error at the end of the 1 us
       phase (LSB2)
     - at most 1 %, at most 0.25 LSB2
     - schematic, residue_amp extracted
   * - Input switch and stage-1 DAC
     - switch_stress
     - largest voltage between two terminals of an input-switch MOSFET (V)
     - at most 1.95 V
     - schematic
   * - Stage-2 DAC
     - stage2_hold
     - drift of the held top-plate difference while bits 5 to 0 are set one
       a cycle, worst cycle and sum of the six (LSB2)
     - at most 0.125 LSB2 each
     - schematic
   * - Whole converter
     - levels_even
     - eight evenly spaced levels from -0.98 to +0.98 V at 0.9 V common
       mode, largest error from the endpoint line (LSB), at ff_hot_low only
     - at most 2 LSB
     - schematic, residue_amp extracted

Every bench that holds the residue amplifier takes the drawn core, at its
final sizes (32/1.9 standard-threshold input pair, 3/6 standard-threshold
loads, 16.5 um Miller capacitor, nulling resistor l = 42 um). The stage-1 units carry the fringe capacitance of the
drawn Cf units, so a schematic amplifier would put about 4 % of inter-stage
gain error on the residue bench. The comparator bench takes the stage-1
sizes (32/1 pair, 4/1 latch devices).

3 Results
---------

Every figure below comes from one run of ``make crossings`` (``signoff run
signoff/crossings.toml``, SIGNOFF PASS, 10 of 10 rows) on a clean clone of
commit 41a56e7. All blocks are schematic except residue_amp, which is the
extracted layout. The following table gives the comparator, the input
switch and the stage-2 DAC. The stage-2 drift is given as the worst cycle
and the sum of the six.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12 14 12

   * - Crossing
     - Decision time (ns)
     - Comparator offset (mV)
     - Comparator hysteresis (mV)
     - Gain error (%)
     - Settling (LSB2)
     - Stage-2 drift (LSB2)
     - Switch stress (V)
   * - ff_hot_low
     - 5.05
     - -0.30
     - -0.50
     - 0.525
     - 0.027
     - 0.0030 / 0.0133
     - 1.741
   * - ss_hot_high
     - 6.72
     - -0.15
     - -0.20
     - 0.136
     - 0.162
     - 0.0017 / 0.0076
     - 1.919
   * - sf_cold_low
     - 4.31
     - -0.05
     - 0.00
     - 0.205
     - 0.010
     - 0.0020 / 0.0085
     - 1.788
   * - sf_hot_high
     - 5.13
     - -0.05
     - 0.00
     - 0.231
     - 0.069
     - 0.0030 / 0.0130
     - 1.918
   * - fs_cold_low
     - 5.51
     - -0.20
     - -0.30
     - 0.356
     - 0.009
     - 0.0018 / 0.0071
     - 1.876
   * - fs_hot_high
     - 6.22
     - -0.35
     - -0.60
     - 0.082
     - 0.071
     - 0.0018 / 0.0080
     - 1.922
   * - ss_rc_low
     - 5.55
     - -0.10
     - -0.10
     - 0.584
     - 0.008
     - 0.0021 / 0.0079
     - 1.848
   * - ff_rc_high
     - 5.20
     - -0.15
     - -0.20
     - 0.159
     - 0.145
     - 0.0023 / 0.0101
     - 1.918

The comparator bench reads its thresholds to 0.1 mV on a slow ramp. The
stage-1 sizes show an offset of up to -0.35 mV without mismatch and a
negative hysteresis of up to -0.6 mV (fs_hot_high), which the earlier 8/1
pair did not show. Both are small against the 4.5 mV share of the
comparator offset, and the hysteresis was not traced further. In the
stage-2 hold bench the bridge nodes stay between 0.35 and 1.46 V at every
crossing. The eight evenly spaced levels at ff_hot_low read 0.71 LSB,
with codes 107, 661, 1216, 1770, 2326, 2880, 3435 and 3989 and the
start-up conversion equal to the second. The following table gives the
residue amplifier.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Crossing
     - DC gain (dB)
     - Phase margin (deg)
     - Common-mode phase margin (deg)
   * - ff_hot_low
     - 74.9
     - 63.0
     - 68.0
   * - ss_hot_high
     - 78.7
     - 77.7
     - 72.0
   * - sf_cold_low
     - 78.0
     - 68.2
     - 73.0
   * - sf_hot_high
     - 78.8
     - 74.4
     - 70.9
   * - fs_cold_low
     - 78.1
     - 68.0
     - 71.0
   * - fs_hot_high
     - 71.8
     - 69.5
     - 69.5
   * - ss_rc_low
     - 78.2
     - 65.1
     - 70.5
   * - ff_rc_high
     - 75.8
     - 76.0
     - 71.8

4 Margins
---------

Every row holds at every crossing. The closest are the amplifier's phase
margin at ff_hot_low (63.0 deg in the reset phase against 60 deg), its gain
at fs_hot_high (71.8 dB against 60 dB), the inter-stage gain error at
ss_rc_low (0.58 % against 1 %) and the input switch's stress at the high
supply (1.922 V against 1.95 V). The stage-2 drift had missed its rows at
ff_hot_low, fs_cold_low, fs_hot_high and ff_rc_high, and the levels at
ff_hot_low, until the bridge nodes were cleared to the references (section
2.5 of the failure notes). No other block needed a change for a crossing.

The standard-threshold input pair and loads raised the gain at
fs_hot_high from 62.7 to 71.8 dB. The corrected loop-gain bench reads the
common-mode margin 2 to 6 degrees lower than the earlier bench, whose
Norton probe took the cut admittance as the drawn capacitors alone
(section 4.11 of the failure notes).

The whole configuration took 59.9 CPU minutes (3554.7 s user and 38.1 s
system) and 12.9 minutes on the 8 cores of an Intel Xeon Processor at
2.00 GHz, alone on the host. It is run by ``make crossings``, outside CI,
which runs every other configuration in ``signoff/``.

5 Inter-stage gain under mismatch
---------------------------------

The inter-stage gain error under device mismatch is a make target,
``make gain-mismatch``, which runs the residue bench at tt with 10
fixed-seed mismatch samples (``signoff sim signoff/fretta.toml residue
--corner tt --samples 10``, 11.3 CPU minutes on the Intel Xeon Processor at
2.00 GHz) on the drawn core at its final sizes, with the stage-1
comparator at its stage-1 sizes. The following table gives its result next
to the nominal run of the same command (commit 175d494, before the CMFB
clock change and the clear of the stage-2 bridge nodes to the references,
not repeated since). The nominal
settling figure is the worse of -40 and 85 C, and the samples are at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Nominal
     - 10 samples, range
     - Sigma
   * - Inter-stage gain error (%)
     - 0.32
     - 0.23 to 0.39
     - 0.060
   * - Settling error at the end of the 1 us phase (LSB2)
     - 0.036
     - 0.011 to 0.023
     - 0.003
   * - Residue amplifier current (uA)
     - 19.0
     - 17.8 to 19.7
     - 0.57

The gain error stays under half of its 1 % limit in every sample, and the
settling error well inside its 0.25 LSB2 limit.
