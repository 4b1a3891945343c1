* wasrel: the oscillator macro

.subckt wasrel vdd vss iref vref pd trim0 trim1 trim2 trim3 trim4 en clk_raw clk

* BIAS
* The pin amplifier holds iref at vref through the follower in the bias cell. hold stays high after pd
* falls until the mirror current has settled.
xbias iref vg vbp vbpc pd pdb hold holdb vdd vss wasrel_bias
xpinamp iref vref vg pd pdb vdd vss wasrel_pinamp

* CORE
xcore vbp vbpc trim0 trim1 trim2 trim3 trim4 vref g_a r_a g_b r_b gab gbb s r pd holdb vdd vss wasrel_core

* LATCH, PHASES AND OUTPUT
* The latch takes hold as its power-down, so both ramps stay in reset until the bias has settled.
xlatch s r hold q g_a r_a g_b r_b gab gbb vdd vss wasrel_latch
xoutbuf q en clk_raw clk vdd vss wasrel_outbuf

* REFERENCE DECOUPLING
* 1 pF against the 1 kOhm source holds vref through the comparators' kickback at each crossing.
xcvref vref vss cap_cmim w=26u l=26u m=1

.ends wasrel
