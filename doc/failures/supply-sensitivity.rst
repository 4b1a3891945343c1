Frequency moves with the supply
===============================

The trim bench at tt picks code 16 (48.08 MHz at 1.2 V, 27 C) and then finds 45.52 MHz at
1.08 V, -40 C and 50.14 MHz at 1.32 V, -40 C. The worst error after trim is 5.17%, against the
3% limit. Temperature moves the frequency by less than 0.6% at any supply. The second attempt
below closed it.

Cause
-----

A DC run of the bias and one mirror branch at tt, with the bench's sink, splits the change from
1.08 to 1.32 V:

- The reference pin follows the supply (0.52 to 0.74 V), because it sits one diode and one series
  NMOS below vdd. The bench's NMOS sink has a finite output resistance, so its current moves from
  10.39 to 10.96 uA, about 5.5%.
- The mirror ratio moves by about 2.3% over the same range.
- The rest, about 2%, is the loop delay, which shortens as the supply rises.

Attempt
-------

We tried a cascode on the pin, with the series NMOS's gate held by an NMOS diode fed from vdd
through a resistor. The pin then still moved by 100 to 150 mV over the supply range, because the
diode's current follows vdd, and at ss, 1.08 V, -40 C the pin fell to 0.16 V, where the bench's
sink leaves saturation and its current drops to 8.8 uA. The change was taken out.

Second attempt
--------------

Each cause was fixed where it arises, after a review of the plan by hand calculation (the design
review's S1 and M1 to M7):

- The pin is held at vref by wasrel_pinamp, a symmetrical OTA that drives the gate of a follower
  (MSER) between the reference diode and the pin. The pin moves by about 5 mV over the supply, so
  the sink's current moves by about 0.2%.
- The reference branch is cascoded like every output branch, so the reference and the bases work at
  the same Vsd. At a fixed output voltage the ratio moved 2.2% over the supply before and 0.2 to
  0.4% after (scratch DC runs of the schematic).
- The phase gates start the next ramp from the comparator's output without waiting for the latch's
  second gate, and the comparator's first inverter trips low. At tt the delay from a ramp crossing
  vref to the other switch closing fell from 1347 to 1116 ps at 1.08 V and from 1127 to 962 ps at
  1.32 V in the schematic, so its change over the supply fell from 220 to 154 ps.

On the extracted core the trim bench gives 1.40% at tt (code 16), 1.85% at ss_cold (code 25) and
1.33% at ff_hot (code 8), against 3% (make record, runs/signoff_run.txt). The 1.5% stretch row is
missed at ss_cold. About 1% of the temperature spread is the bench sink's own coefficient at 0.4 V,
which the macro does not see. doc/frequency-budget.rst gives each source at each corner.

Next
----

The stretch row needs the loop delay's supply coefficient to fall further, most of which is now in
the comparator's output inverters and the phase gates, and a pin level that follows the sink's own
temperature coefficient, which the macro cannot know.
