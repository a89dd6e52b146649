.. ----------------------------------------------------------------------------
.. failures.rst : design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

Fretta design failures
======================

Each note gives what failed, its cause and the fix. Figures are from
schematic simulations unless a note says otherwise.

1 Logic
-------

1.1 Outputs unknown after power-up
   Under d_cosim the flip-flops never saw a reset, because ``rst_n`` starts
   low and has no falling edge, so every output was unknown until the first
   clock edges. Every output is now also forced by ``rst_n`` itself, which
   gives the reset state about 4 ns into the run.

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
