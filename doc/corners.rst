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
its clock.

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
     - schematic
   * - Residue amplifier
     - ota_loop
     - phase margin and common-mode phase margin, worse of the
       amplification and reset phases (deg)
     - at least 60 deg
     - schematic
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

The residue bench takes the drawn residue_amp, because the stage-1 units
carry the fringe capacitance of the drawn Cf units and the schematic
amplifier does not, which puts about 4 % of inter-stage gain error on a
schematic run. The drawn amplifier still has the input pair (16/1), loads
(4/2) and Miller capacitor (13.6 um) from before the offset resize, so its
settling figures belong to that amplifier. At ff and 85 C the resize moved
the schematic inter-stage gain error by -0.21 % and the settling error from
0.010 to 0.003 LSB2 (``signoff sim signoff/fretta.toml residue --corner ff
--schematic``).

These runs predate the drawn core's redraw at the new sizes and the change
of its nulling resistor (l = 35 to 45 um) and Miller capacitor (16.1 to
16.5 um), which restored the reset-phase margin of the drawn core at ff.
The crossings have not been run again since, so the amplifier's figures
below belong to the earlier sizes.

3 Results
---------

Every figure below comes from one run of ``signoff sim
signoff/crossings.toml BENCH --corner CROSSING``, with ``--schematic`` for
ota_ac and ota_loop, so that the amplifier is the resized schematic. All
blocks are schematic except residue_amp in the residue bench, which is the
extracted layout. The following table gives the comparator, the input
switch and the stage-2 DAC.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Crossing
     - Decision time (ns)
     - Comparator offset (mV)
     - Gain error (%)
     - Settling (LSB2)
     - Switch stress (V)
   * - ff_hot_low
     - 3.49
     - -0.05
     - 0.005
     - 0.013
     - 1.741
   * - ss_hot_high
     - 5.25
     - 0.00
     - 0.321
     - 0.006
     - 1.919
   * - sf_cold_low
     - 3.23
     - 0.00
     - 0.298
     - 0.009
     - 1.788
   * - sf_hot_high
     - 3.72
     - 0.00
     - 0.136
     - 0.006
     - 1.919
   * - fs_cold_low
     - 4.41
     - -0.05
     - 0.130
     - 0.010
     - 1.876
   * - fs_hot_high
     - 4.81
     - -0.05
     - 0.277
     - 0.012
     - 1.922
   * - ss_rc_low
     - 4.13
     - 0.00
     - 0.024
     - 0.011
     - 1.848
   * - ff_rc_high
     - 4.02
     - 0.00
     - 0.376
     - 0.008
     - 1.918

The comparator bench reads its offset to 0.1 mV, so 0.00 and -0.05 mean no
offset that it can resolve. The following table gives the residue
amplifier.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Crossing
     - DC gain (dB)
     - Phase margin (deg)
     - Common-mode phase margin (deg)
   * - ff_hot_low
     - 67.0
     - 64.6
     - 64.6
   * - ss_hot_high
     - 74.2
     - 83.8
     - 68.9
   * - sf_cold_low
     - 73.2
     - 80.4
     - 70.3
   * - sf_hot_high
     - 74.6
     - 78.4
     - 67.8
   * - fs_cold_low
     - 73.1
     - 75.3
     - 66.7
   * - fs_hot_high
     - 63.0
     - 72.2
     - 67.4
   * - ss_rc_low
     - 73.5
     - 68.4
     - 67.8
   * - ff_rc_high
     - 67.7
     - 84.3
     - 68.7

4 Margins
---------

Every row holds at every crossing. The closest are the amplifier's gain at
fs_hot_high (63.0 dB against 60 dB), its phase margins at ff_hot_low (64.6
deg in the reset phase and 64.6 deg common mode against 60 deg, within
0.3 deg of the locked ff corner) and the input switch's stress at the high
supply (1.922 V against 1.95 V). No block needed a change for a crossing,
so ``signoff/crossings.toml`` holds the crossings with the rows of section
2 and no further case.

A bench run of each kind costs, in CPU seconds with one ngspice thread:
comparator 146 to 184, ota_ac 43 to 61, ota_loop 51 to 75, residue 36 to
62 and switch_stress 8 to 11, so the whole configuration takes about 45
CPU minutes. It is run by ``make crossings``, outside CI, which runs every
other configuration in ``signoff/``.

5 Inter-stage gain under mismatch
---------------------------------

The inter-stage gain error under device mismatch is a make target,
``make gain-mismatch``, which runs the residue bench at tt with 10
fixed-seed mismatch samples (``signoff sim signoff/fretta.toml residue
--corner tt --samples 10``, about 8 CPU minutes) on the drawn core at its
present sizes. The following table gives its result next to the nominal
run of CI.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Nominal
     - 10 samples, range
     - Sigma
   * - Inter-stage gain error (%)
     - 0.27
     - 0.23 to 0.35
     - 0.040
   * - Settling error at the end of the 1 us phase (LSB2)
     - 0.022
     - 0.004 to 0.038
     - 0.011
   * - Residue amplifier current (uA)
     - 19.0
     - 18.8 to 19.6
     - 0.29

The spread of the gain error is a tenth of its 1 % limit, and the settling
error stays well inside its 0.25 LSB2 limit in every sample.
