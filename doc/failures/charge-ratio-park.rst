Charge ratio low with the switch node parked at V_on
=====================================================

The first timing stage used a 2 um discharge NMOS, which parked ia close to the charge switch's
conducting voltage, as the plan asks. At tt the charge in the first 200 ps came out at 0.56 of the
mid-ramp current times 200 ps.

Cause
-----

- The charge switch's gate falls by the whole supply and pulls ia down by about 25 mV through its
  gate-source capacitance, so the mirror must lift ia again before the switch carries its current.
- The switch node under the discharge diode recharges when that switch opens and takes its charge
  from ia.
- ia also rises by 15 to 35 mV from the start of the ramp to its middle, because the switch needs
  more gate drive as its drain rises.

Fix
---

The discharge NMOS was narrowed to 0.8 um, which parks ia about 80 mV above its mid-ramp level at
tt. The charge that the park step hands to the ramp then cancels the gate kick. A sweep of the
width at tt, ss_cold and ff_hot in a scratch folder gave 0.80 to 0.82 at 1 um and 0.90 to 0.94 at
0.8 um, so the offset tracks over the corners. The osc bench gives 0.947 and 0.951 at tt; the
figures at every corner are in the CI run.
