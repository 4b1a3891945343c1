Comparator delay against supply and temperature
===============================================

The comparator had to run every stage on a copy of vbp (D3) with its tails saturated at ss_cold and
1.08 V (D2). The first candidates met that and were no better on the frequency error, because the
delay after the decision still followed the supply.

Candidates
----------

Each was run in a block bench (38 uA into a 23 um ramp capacitor, vref through 1 kOhm, the latch's
input as load) at 1.08, 1.2 and 1.32 V at tt, ss_cold and ff_hot, and the better ones in the whole
oscillator on schematics over the nine supply and temperature points of each corner. These were
scratch runs outside the project.

- A current-mirror comparator (PMOS pair on diode loads, copied into a push-pull node x and two
  inverters) took 0.92 to 1.18 ns and moved by up to 200 ps from 1.08 to 1.32 V at ss_cold. The
  first stage's gain is near 2, so x rises slowly and crosses the first inverter's threshold, which
  sits at 0.65 to 0.75 V at ss_cold and follows vdd, late.
- A resistor-loaded first stage driving a second PMOS pair on its own tail, with x rising at the
  decision and two inverters, moved by 140 to 160 ps at ss_cold for the same reason. Its x also rose
  at power-down release at ff_hot, when the second stage starts before the first one has a level.
- The chosen circuit lets x fall at the decision, pulled down by three times the second stage's
  current, into one inverter with a strong PMOS, which answers about one PMOS threshold below vdd.
  Its delay moved by 5 ps at tt and 30 ps at ss_cold over the supply. In the whole oscillator the
  frequency moved by at most 0.42, 0.56 and 0.40% over the nine points at tt, ss_cold and ff_hot,
  against 1.22, 1.72 and 1.19% with the earlier comparator. The wake-up glitch is held off by the
  start hold, which keeps x clamped high until the first stage has its level.

What the design review found
----------------------------

The 3:1 ratio at x makes the comparator fire slightly before the second pair's balance, 9 to 29 mV
below vref, and that early trip grows when hot. It is part of why the frequency hardly moves with
temperature, and its spread over mismatch is not trimmed (C1 in doc/design_review.rst). Two
variants were run in the whole oscillator on schematics:

- larger diode loads and mirror (MN3, MN4 and M7 at 4u, M5 at 12u, M6 and M8 at 4u), which keep the
  second pair saturated at tt and ff_hot (C2): the comparator slowed to 1.1 ns and the frequency
  moved by up to 0.90 to 0.94% over the nine points;
- the same with M6 three times M8, so x trips at the pairs' balance: 1.35 ns and 1.51 to 1.96%.

Over four mismatch seeds at tt and at ss with wcs passives, 1.2 V, the frequency from -40 to 105 C
moved by up to 0.5% with the chosen sizes and up to 0.66% with diodes of 2u, so the larger devices
did not clearly narrow the spread either. The chosen sizes stayed.
