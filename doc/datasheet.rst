.. ----------------------------------------------------------------------------
.. datasheet.rst : Fretta converter datasheet
.. ----------------------------------------------------------------------------

Fretta 12-bit 50 kS/s pipelined SAR ADC
=======================================

1 Description
-------------

Fretta is a 12-bit, 50 kS/s, fully differential two-stage pipelined SAR ADC
in SKY130, the readout channel of a multichannel bridge-sensor interface.
Stage 1 resolves 6 bits on a segmented MIM DAC with top-plate sampling. The
residue amplifier uses inter-stage gain reduction: its feedback capacitor is
Cf = 8 Cu1, so the residue is amplified by 8 rather than 32 and the OTA needs
only about 60 dB of DC gain. Stage 2 resolves 7 bits on an
attenuation-capacitor DAC that carries the extra capacitance Cx needed at the
reduced gain. One bit of redundancy between the stages gives 12 bits. The
SAR sequencer and the redundancy addition are synthesisable SystemVerilog
(``rtl/fretta_sar.sv``).

The converter runs from one 1.71 to 1.89 V supply over -40 to 85 C, takes a
2 Vpp differential full scale, and converts one sample in 20 cycles of a
1 MHz clock. One LSB is 488.3 uV.

The following diagram shows the signal path.

::

   vinp, vinn --[bootstrap_switch x2]--+-- top plates (sar_dac1) -- comparator (stage 1)
                                       |                                  |
                                       S1 (in residue_amp)           fretta_sar
                                       |                                  |
               residue_amp: Miller OTA, SC CMFB, Cf = 8 Cu1 -- S2 -- sar_dac2 (+Cx) -- comparator (stage 2)
                                                                          |
                                                         dout[11:0] = 64*D1 + D2 - 32

The following table lists the blocks. Each is one SPICE subcircuit in
``spice/``, and ``spice/fretta_analog.spice`` wires them.

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - Block
     - Content
     - View in the testbenches
   * - bootstrap_switch
     - Bootstrapped nfet_01v8 input switch with a 0.4 pF MIM boost
       capacitor, one a side, its boosted-gate devices in an isolated p-well
     - schematic
   * - sar_dac1
     - 64 Cu1 a side (7 unary segments of 8, binary 4 2 1, dummy) and a half
       unit on its own control line, Cu1 = 31 fF MIM
     - schematic
   * - residue_amp
     - S1, Cf = 8 Cu1 with its reset, two-stage Miller OTA with a
       standard-threshold NMOS input pair, switched-capacitor CMFB, power-on
       precharge
     - extracted layout
   * - residue_phases
     - Receivers of the amplifier's phases, Cf-reset gating, precharge drive,
       CMFB non-overlap gates
     - schematic
   * - comparator
     - NMOS-input StrongARM with NAND latch (stage 1 with a 32/1 pair and
       4/1 latch devices, stage 2 with the default sizes)
     - schematic
   * - sar_dac2
     - S2 transmission gates, 3 + 4 bit attenuation DAC, Cu2 = 31 fF,
       Cx = 24 Cu2 less the top-plate parasitic, top-plate clear
     - schematic
   * - fretta_sar
     - Sequencer, both SAR registers, thermometer decoding and
       dout = 64 D1 + D2 - 32 clipped to 0 to 4095
     - RTL in Icarus under ngspice d_cosim, 2 ns bridge edges

2 Pins
------

The following table lists the ports of the converter, which is
``fretta_analog`` with ``fretta_logic`` in the testbenches.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Type
     - Function
   * - vinp, vinn
     - analog in
     - Differential input, 2 Vpp full scale, common mode 0.85 to 0.95 V
   * - vrefp, vrefn
     - analog in
     - References, 1.45 V and 0.35 V (1.1 V span)
   * - vcm
     - analog in
     - Common-mode reference, 0.9 V
   * - ibias
     - current in
     - 1 uA bias current into the residue amplifier
   * - clk
     - digital in
     - 1 MHz conversion clock, 20 cycles a conversion
   * - rst_n
     - digital in
     - Active-low reset. While it is low the input switches are open and
       the amplifier's summing nodes and CMFB capacitors are precharged.
   * - dout[11:0]
     - digital out
     - Output code, offset binary
   * - valid
     - digital out
     - High for the cycle in which dout is new
   * - vdd_switch, vdd_dac1, vdd_comp, vdd_phases, vdd_amp, vdd_dac2
     - supply
     - One supply a block, 1.71 to 1.89 V, kept apart so that the power of
       each block can be read
   * - vss
     - supply
     - Ground

