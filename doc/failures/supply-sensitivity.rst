Frequency moves with the supply
===============================

The trim bench at tt picks code 16 (48.08 MHz at 1.2 V, 27 C) and then finds 45.52 MHz at
1.08 V, -40 C and 50.14 MHz at 1.32 V, -40 C. The worst error after trim is 5.17%, against the
3% limit. Temperature moves the frequency by less than 0.6% at any supply. This is still open.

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

Next
----

The pin needs a bias that does not follow the supply and leaves the sink 0.2 V at ss_cold, the
mirror's output resistance must rise (a longer cascode), and the loop delay's supply coefficient
must fall. This belongs to closing the corners.
