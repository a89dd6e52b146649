.. ----------------------------------------------------------------------------
.. model.rst : real-number model of the converter
.. ----------------------------------------------------------------------------

Fretta real-number model
========================

1 Design
--------

The model in ``model/`` runs the logic of ``rtl/fretta_sar.sv`` unchanged in
Icarus Verilog and replaces the analog path by real-valued equations, one
block a module. Its parameters are measured at the corner being judged by
block decks on the same netlists that the sign-off tool simulates, and are
read at time 0 from a text file named by ``+params=FILE``. A missing
parameter or an unparsed line stops the run with ``$fatal``. Noise is drawn
by ``$dist_normal`` with a fixed seed in every module, so a run repeats
exactly.

The following table gives the equation of each block. Here v is the
differential input, u(ctrl) the stage-1 array's switched units (8 for each
thermometer segment, 4, 2 and 1 for the binary bits, less the half unit h
when ctrl1[10] is set, because the half unit is wired the other way round),
and n a standard normal draw.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Equation
   * - input_sampler
     - held = a0 + a1 (v + k2 v^2 + k3 v^3) + sqrt(2kT/C1) n, at the falling
       edge of track
   * - stage1_array
     - top1 = held - s1 (u(ctrl1) - u(sampled code)), where the plates were
       sampled at mid code with the half unit in
   * - comparator_model
     - decision = (top - offset + sigma n > 0) at each rising clock edge
   * - residue_amplifier
     - out = G (1 - e) (top1 + offset) + sigma n, set when S1 closes to the
       value it reaches when S2 opens 1 us later
   * - stage2_array
     - top2 = out + sqrt(2kT/C2) n - s2 (ctrl2 - 64), held at the falling
       edge of sample and cleared by clear

The folded k2 and k3 terms hold the whole sampling transfer from the input
to the plates' final charge, the bootstrapped switch's distortion and the
top-plate junctions together. G is C1 over Cf with the amplifier's finite
gain, as the settled output gives it. The stage-2 sub-array steps are taken
as ideal fractions of the MSB step, because no parameter deck measures
them.

2 Ports
-------

The top module ``fretta_model`` has the following ports. The input is a
``real`` port, which Icarus 13 accepts with ``-g2012``.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - Clock and active-low reset of the logic
   * - vin
     - input, real
     - Differential input in volts
   * - dout[11:0], valid
     - output
     - Output code and its strobe, as from the logic
   * - track, amp, rst, sample, clear, clk1, clk2
     - output
     - Phases of the logic, for sequence checks
   * - ctrl1[10:0], ctrl2[6:0]
     - output
     - DAC controls of the logic

``model/model_bench.sv`` drives the model from a file of inputs, one a
conversion (``+input=FILE``), and writes one code a line (``+codes=FILE``).
``make model`` builds both into ``build/model/``. The benches compile their
own copy in their run folder.

3 Parameters
------------

