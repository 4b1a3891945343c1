Pin amplifier starved at ff_hot
===============================

The first sizing of wasrel_pinamp after the design review (tail 16u/1u, pair 8u/0.5u, NMOS mirrors
1u/2u) gave a loop gain of 12 dB and held the pin at 364 mV instead of 400 mV at ff_hot, in the
scratch run of the pin loop bench.

Cause
-----

The review asked for a wider tail, because the first tail (8u/1u) sat below its saturation voltage at
ss_cold. The wider tail carries about 30 uA at ff_hot, where the resistor bias is highest. The 1u/2u
NMOS diodes then need most of the supply, so the pair's drains rose to its sources and the pair left
saturation.

Fix
---

The four NMOS mirror devices are 4u/2u (two fingers), and the output capacitor grew from 16 um to
20 um square to keep the phase margin at ff_hot, where the unity-gain frequency is highest. The pin
loop bench (project rows pin_loop_*) gives loop gain, phase margin, start-up and pin voltage at every
corner in the recorded sign-off run.
