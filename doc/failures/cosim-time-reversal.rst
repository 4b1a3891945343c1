Counter co-simulation stopped by a time reversal
================================================

In the first whole sign-off run, one of the 16 mismatch samples of the osc bench stopped at
225 ns with "time reversal in Icarus Shim VPI", so duty_mismatch and wake_min_pulse_mismatch had
no value for it. The other runs printed one "XSPICE time is behind vtime" warning each, which is
the same event caught in time.

Cause
-----

The adc_bridge (2 ps) and d_cosim (1 ps) delays put the counter's events within a few ps of the
clk_raw edges. When ngspice rejected an analog step there, it went back to a time that Icarus had
already passed.

Fix
---

Both delays are 10 ps, about a flop's clock-to-output delay, in benches/fixture.spice. Sample 3
rerun to 300 ns no longer stops, and of nine seeds rerun with the new delays none printed the
warning, against five of nine with the old ones. en still rises about 20 ps after the clk_raw
falling edge, so the AND gate still passes whole pulses.
