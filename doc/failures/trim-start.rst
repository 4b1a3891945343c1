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
