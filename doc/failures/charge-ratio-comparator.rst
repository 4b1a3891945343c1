Charge ratio after the comparator change
========================================

With the new comparator (every stage on a copy of vbp, a 40u/0.25u input pair) the whole oscillator
on the extracted core gave a charge ratio of 0.687 for ramp a at ss_cold, against 0.753 with the
earlier comparator and the 0.7 limit. Ramp b read 0.763, tt 0.814 and ff_hot 0.888. The core bench,
whose phases come from kit cells, still gave 0.975 to 1.163 over the three corners and 1.269 at ff,
1.08 V, 105 C (``signoff sim benches/records_core.toml core`` at every crossing).

Cause
-----

- The input pair is four times the old one. Each ramp starts from 0 V with its comparator's first
  stage as a source follower, and the tail node follows the ramp with a lag, so in the first few
  hundred ps the pair's gate charge is taken from the ramp. Scratch runs of the whole oscillator on
  schematics read 0.02 to 0.03 lower with the new comparator than with the old.
- The ramp's slope at mid ramp rose by 2% (40.2 to 41.0 mV/ns at ss_cold), which lowers the ratio by
  the same share.
- The truncation-error setting that CI now uses (xtrtol 3) reads 0.013 lower on this core than the
  default of 1 (0.687 against 0.700); on the earlier core the two agreed within 0.001.
- Ramp a reads 0.05 to 0.07 below ramp b in both benches. The extracted core puts more wiring on ia
  than on ib (D5 of the review of the drawn core), so the two switch nodes park differently.

Attempts
--------

The discharge NMOS moves both benches by about 0.3 per um, and the core bench at ff, 1.08 V, 105 C
had only 0.03 left to 1.3, so the whole oscillator was raised through the latch alone: the inverter
that drives the charge switches' dummies (gab, gbb) sets when the dummy's kick lands. Each run is the
osc bench at ss_cold and ff_hot on the extracted core (``signoff sim signoff/wasrel.toml osc``).

.. list-table::
   :header-rows: 1

   * - Dummy driver PMOS
     - ss_cold, ramp a and b
     - ff_hot, ramp a and b
   * - 3u (as before)
     - 0.687, 0.763
     - 0.888, 0.950
   * - 5u
     - 0.629, 0.709
     - 0.859, 0.913
   * - 2u
     - 0.710, 0.781
     - 0.890, 0.958
   * - 1u
     - 0.719, 0.783
     - 0.904, 0.956

A weaker driver lets the dummy's kick land after the switch has closed, inside the 200 ps that the
figure counts. We took 1u. With the ramp capacitors then enlarged to 23.15 um for the new loop delay,
the osc bench gives 0.724 to 0.954 over the three corners. The margin at ss_cold is thin. Matching the
wiring of ia and ib, which is due at the next redraw of the mirror array (D5), is expected to bring
ramp a up to ramp b.
