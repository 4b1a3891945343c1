Slow latch and phase generator
==============================

The first latch took S through the NOR latch, an inverter, a NOR gate with pd, and a
non-overlapping pair of reset and charge gates before the charge switch closed. From S rising to
g_a falling this was 504 ps at tt and 792 ps at ss, 1.08 V, -40 C, in a latch testbench with the
timing stage's gates as load. Most of the loop delay's supply dependence came from it.

Cause
-----

Seven gate delays, three of them through stacks of three PMOS devices, sat on the path that sets
each half period. The non-overlap itself (reset released before the switch closes) cost two of
them, and the pd gating of the phases two more.

Fix
---

- The reset of one ramp is now released by the other ramp's comparator (S for ramp a, R for ramp
  b), ahead of the latch edge, in one complex gate r = NOT(Q.PDB + GB + S.RN). The charge switch
  still waits for the reset to fall, through a three-input NAND with Q and pdb, so the order holds
  by logic and not by a race.
- pd enters the phase gates directly, which removes the separate gating stage.
- The latch's NOR gates were widened (1.5 um NMOS, 6 um PMOS in series).

From S to g_a is now 265 ps at tt in the same testbench. The supply still moves this delay, which
is the main part of the open frequency error.
