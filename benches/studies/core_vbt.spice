* wasrel_core_vbt: the core with the comparator tails on their own bias, vbt, as the start study needs

.subckt wasrel_core_vbt vbp vbpc vbt t0 t1 t2 t3 t4 vref g_a r_a g_b r_b gab gbb s r pd holdb vdd vss

* MIRROR OUTPUT BRANCHES
* One branch a ramp, both on the same trim code; they sit interleaved in the drawn core.
xmirror_a vbp vbpc t0 t1 t2 t3 t4 ia pd vdd vss wasrel_mirror
xmirror_b vbp vbpc t0 t1 t2 t3 t4 ib pd vdd vss wasrel_mirror

* TIMING STAGE
* gab and gbb, the inverted switch gates from the latch, drive the charge switches' dummies.
xtiming ia ib ramp_a ramp_b g_a r_a g_b r_b gab gbb vss wasrel_timing

* COMPARATORS
* Ramp a resets the latch and ramp b sets it, so ramp b charges first after power-down. holdb keeps both
* at not-fired until the bias has settled.
xcomp_a ramp_a vref r vbt holdb vdd vss wasrel_comp
xcomp_b ramp_b vref s vbt holdb vdd vss wasrel_comp

.ends wasrel_core_vbt
