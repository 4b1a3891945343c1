Charge ratio off on the extracted core
======================================

With the wider charge switch, the dummy switch and a 2 um discharge NMOS, the schematic gave a charge
ratio of 0.97 to 1.07 over the corners and codes 0 and 31. On the first extracted core the whole
oscillator gave 1.18 to 1.37, outside the 1.3 limit at tt and ff_hot.

Cause
-----

- The extraction put 118 fF on ia and 107 fF on ib, against the 8 fF that the schematic's wire load
  had estimated. The mirror array is interleaved, so each output track runs through all five banks.
- The ia and ib tracks ran side by side, 47 fF from each other. When one switch opens and the other
  closes at the same instant, the nodes move in opposite directions and each kicks the other.
- The park step (park level less the level the switch conducts at) times the extracted capacitance
  then outweighs the gate kick, which the dummy already cancels.

Fix
---

- The metal2 tracks of each bank are reordered (vdd, mid_a, ia, mid_b, ib, gate_a, gate_b), so ia and
  ib no longer face each other. The coupling between them fell below 1 fF; ia keeps about 120 fF to
  vss and to its own branch's mid nodes.
- The discharge NMOS is widened in three fingers, which lowers the park level (2.76 um first, then
  2.88 um, below).

The ratio still rests on the dummy cancelling the gate kick, and it depends on the relation between
the switch gate's edge and the inverted gate's. The core bench, which drives the phases from kit
cells of about the latch's strength (buf_1 for the gate, inv_2 for its inverse), reads 0.2 to 0.3
higher than the whole oscillator, where the latch drives them (scratch runs at 2.52, 2.76 and 3 um,
tt, ss_cold and ff_hot). The width was set between the two, so both benches keep a margin to 0.7
and 1.3. A faster gate driver with a slower inverse moved the core bench by 0.25 in the same runs.

With that width, the crossings (make crossings) kept the whole oscillator within 0.787 to 1.086, but
the core bench gave 1.327 at ff, 1.08 V, 105 C, above the 1.3 limit. The two benches differ only in
what drives the phases, so the width has to sit between them.

Attempts at the crossing
------------------------

Each attempt changed the schematic and the layout script alike, and ran the core bench at the
crossing (``signoff sim benches/records_core.toml core --corner ff_low``) and the osc bench at
ss_cold (``signoff sim signoff/wasrel.toml osc --corner ss_cold`` or ``benches/records.toml`` at
ss_cold and ss_passives_bcs, where the whole oscillator's ratio is lowest) on a copy of the
project.

.. list-table::
   :header-rows: 1

   * - Change
     - Core bench, ff_low (at most 1.3)
     - Whole oscillator, ss_cold (at least 0.7)
   * - none (discharge 2.76 um, dummy 3 um)
     - 1.327
     - 0.792
   * - dummy 2.8 um
     - 1.315
     - not run
   * - dummy 2.7 um
     - 1.309
     - not run
   * - discharge 3.0 um
     - 1.248
     - 0.719
   * - discharge 3.3 um
     - 1.160
     - 0.655
   * - discharge 2.88 um
     - 1.286
     - 0.751 (0.751 at ss_passives_bcs too)

The dummy barely moves the core bench, because its gate follows the switch gate through an inverter
in both benches, and its kick lands after the switch has closed. The discharge NMOS moves both
benches by about 0.3 per um, in the same direction. We took 2.88 um, which leaves both a margin of
0.014 and 0.05. The ratio still depends on the phase edges, so the margins are thin, and a mismatch
sample at ss_cold can fall below 0.7 (the charge row is not judged over mismatch; 0.785 was the lowest
of the 16 samples at tt with 2.76 um). The crossings with 2.88 um are recorded by make crossings in
runs/crossings.txt.
