Charge figure taken by .meas
============================

The osc and core benches took the charge figure with ngspice's .meas: the time where the switch's gate
falls through half the supply, then the ramp's voltage at that time and 200 ps later with
``find ... at=``, the times being passed from one measure to the next through ``$&`` substitution.

Failing case
------------

Taking the osc bench's maximum step from 50 ps to 200 ps to cut its processor time moved ramp b's
figure at ss_cold from 0.9409 to 0.9506, about 1%, while every other figure moved by at most 0.005%.
A run at 10 ps steps, meant as the reference, moved it the other way, to 0.9439, and ramp a's to
0.9300. The .meas figure moved by up to 0.5% with the step size in both directions, also between runs
fine enough to resolve the window.

Cause
-----

The same runs' waveforms, with g_a, g_b and both ramps written out, were read in Python: the closing
time as a linear crossing of half the supply, the ramp's voltage at it and 200 ps later by linear
interpolation, and the slope between 0.15 and 0.25 V of the same charge, as the deck did. The closing
and the slope's two times agree with .meas to every printed digit; the two voltages taken with
``at=`` do not: at 50 ps ramp a's read -2.8133 and 4.7073 mV by .meas against -2.8059 and 4.6873 mV, a
difference of 0.4% of the charge. Why ngspice's find at= gives other values than linear interpolation
between the written points was not traced; the times reach it through ``$&`` substitution, and the
echoed figure of the 10 ps run printed as 0.93, so digits are lost on the way somewhere. Read in
Python:

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Ramp a
     - Ramp b
     - The same by .meas
   * - 10 ps
     - 0.9352
     - 0.9456
     - 0.9300, 0.9439
   * - 50 ps
     - 0.9334
     - 0.9458
     - 0.9368, 0.9409
   * - 200 ps
     - 0.9333
     - 0.9459
     - 0.9338, 0.9506

Fix
---

The charge figure is taken by the post scripts from the points the run writes: wasrel.osc for the osc
bench (each ramp's first closing after 450 ns) and wasrel.core_charge for the core bench (each ramp's
third closing), with the definition unchanged. Read so, 200 ps steps give the figure of 50 ps steps to
0.0002, and both lie within 0.2% of the 10 ps run. The osc bench now runs at steps of at most 200 ps.
The runs above were scratch copies of the osc bench at ss_cold, not kept.
