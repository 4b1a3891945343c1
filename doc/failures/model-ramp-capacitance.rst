Model too slow with the small-signal ramp capacitance
=====================================================

The first cut of the model took the ramp capacitance from an ac run at 1 MHz with the ramp held at
several voltages and the switch closed. On the extracted core at tt it gave 47.57 MHz at code 16
against 47.86 MHz for the whole oscillator, and at ff_hot it was 0.28 to 0.86% low over codes 0,
16 and 31, within the 1% of the model_agreement row but with little margin.

Cause
-----

- Near the trip point the comparator's input pair starts to conduct, and at 1 MHz its input
  capacitance carries the first stage's Miller gain. At tt the ac capacitance rose from 847 fF at
  0.02 V to 875 fF at 0.4 V, and at ff_hot from 771 fF to 806 fF between 0.02 and 0.3 V. At 30 MHz
  the same node read 772 fF at 0.2 V against 780 fF at 1 MHz (ff_hot).
- A ramp crosses that region in one or two nanoseconds, so it sees only part of that charge, and
  the part it sees grows as the ramp slows. In the loop-delay run at ff_hot the ramp lost 63 ps
  between 0.3 V and the trip point at code 0 and 20 ps at code 31, against a constant charge per
  volt.

Fix
---

- The ramp's charge per volt is taken from its straight part (0.1 to 0.2 V) in the loop-delay runs,
  at the current that the DC sweep gives there.
- The time the ramp loses between 0.2 V and the trip point is a delay term of its own (t_in),
  measured at codes 0, 16 and 31 like the other delay terms and interpolated between them.

With both, scratch fits on the extracted core came within 0.17% of the whole oscillator at tt and
ff_hot at codes 0, 16 and 31. The model bench prints the figure at every corner in each sign-off run.
