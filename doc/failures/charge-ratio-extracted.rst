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
- The discharge NMOS is widened to 2.76 um in three fingers, which lowers the park level. The recorded
  sign-off run gives the figures per corner.

The ratio still rests on the dummy cancelling the gate kick, and it depends on the relation between
the switch gate's edge and the inverted gate's. The core bench, which drives the phases from kit
cells of about the latch's strength (buf_1 for the gate, inv_2 for its inverse), reads 0.2 to 0.3
higher than the whole oscillator, where the latch drives them (scratch runs at 2.52, 2.76 and 3 um,
tt, ss_cold and ff_hot). The width was set between the two, so both benches keep a margin to 0.7
and 1.3. A faster gate driver with a slower inverse moved the core bench by 0.25 in the same runs.

At the crossings (make crossings, runs/crossings.txt) the whole oscillator stays within 0.787 to
1.086, but the core bench gives 1.327 at ff, 1.08 V, 105 C, above the 1.3 limit. The two benches
differ only in what drives the phases, so that case stays open in signoff/pending until the charge
no longer depends on the edges: a wider discharge NMOS would bring the core bench back but take the
whole oscillator at ss_cold to about 0.75.
