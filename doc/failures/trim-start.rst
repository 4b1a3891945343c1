Trim runs started from the operating point
==========================================

To cut the trim bench's time, each run was to start from its DC operating point with the bias already
settled, instead of from power-down release, which spends 100 to 165 ns on the bias and the start hold.

First attempt
-------------

The operating point was solved with ``.ic`` on the start hold's capacitor at vdd (hold over) and on the
latch's q at 0 V. On the extracted core at tt the operating point did not converge: dynamic and true
gmin stepping and source stepping all failed (singular matrix at the middle nodes of the comparators'
series load resistors), ngspice fell back to a transient operating point, and one run had not
finished after 11 minutes.

Second attempt
--------------

The same two nodes as ``.nodeset``. At tt source stepping converged and the loop started at once, and
the frequency over the last two cycles agreed with the osc bench's to 0.001%. At ss_cold, 1.08 V,
-40 C source stepping failed, the transient operating point stopped with "timestep too small" and the
trim bench failed.

Fix
---

With the loop free at the operating point the solver meets an oscillator, which has no stable DC
state. The operating point is now solved with the start hold's capacitor at 0.35 V, below the
threshold of its first inverter at every corner (0.41 to 0.56 V), so the latch holds both ramps in
reset and the comparators are clamped, as they are during the hold. That point converges with
dynamic gmin stepping, and the capacitor crosses the threshold within about 30 ns. Four cycles then
settle to 0.007% and one is measured, so a run is 160 ns. Against the runs of 210 ns and two measured
cycles, the frequency at every point of the ss_cold grid moved by at most 0.003%.

Over the four mismatch samples at ss_cold that make crossings runs, two samples still failed: their
operating point met the singular matrix at the middle nodes of the comparators' series load resistors
(rppd bars in series) and neither gmin nor source stepping converged. Each trim deck now sets
rshunt to 1 TOhm, a path to ground of 1 pA a volt at every node. The failing sample then converged by
dynamic gmin stepping, and at tt the frequency moved by 0.002% with it.

With 1 TOhm the trim bench at ss_cold then ran past signoff's 30-minute time-out. At the grid points
1.08 V, -40 C and 1.32 V, 105 C dynamic and true gmin stepping and source stepping all failed, and
ngspice's transient operating point had run 8 minutes without an end; the model bench's
whole-oscillator runs, which are the same decks, had met the same failure at ss_cold before.

Fix, second part
----------------

Each deck's operating point alone (a 0.2 ns transient from it, 60 s allowed) was solved at ss_cold at
codes 16, 25 and 26 over the trim grid's nine points, nominal and under four fixed mismatch seeds, 95
operating points for each setting of rshunt:

.. list-table::
   :header-rows: 1

   * - rshunt
     - Operating points that failed
   * - none
     - 7 (4 under seed 3)
   * - 1 TOhm
     - 5 (3 nominal: the two grid points above and code 25 at 1.32 V, 105 C)
   * - 1 GOhm
     - 0

1 GOhm is no fix on its own: at tt and code 16 it moved the frequency from 47.967 to 48.656 MHz
(+1.44%). It draws nanoamperes from every node, and the mirror's units carry about half a
microampere each; vbp sat 1.4 mV and vbpc 5 mV higher with it. With 1 TOhm the same run reads
47.967 MHz, 0.002% from the run without any shunt.

So each trim and model run is now two ngspice runs: a seed run with 1 GOhm, which solves the
operating point (with the start hold's capacitor at 0.35 V as before) and writes it, and the
measured run with 1 TOhm, which takes every node voltage of the seed as .nodeset. The five operating
points that failed with 1 TOhm above (three nominal, one under seed 1, one under seed 3) then converged
without gmin or source stepping, and the runs gave 47.73 to 49.05 MHz. At tt and code 16 the frequency
moved by -0.001% against the run with 1 TOhm alone. These operating-point runs were scratch decks
written from wasrel.trim's own deck text, not kept; the trim bench's figures with the change are in
doc/ci-time.rst.