The following table lists the signals between the logic and the analog
blocks.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Signal
     - Function
   * - track
     - Input switches closed (stage-1 tracking)
   * - ctrl1[10:0]
     - Stage-1 DAC: 7 thermometer segments, 3 binary bits and the half unit
       (``ctrl1[10]``)
   * - clk1, comp1
     - Stage-1 comparator clock and decision
   * - amp
     - S1 and S2 closed for the residue amplification
   * - rst
     - Cf shorted
   * - cmfb1, cmfb2
     - Non-overlapping phases of the switched-capacitor CMFB
   * - sample
     - S2 closed
   * - clear
     - Stage-2 top plates held at vcm, bridge nodes at vrefp and vrefn
   * - ctrl2[6:0]
     - Stage-2 DAC
   * - clk2, comp2
     - Stage-2 comparator clock and decision

The testbenches drive the converter as the following table gives. Every
source has a real impedance and real edges.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Signal
     - Drive
   * - vinp, vinn
     - 1 kohm with 5 pF a side
   * - vrefp, vrefn, vcm
     - 50 ohm
   * - ibias
     - 1 uA, ramped with the supply
   * - clk
     - 1 MHz pulse, 2 ns edges, 50 ohm
   * - rst_n
     - Released 2.25 us after a 10 us supply ramp, through 50 ohm
   * - supplies
     - 0 to vdd in 10 us

3 Timing
--------

A conversion takes 20 cycles of clk. Rising edges start the cycles, and
falling edges come half a cycle later. Transitions that could disturb each
other fall on different edges, as the following table shows. The logic
implements this table, and the whole-converter testbench runs it.

.. list-table::
   :header-rows: 1
   :widths: 24 50 26

   * - Edge
     - Event
     - Signals
   * - rise 0
     - S2 opens, so stage 2 holds the amplified residue
     - sample, amp low at fall 0
   * - fall 0
     - S1 opens, Cf is shorted, sar_dac1 returns to mid code with the half
       unit in, tracking starts
     - amp, rst, ctrl1, track
   * - rise 1 to 7
     - Stage-2 decisions 0 to 6, sar_dac2 updated on each following fall
     - clk2, comp2, ctrl2
   * - rise 8
     - dout and valid for the previous sample
     - dout, valid
   * - rise 9
     - Stage-2 top plates cleared to vcm, bridge nodes to vrefp and vrefn
     - clear, ctrl2 at mid code
   * - fall 12
     - Tracking ends, and the sample is taken on the stage-1 top plates
     - track
   * - rise 13 to 18
     - Stage-1 decisions 0 to 5, sar_dac1 updated on each following fall
     - clk1, comp1, ctrl1
   * - rise 14 to 18
     - CMFB refresh, one phase pair a cycle
     - cmfb1, cmfb2
   * - fall 18
     - Final sar_dac1 update with the half unit out, Cf reset and clear
       released
     - ctrl1, rst, clear
   * - rise 19
     - S1 and S2 close, and the residue is amplified for one cycle
     - amp, sample

Tracking lasts 12 us, and the code of a sample is ready 15.5 cycles after the
sample is taken. The CMFB is clocked in cycles 14 to 18 only, so no refresh
edge falls on rise 0 where S2 opens, and its phase drivers idle for the
rest of the frame. Each cycle clears about a third of a common-mode error.
From the release of rst_n until the first amplification is over it is
clocked in every cycle but cycle 19, to bring the outputs from the
precharge to vcm in time for the first conversion. The first
rising edge after the release of rst_n starts cycle 10, so the first track
phase runs from fall 10 and no conversion is left half done. The
non-overlap of S1 and S2 inside one edge comes from transistor delays in
residue_phases and sar_dac2.

4 Electrical characteristics
----------------------------

The figures of this section come from one sign-off run of the whole
converter (``signoff run signoff/fretta.toml``), read from its folder
``build/signoff/fretta`` by ``fretta/datasheet.py``. The corners are tt
(1.80 V, 27 C), ss (1.71 V, -40 C, resistors and capacitors high) and ff
(1.89 V, 85 C, resistors and capacitors low). The residue amplifier rows are
run at -40 and 85 C at each corner and give the worse of the two. Mismatch
runs use fixed seeds at tt.

Every bench that holds residue_amp simulates its extracted layout, and every
other block is its schematic (transistors with junction areas and estimated
wire loads). The netlist column of each table gives which, as read from the
cells of the run, and "model" marks a figure of the real-number model. Each
figure names the bench and the run folder under ``build/signoff/fretta/spec``
that made it. A figure of a part that is not built yet is printed as not yet
measured, and a figure that this run failed to make as not measured in this
run, with the reason. A plot whose data the sign-off run lacks may take it
from a ``signoff sim`` run of the same bench, only when both runs printed the
same figures, and its caption then names that run.

.. include:: datasheet_figures.rst
   :start-after: .. begin run
   :end-before: .. end run

4.1 Converter
~~~~~~~~~~~~~

.. include:: datasheet_figures.rst
   :start-after: .. begin converter
   :end-before: .. end converter

4.2 Residue amplifier
~~~~~~~~~~~~~~~~~~~~~

.. include:: datasheet_figures.rst
   :start-after: .. begin amplifier
   :end-before: .. end amplifier

