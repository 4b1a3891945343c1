Loop delay twice the plan
=========================

The plan counted on a loop delay near 0.6 ns. The whole oscillator at tt, 1.2 V, 27 C gave
46.04 MHz at code 16 with 24 um x 24 um ramp capacitors, which is a loop delay of 1.26 ns. The
comparator takes about 0.95 ns of it and the latch and phases about 0.27 ns.

Cause
-----

A comparator that must turn a 41 mV/ns ramp into a full logic swing needs gain spread over
several stages, and each stage adds its own lag. The resistor-loaded first stage, chosen for its
offset, is not faster than the diode-loaded one.

Fix
---

The ramp capacitors were set from the simulated delay, as the plan allows:
C = (10.42 ns - 1.26 ns) x 38 uA / 0.4 V, less about 40 fF of ramp-node parasitics, which gives
23.4 um x 23.4 um (0.82 pF). The osc bench then gives 48.08 MHz at tt. A longer delay is a larger
share of the period, so its drift over supply costs more frequency error; see
supply-sensitivity.rst.