``fretta/model.py`` runs three decks at the corner and writes the parameter
file into the run folder. The following table lists the parameters, their
deck and the value of the run at tt (``signoff sim signoff/fretta.toml model
--corner tt``, extracted amplifier core, other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 24 46 16 14

   * - Name
     - Meaning
     - Deck
     - tt
   * - sampling_offset
     - a0, offset of the sampled value (V)
     - model_path
     - -1.1e-5
   * - sampling_gain
     - a1, gain from input to sampled value
     - model_path
     - 1.00001
   * - switch_k2, switch_k3
     - Second- and third-order sampling terms (1/V, 1/V^2)
     - model_path
     - 3.8e-5, -8.6e-4
   * - stage1_step
     - s1, one unit of the stage-1 array at the plates (V)
     - model_path
     - 0.032504
   * - half_unit
     - h, half unit in units
     - model_path
     - 0.50038
   * - stage1_capacitance
     - C1, each stage-1 plate with its parasitics (F)
     - model_path
     - 2.163e-12
   * - amp_gain
     - G, top plate to stage-2 plate after 3 us
     - model_path
     - 8.3700
   * - amp_settle_error
     - e, shortfall at 1 us against 3 us (negative: overshoot)
     - model_path
     - -3.6e-4
   * - amp_offset
     - Amplifier offset referred to the stage-1 plates (V)
     - model_path
     - 1.92e-4
   * - amp_noise
     - Amplifier output noise on the stage-2 plates (V rms)
     - noise_ota
     - 4.91e-4
   * - stage2_step
     - s2, one LSB2 at the stage-2 plates (V)
     - model_path
     - 0.0042575
   * - stage2_capacitance
     - C2, each stage-2 plate with its parasitics (F)
     - model_path
     - 1.008e-12
   * - comparator1_offset, comparator2_offset
     - Comparator thresholds from a five-step search over +-5 mV (V)
     - model_path
     - -1.6e-4, +1.6e-4
   * - comparator1_noise, comparator2_noise
     - Comparator noise at stage-2 loading, used for both (V rms)
     - noise_comparator
     - 3.36e-4
   * - temperature
     - Corner temperature (K)
     - corner
     - 300.15
   * - noise_scale
     - Multiplier of every noise source, 1 for SNDR and 0 for the levels
     - bench
     - 1

``benches/model_path.sp`` samples five levels from -0.99 to +0.99 V from a
source of 1 kohm with 5 pF a side, as in the levels bench, through the
bootstrapped switches onto the stage-1 array with its comparator, S1
and the amplifier in reset, sets the array to a code that leaves a residue
within one LSB1, reads the plates with the half unit in and out and after a
one-segment step, puts 10 fC on each plate of both stages, and then
amplifies the residue onto stage 2 and steps its MSB. The sampling transfer
is a cubic fitted through the five levels. A separate copy of each
comparator on plates of its stage's size takes one step of an offset search
in each run. The stage-1 comparator's noise is taken as the stage-2 one's,
which is high, since its pair is four times wider. Its decisions are
corrected by the redundancy in any case.

4 Results
---------

The model bench converts a -1 dBFS tone of 2039 cycles in 4096 samples
(24.89 kHz) and takes SNDR, SFDR and ENOB from an FFT without a window. The
following table gives its figures from the CI run (``signoff run
signoff/fretta.toml`` on a clean clone), with parameters from the extracted
amplifier core and the schematics of the other blocks.

.. list-table::
   :header-rows: 1
   :widths: 28 24 16 16 16

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - sndr_db
     - at least 66 (70 stretch)
     - 69.63
     - 70.45
     - 68.03
   * - sfdr_db
     -
     - 75.32
     - 77.51
     - 71.68
   * - enob
     -
     - 11.27
     - 11.41
     - 11.01

The stretch row (70 dB) is met at ss only. The planted fault
``fault_model_figure`` draws the two quarter units of each Cx at the whole
unit's side, which shrinks the stage-2 steps by about 4 % against the
residue. In the sign-off fault run (``signoff run signoff/fretta.toml
--only faults``) the patched copy read 62.29 to 62.82 dB over the three
corners, so the sndr row fails. That run was stopped before its clean
reference run of every row had finished. A model run of 4096 conversions
takes about 5 CPU s in Icarus, and a whole model bench run, decks included,
took 73 to 118 CPU s on a machine shared with other runs.

5 Agreement with the transistors
--------------------------------

The levels bench runs the whole converter on transistors at eight levels and
then the model, with parameters from the same decks at the same corner and
its noise sources off, at the same inputs. ``model_error_lsb`` is the
largest difference between the two codes over the eight levels. The
start-up conversion is left out, because the model has no supply ramp, and
mismatch samples skip the model, because no row judges agreement there.
With the noise off, only ``model_path`` is run and the noise parameters are
written as zero.
The following table gives the codes of the levels bench in the CI run
(extracted amplifier core, other blocks schematic), transistors first and
model second.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Level
     - tt
     - tt model
     - ss
     - ss model
     - ff
     - ff model
   * - L1
     - 93
     - 92
     - 104
     - 104
     - 78
     - 78
   * - L2
     - 865
     - 864
     - 871
     - 871
     - 856
     - 855
   * - L3
     - 1334
     - 1333
     - 1337
     - 1337
     - 1329
     - 1328
   * - L4
     - 2047
     - 2047
     - 2046
     - 2047
     - 2048
     - 2048
   * - L5
     - 2048
     - 2048
     - 2047
     - 2048
     - 2049
     - 2049
   * - L6
     - 2820
     - 2821
     - 2815
     - 2816
     - 2827
     - 2828
   * - L7
     - 3292
     - 3294
     - 3284
     - 3285
     - 3303
     - 3304
   * - L8
     - 4007
     - 4008
     - 3994
     - 3995
     - 4023
     - 4024
   * - model_error_lsb
     - 2
     -
     - 1
     -
     - 1
     -

At tt the model reads 2 codes high at L7 and 1 at L8, the first the limit of the
agreement row. A scratch copy of the parameter deck that walked the stage-1
array through the SAR trial codes of L8 with the comparator clocked left the
plates within 65 uV (0.13 LSB) of a direct step to the final code, and
within 0.06 mV of the model's stage-1 residue. The residue of the levels run
itself was not probed, so whether the difference arises in stage 1 or after
it is not known.