4.3 Mismatch
~~~~~~~~~~~~

.. include:: datasheet_figures.rst
   :start-after: .. begin mismatch
   :end-before: .. end mismatch

4.4 Real-number model
~~~~~~~~~~~~~~~~~~~~~

The real-number SystemVerilog model converts a -1 dBFS tone near 25 kHz with
a 4096-point coherent FFT, with its parameters taken from the block benches
at the same corner. The levels bench converts the same eight levels with the
model and prints its largest code difference from the transistors
(model_error_lsb).

.. include:: datasheet_figures.rst
   :start-after: .. begin model
   :end-before: .. end model

4.5 Plots
~~~~~~~~~

.. include:: datasheet_figures.rst
   :start-after: .. begin plots
   :end-before: .. end plots

5 Budgets
---------

The budgets below are those of the design plan (Fretta architecture,
section 3), set against the figures of the run. The noise is referred to
the converter input at 85 C. ngspice has no periodic noise analysis, so the
measured noise is an estimate from .noise of the residue amplifier and the
stage-2 comparator's input pair, plus the sampled charge of each tracking
network and the charge that the Cf reset leaves on the summing nodes. The
last includes the amplifier's own noise in the reset phase, which the
opening reset freezes on the summing-node capacitance. It leaves out the
stage-1 comparator, whose noise the redundancy absorbs, and the noise of
the references.

.. include:: datasheet_figures.rst
   :start-after: .. begin budgets
   :end-before: .. end budgets

6 Power
-------

The levels bench feeds each block from a supply of its own and reads the
charge that each supply, reference and the bias source delivers over eight
whole conversions. The logic runs in Icarus and draws nothing in that
bench, so its power comes from the flow's estimate on the routed netlist.

.. include:: datasheet_figures.rst
   :start-after: .. begin power
   :end-before: .. end power

7 Logic
-------

The logic is synthesised, placed and routed by the kit's stock OpenROAD flow
and timed at its slow and fast Liberty corners with a 5 % derate.

.. include:: datasheet_figures.rst
   :start-after: .. begin logic
   :end-before: .. end logic

8 Layout
--------

The residue amplifier is the drawn core. ``layout/residue_amp.tcl`` draws
it in Magic from the kit's device generators: the 16 Cf units form a
common-centroid array ringed by dummies, the input pair is common-centroid
in one block of 8 um fingers, the loads and the output stage are
interleaved with dummies, and the mirror units sit in one row. The Cf units
contact their top plates over a fifth of their width to keep the fringe
capacitance of each unit small, and the two halves' tracks mirror each
other, so that each output lies between the tail and a vss track at the
same spacing. The inner nets that benches probe (sump, sumn, ctrl, v1p, v1n) are
labelled on metal in the top cell. The picture below is made from the GDS
by ``make picture``.

.. image:: residue_amp_layout.png
   :width: 90 %
   :alt: residue_amp layout

The drawn core alone, between kit MIM capacitors equal to its source and
load, has its own sign-off configuration (``signoff run
signoff/residue_amp.toml``).

.. include:: datasheet_figures.rst
   :start-after: .. begin layout
   :end-before: .. end layout

9 Not yet verified
------------------

The following parts of the converter are not verified by any run behind this
datasheet.

- The model agrees with the transistors within 2 LSB at tt only at the
  limit of its row (L7 and L8 read 2 codes high), and the cause of the last
  code is not found. Three of its parameters are estimates: the stage-1
  comparator takes the stage-2 comparator's noise, the stage-2 sub-array
  steps are ideal fractions of its measured MSB step, and the amplifier's
  finite gain is folded into its measured settled gain.
- The logic's power comes from the flow's report on the routed netlist with
  a stated switching activity, not from a gate-level simulation. The flow
  extracts the routed netlist with its single rule set at both corners, and
  the logic's GDS is not checked by DRC or LVS.
- rst_n is released asynchronously to clk, and the logic has no reset
  synchroniser. The SDC treats rst_n as asynchronous, so no recovery or
  removal check is made, and a release near a clock edge is not covered.
- The common-mode loop gain of ``ota_loop`` lies close to the negative
  real axis between about 100 Hz and 10 kHz in every phase, which is not
  explained. The common-mode margin is read at the loop's crossing near
  1 MHz, far above that band.
- The static capacitor mismatch of the SNDR budget needs a full-code
  linearity record, which is later work.
- Noise is an estimate from .noise and sampled charge, because ngspice has
  no periodic noise analysis and its devices are silent in transient.
- Only the residue amplifier is drawn. The DACs, switches, comparators and
  phase receivers are schematics with estimated wire loads.
- The crossed corners (``make crossings``) and the inter-stage gain under
  mismatch (``make gain-mismatch``) are run outside CI, and their figures
  are not part of this datasheet.

The following open items and failures come from the project's list of open
items and from the run.

.. include:: datasheet_figures.rst
   :start-after: .. begin open
   :end-before: .. end open
