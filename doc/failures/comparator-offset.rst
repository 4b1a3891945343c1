Comparator offset and delay
===========================

The first comparator had a diode-loaded PMOS pair, a push-pull common-source stage with a resistor
that held its output near the balance level, and two more copy stages. Its delay drifted by only
26 to 51 ps over supply and temperature at each process corner, but its delay was 0.94 ns at tt
and its offset over 16 mismatch seeds had a sigma of 16 to 24 mV. That offset is 0.4 to 0.6 ns of
ramp time, and a difference between the two comparators of that size moves the duty cycle by about
1.3% sigma, against the 47 to 53% limit.

Cause
-----

The first-stage diode loads and the copies were 0.5u/0.13u NMOS devices, chosen for speed. Their
threshold mismatch reaches the input almost undivided because the first stage's gain is 1.5.
Doubling every device's area brought the sigma to 8.8 mV but lengthened the delay to 1.7 ns, and at
ss, 1.08 V, -40 C the output no longer crossed in the bench.

Fix
---

The first stage's loads are now rhigh resistors of about 27 kOhm. A resistor has no threshold, and
the stage's gain is near 6.4 (from the jitter bench's .ac run), so the second stage's mismatch is
divided down. The second stage is a push-pull NMOS common-source stage whose pull-up is mirrored
from the reference side, so it balances at d1 = d2 whatever the resistors' spread. The offset
sigma over the same 16 seeds is 2.75 mV. The delay is 0.93 to 1.11 ns over the five corner
crossings of the block bench, and its drift within a process corner is up to about 110 ps, which
is slightly more than the first cut's.
