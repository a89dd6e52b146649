.. ----------------------------------------------------------------------------
.. design_review.rst : findings against the Fretta plan and their cover
.. ----------------------------------------------------------------------------

Fretta design review
====================

1 Findings
----------

Findings R1 to R10 come from the review of the plan against the
specification before any circuit was designed, worked by hand. R11 and R12
come from a second reading of the plan, and both held for it. R13 to R24
come from the review of the first transistor circuit and of the changed
plan. R25 to R31 come from the review of the whole converter, R34 from
the review of the plan for the steps beyond the specification, and R39
from a levels run at a crossed corner. Rows for
R28 to R30, R32, R33 and R35 to R38 are added with the work that answers
them. The table gives each finding with its failing case, severity, the fix that was taken
into the design, and the run or test that now covers it. Parts of a cover
that are not built yet stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the half-LSB1 shift kept through the final DAC update the residue
       is one-sided, so a +5 mV comparator offset at +20 mV input puts the
       amplified residue beyond the stage-2 range and dout 10 LSB low.
     - serious
     - The half unit has its own control line (``ctrl1[10]``) and is switched
       in the final update, which centres the residue on zero.
     - ``levels`` rows (L4 and L5 near a stage-1 threshold), every corner and
       five mismatch samples.
   * - R2
     - The stage-2 top-plate parasitic Cp2 (about 15 fF) shrinks the stage-2
       steps against the sampled residue by 3 %, a +-1 LSB sawtooth.
     - serious
     - Cx is 24 Cu2 less the estimated Cp2, and the bridge capacitor includes
       its node parasitic. Inter-stage gain error budget 1 %.
     - ``residue`` bench: ``gain_error_pct`` (project row ``interstage_gain``)
       and the measured gain, every corner; ``levels`` rows.
   * - R3
     - Phase transitions shared clock edges, so the DAC return could reach
       the summing node before S2 opened (57 LSB2 of error).
     - serious
     - The timing table of the plan, section 4, with S2 opening on the rising
       edge of cycle 0 and the other transitions on later edges.
     - ``levels`` and ``residue`` benches run the real phases. The ``logic``
       bench checks the phase table of every conversion around the model
       (row ``logic_bench``), and the planted fault ``fault_logic`` (S2
       opening with S1) fails it.
   * - R4
     - Shorting Cf does not store the OTA offset, which was missing from the
       redundancy budget.
     - moderate
     - Redundancy shared out as 6 mV comparator, 4 mV OTA, 4 mV noise and
       1.5 mV settling and kickback.
     - ``comparator`` bench (systematic offset, run by hand, as no row names
       it) and the ``levels_mismatch`` row (five mismatch samples).
   * - R5
     - All eight levels had the same stage-1 residue, so an inter-stage gain
       error vanished in the endpoint fit.
     - serious
     - Levels with residues of both signs from 4 to 30 LSB, two of them near a
       stage-1 threshold.
     - ``levels`` rows. The model agreement row is pending with the model.
   * - R6
     - In reset the OTA runs at unity feedback with a light load and its loop
       was unstable while the amplification loop showed 68 degrees.
     - serious
     - ``ota_loop`` reports the worse of the amplification and reset phases
       for both loops.
     - ``ota_pm`` and ``cm_pm`` rows.
   * - R7
     - Settling had been derived for one pole, and stage-2 top plates carried
       part of the previous residue into the next.
     - moderate
     - OTA sized for two-pole settling. The stage-2 top plates are cleared
       to vcm, and the bridge nodes to the references, in cycles 9 to 18. The
       residue bench settles a largest residue after one of the other sign.
     - ``settling`` row.
   * - R8
     - Eight levels runs of 15 CPU minutes, plus faults in blocks without a
       short bench, did not fit a 30-minute CI.
     - moderate
     - The levels run is held to 10 CPU minutes (limit 20 minutes on its
       bench), and planted faults aim at short benches.
     - CPU time of the levels run, recorded in the README.
   * - R9
     - After the supply ramp the outputs rest at 0 V and cut off the NMOS
       input pair through the shorted Cf, so the amplifier can stay dead.
     - serious
     - While ``rst_n`` is low the summing nodes are held at vcm and the CMFB
       capacitors are precharged.
     - ``startup`` row (first conversion after the ramp) and
       ``startup_cm_v`` of the ``residue`` bench.
   * - R10
     - The summing nodes and the CMFB node are held only by charge, so .op is
       singular or biased through gmin, and .noise of a StrongARM at its .op
       means nothing.
     - serious
     - AC and noise benches run a transient to steady state and tie those
       nodes to the voltages found, for .op, .ac and .noise only. The ties
       are 1 Gohm, not 1 Tohm, because at 85 C the junction leakage exceeds
       the 1 pA that a 1 Tohm tie carries; their poles stay below 2 kHz.
       Comparator noise comes from .noise of the input pair at integration
       bias over the measured integration time.
     - ``ota_gain``, ``ota_pm``, ``cm_pm`` and ``noise`` rows.
   * - R11
     - Stage 2 samples on its top plate, so a Cp2 19 fF above its estimate
       grows D2 by 4 %. The eight levels stay within 1.7 LSB and the model,
       which lacks the error, reports 68 dB where the converter makes
       about 63.4 dB.
     - serious
     - The residue bench measures the stage-2 steps with the real comparator,
       switches and wiring against a stage-1 unit step, and holds the ratio
       to the 1 % budget. The model is to take that ratio as its inter-stage
       gain.
     - Project row ``interstage_gain`` on ``residue.gain_error_pct``, every
       corner. The model takes the amplifier's gain and the stage-2 step
       measured at the same corner by its parameter deck
       (``benches/model_path.sp``), and the planted fault
       ``fault_model_figure`` (Cx quarter units drawn whole) fails ``sndr``.
   * - R12
     - The stage-1 top-plate parasitics (0.15 pF and the half unit in the
       plan) shrink every DAC step by 2.0/2.17, so with a 1 V reference span
       the converter saturates at about +-0.92 V. The old end levels
       (-0.869 V and +0.903 V) never reached the lost range. The first-cut
       circuits shrink the steps by about 3 % (2.136 Vpp span with 1.1 V
       references, schematic, CI run at tt), which would still saturate at
       +-0.97 V.
     - serious
     - The reference span is widened to 1.1 V (vrefp 1.45 V, vrefn 0.35 V),
       the ratio of total top-plate capacitance to 64 Cu1 with margin, and
       the end levels move to -0.99399 V and +0.99624 V.
     - ``levels`` rows, and the project row ``fullscale`` on
       ``levels.fullscale_vpp`` (span of the endpoint line, at least 2 Vpp),
       which reads 2.083, 2.096 and 2.067 Vpp at tt, ss and ff with the
       larger stage-1 comparator (CI run).
   * - R13
     - At ff the eight codes bowed 0.7 to 1.6 LSB below the endpoint line,
       with the top level stretched (3967 against 3958 at tt).
     - moderate
     - ``stage1_hold`` showed the stage-1 sample, DAC step and hold straight
       within 0.16 LSB at ff with the first-cut and the new input switch
       alike, and no droop over the hold. With the extracted core, the
       stage-1 unit fringe and the recentred Cx the levels read 0.78, 0.52
       and 0.71 LSB at tt, ss and ff, and with the larger stage-1
       comparator 0.54, 0.57 and 0.99 LSB (CI runs). The single cause of the
       first bow was not isolated (section 6 of the failure notes).
     - ``levels`` rows at every corner; ``stage1_hold`` bench (run by hand).
   * - R14
     - Matching was shown only on the whole converter at tt with five
       samples. The amplifier's offset estimate was over its share.
     - moderate
     - Mismatch bench with 30 fixed-seed samples, comparator offset and
       amplifier offset at the stage-2 input by 3 sigma within 4.5 mV and
       3.75 mV. The amplifier's input pair grew to 32/1.9 and its loads to
       3/6, and the Miller capacitor to hold the reset-phase margin. The
       stage-1 comparator takes a 32/1 pair and 4/1 latch devices, while
       stage 2 keeps the small pair that Cx is trimmed against.
     - Project rows ``comparator_offset`` and ``amplifier_offset`` on the
       ``mismatch`` bench, both met (the second since R27); ``ota_pm`` and
       ``cm_pm``.
   * - R15
     - The input switch's gate rose above vdd at the start of tracking,
       50,000 times a second, and no row bound device voltages.
     - serious
     - Boosted-gate devices in an isolated p-well on the boost capacitor's
       bottom plate, that plate held at vss until the gate is up, and a
       wide low-threshold cascode for the gate discharge.
     - Project row ``switch_stress``: every terminal pair of every MOSFET
       of ``bootstrap_switch`` within 1.95 V, the limit of the kit's 1.8 V
       devices (SKY130 PDK documentation, Device Details, 1.8V NMOS FET and
       1.8V PMOS FET, operating voltages where SPICE models are valid), at
       every corner. Planted fault ``fault_circuit``.
   * - R16
     - The residue bench counted the 1 uA bias twice.
     - minor
     - Term dropped. The levels bench feeds every block from its own supply
       and prints the power of each, which add up to ``power_uw``.
     - ``residue`` bench; ``power_*_uw`` figures of ``levels``.
   * - R17
     - The noise command computed kT/C from MIM sizes parsed out of the
       kit's files.
     - minor
     - The sampling noise now comes from .noise of the charge that each
       tracking network takes on, which holds every parasitic.
     - ``noise`` row; ``tests/test_noise.py``.
   * - R18
     - The residue bench's controls were 300 lines of typed PWL.
     - minor
     - Periodic phases are pulse sources and only the codes are short PWL.
     - ``residue`` bench.
   * - R19
     - CI took 280 CPU minutes, too long for a 2-core machine.
     - serious
     - The residue bench runs in under a CPU minute. The levels run was cut
       from about 11 to 4.2 to 6.4 CPU minutes for the converter, short of
       its 5-minute aim after three recorded attempts, and the model's
       decks add about 2.5. The whole ``.ci/run`` is measured on a clean
       clone (122.4 CPU minutes).
     - CPU time of ``.ci/run`` in the README; the levels aim stands open in
       ``signoff/pending``.
   * - R20
     - clk1, clk2 and cmfb1 are the clock ANDed with enables, and cmfb2 is
       their inverse, so the stock flow would time them as data from the
       clock pin and could buffer them into glitches.
     - moderate
     - The SDC declares each as a -combinational generated clock on its
       output port, and gives each clock gate its own setup and hold checks,
       because OpenSTA adds none to a gate that drives only a port. The
       logic bench checks the phase order.
     - ``flow`` bench, rows ``logic_setup``, ``logic_hold`` and
       ``logic_route`` at the slow and fast Liberty corners with a 5 %
       derate; ``logic`` bench.
   * - R21
     - A slow ramp for 30 mismatch samples would have cost 60 to 90 CPU
       minutes and often held no crossing.
     - serious
     - Offsets found by bisection inside one run over +-10 mV.
     - ``mismatch`` bench, CPU time a sample in the README.
   * - R22
     - The level table was computed for a 2.0 V span, so L4 and L5 missed the
       stage-1 thresholds at the measured span.
     - moderate
     - L4 and L5 sit at -0.000244 V and +0.000244 V, where the decision
       between D1 = 31 and 32 falls whatever the span.
     - ``levels`` rows at every corner.
   * - R23
     - Levels 1910 codes from mid-scale need the model's span right to
       0.1 % for agreement within 2 LSB, and MIM ratios alone miss the
       top-plate parasitic by 2.9 %.
     - moderate
     - The model's parameter deck measures the stage-1 step at the top plate
       with the real array, switches, comparator and half unit, and the
       sampling transfer at five input levels, at the same corner.
     - Row ``agreement`` on ``levels.model_error_lsb`` at every corner.
       At tt it reads 2 LSB, at the limit, and the cause of the last
       code is not found (section 4 of the failure notes).
   * - R24
     - Under a layout fault only nets labelled in the top cell are probed,
       so the amplifier benches' probes would float.
     - minor
     - sump, sumn, ctrl, v1p and v1n are labelled on metal in the top cell
       of ``residue_amp``.
     - ``layout_cf_swap`` fault, caught by ``lvs``.
   * - R25
     - On the slow host, with two other simulations running, the levels runs
       passed the bench's 16-minute limit, seven locked rows gave no value
       and ``signoff run`` ended in ERROR. fretta/spicerun.py kept a second
       limit of its own.
     - serious
     - The levels deck runs with a charge tolerance of 5e-15 and no device
       bypass, whose codes equal those of runs with 1e-15 and 2e-16 at ss,
       ff and in the samples that moved. Bypass with 2e-14, taken first,
       moved codes in six of the eight runs by up to 2 (failure note 6.8).
       The logic clocks the CMFB only in the five cycles before each
       amplification, which took 18 % of the time points out of a run, and
       the noiseless model skips its noise decks. Every bench's time-out is at least three times its CPU time
       on the slow host (levels 40 minutes, flow 36, residue 8, model 10,
       the rest 30), and fretta/spicerun.py keeps no limit of its own. The
       levels runs still stand above their share of CI, listed in
       ``signoff/pending``: reltol = 2e-4 moved codes in four of the eight
       runs and 5e-5 reads the kept deck's codes, so both tolerances are
       converged at their edge, and a profile puts the time where the
       comparators decide (failure note 6.5).
     - CPU table of the README with its host, and the ``minutes`` of each
       bench in ``signoff/*.toml``; ``tests/test_spicerun.py``; the
       ``logic`` bench checks the CMFB clock's cycles in every conversion.
   * - R26
     - ota_loop applied Tian's probe as a Norton equivalent across Cf alone,
       while the extracted core holds about 10 fF of wiring between each
       summing node and its output. The amplification loop gain read a flat
       29.5 dB where about 50 dB is real, and the common-mode margin about
       6 degrees high.
     - moderate
     - ota_loop is a command bench that copies the netlist under test with
       the gates of the input pair and of the CMFB device on ports of their
       own, and closes each loop there through series probes, so that every
       element of the return path stays in the loop. It prints the voltage
       and current halves beside the loop gain: 49.7, 52.1 and 61.9 dB at
       1 kHz (tt, 85 C, extracted core, first amplifier).
     - Rows ``ota_pm`` and ``cm_pm`` at every corner and both temperatures;
       ``tests/test_loop_gain.py``; the datasheet's loop-gain plot.
   * - R27
     - The amplifier offset row read 3 sigma -5.27/+4.59 mV against
       +-3.75 mV, after three attempts that only enlarged the low-threshold
       pair, and the extracted core's halves were wired differently.
     - serious
     - The input pair, the loads and their diode are standard-threshold
       devices at the same sizes, which cuts the offset at the stage-2 input
       to 3 sigma -2.86/+2.46 mV (mismatch, 30 samples, tt, extracted core). The two halves'
       tracks are mirrored in the layout. With no mismatch drawn the
       extracted core reads -0.051 mV.
     - Row ``amplifier_offset``, and ``ota_pm`` and ``cm_pm`` on the
       corrected loop-gain bench.
   * - R31
     - Smaller faults: the SDC's gate-pin multicycles were warned about as no
       endpoint, the datasheet tied the drawn-core run to no converter run,
       the settling plot compared values before and after S2 opened, the
       noise estimate left out the Cf reset, and ``make sim`` also ran the
       five mismatch samples. The model's items are answered with the model.
     - minor
     - The multicycles name the pin with ``-through`` (removing them left
       -500 ns of setup slack, so they were not inert), and flow/run.py
       fails on any SDC warning. ``make signoff`` stamps each run with its
       commit and GDS digest, and ``make datasheet`` refuses runs whose
       stamps differ. The settling plot compares the 1 us and 10 us runs at
       the same time from S2 opening. The noise estimate adds the charge that
       the Cf reset leaves on the summing nodes, from .noise. ``make sim``
       passes ``--samples 0``.
     - ``flow`` bench and ``tests/test_flow.py``; ``tests/test_stamp.py``
       and ``tests/test_datasheet.py``; ``noise`` row and
       ``tests/test_noise.py``; the Makefile.
   * - R34
     - Scaled to the slow host, the CI took about 229 CPU minutes against
       150, before the planned steps add their share.
     - serious
     - The plan's CPU shares on the slow host. The amplifier benches'
       pre-transients are capped at 50 ns, the noise bench shares one
       transient, and the inter-stage gain row runs at the ends of the
       temperature range, which takes three residue runs out of CI. The
       flow's router reuses the stored pin access. The whole ``.ci/run``
       took 115.3, 122.8 and 101.9 CPU minutes on three clean-clone runs
       on an AMD EPYC host, with the levels deck's converged charge
       tolerance, about 166, 177 and 147 on the slow host against 180. The levels runs stand above their share, listed in
       ``signoff/pending``; the amplifier benches and the mismatch samples
       are within theirs on a quiet host.
     - CPU time of ``.ci/run`` in the README, scaled to the slow host.
   * - R39
     - Eight levels at 0.9 V read 2.29 LSB at ff, 1.71 V, 85 C, because the
       stage-2 bridge nodes swung past the rails and their clear switches
       leaked.
     - serious
     - Bridge nodes cleared to vrefp and vrefn.
     - ``stage2_drift`` and ``stage2_held`` rows; ``levels_even`` in the
       crossed corners.
