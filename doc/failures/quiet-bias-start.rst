Start of a filtered mirror gate
===============================

The plan for a quiet bias (review findings E4 and E7, sized by Q1 to Q4) puts at least 7 pF on vbp
behind a resistor with a corner near 1 MHz, decoupled to vdd, and charges it at release from
something faster than iref's 10 uA. Four starts were built as variants of the bias cell and run in
the pin-loop bench's surroundings, the first three with the comparator tails on a bias of their own
(benches/studies, recorded by make start-study in runs/start_study.txt). None of them holds the
mirror current within 1% of its final value 200 ns after release at every corner, which the
pin_loop_startup row asks, so none went into the product.

What the plan's sizes rest on
-----------------------------

These were measured first, on the pin-loop bench with small edits, outside any recorded run.

- vbp carries 2.45 pF at ss_cold, 0.13 pF of it to nodes other than vdd (5.3% of a supply step
  passes at 100 MHz). The comparator tails hold most of that share, so 0.8% (Q3) needs about 14 pF
  if they stay on vbp, and leaves the filter resistor almost no part in the corner.
- vbpc passes 45% of a supply step at 100 MHz, 15% with 0.49 pF of MIM to vdd.
- A 20 x 20 um PMOS capacitor gives 4.60 pF at 0.6 V (4.45 pF at ss_cold). Its gate current at the
  line's own working point is 0.27 nA at ss_cold, 0.63 nA at tt and 1.46 nA at ff_hot (the review's
  runs, V1 to V7 of doc/design_review.rst), so cut from the line in power-down it drifts by about
  0.3 mV/us at ff_hot and the capacitor of Q1 loses its voltage within a few microseconds of sleep.
- The kit's NMOS copies poorly with unequal drains: a 1:1 mirror at 5 uA gains 20% from 0.4 to 0.9 V
  at L = 1 um and 15% at 4 um (tt). A PMOS mirror gains about 5% per volt.

Study A: a replica booster
--------------------------

A replica of the reference branch, eight times MREF and MREFC, is switched onto the filtered line
for the start hold (gate and drain through transmission gates with half-size dummies) and sunk by
sixteen times a cascoded PMOS copy of the reference through a wide-swing NMOS cascode mirror. The
hold ends when a copy of the line current passes 0.75 of a copy of the reference current.

The booster is exact at ss_cold and close at tt, and misses at ff_hot, where the line sits at 0.93 V
and the mirror's input stack at 0.29 V: the cascode gains only about ten on this NMOS, and the sink
carries 2.8 to 3.9% too much (3.8 mV below the reference node with the booster held on at DC). At
turn-off the switch charge and the booster's gate pull-up move the line by 1 to 3 mV more, and the
error creeps out with the filter's time constant.

Study B: a self-biased cascode sink
-----------------------------------

The same booster with a cascode mirror whose input stack sits at two gate-source voltages, closer to
the line at ff_hot. At ss_cold the sink has no headroom at the line's 0.53 V and stops short.

Study C: the filter bypassed during the hold
--------------------------------------------

No booster; 1.2 pF on the line (2.45 pF in all, as vbp carries today), 54 kOhm bypassed by a
transmission gate while the hold is high, so the line starts as vbp does now. At ss_cold the gate is
too weak at 0.53 V to keep the line on the reference node; at tt and ff_hot its turn-off moves the
line by 1.6 to 2.1 mV, 2 to 3% of current, which then creeps out with the filter's time constant.

Study D: the regulated reference with an amplifier across the resistor
----------------------------------------------------------------------

After the review of studies A to C (V1 to V7 of doc/design_review.rst), the form that closed on paper:
MREF's gate on the filtered line, 18.4 pF of PMOS capacitor there for a corner of gm/(2 pi C) near
1 MHz, 35 kOhm from MREF's drain (vbr) to the line, so that vbr less the line is the current error
times R, and a PMOS-pair amplifier across the resistor driving one 1u/0.13u pull-down on the line
while the hold is high. The comparator tails stay on the line.

The pull-down, at a full gate drive, carries hundreds of microamperes and moves the 18.4 pF line by
several millivolts a nanosecond, while the amplifier, on a microampere or two, takes nanoseconds to
turn it off: the line runs well past its working point, MREF is then driven hard and vbr sits
hundreds of millivolts above the line, and the line can only come back through the reference's own time
constant, C/gm, over 100 ns. The hold also ended early, at 49 to 119 ns, because its timer ran while
the amplifier's output dipped. A second variant outside the records, with a rectified and mirrored
pull-down and a coarse pull-down on a skewed comparator, overshot as well. A start for this form
needs a pull-down whose largest current the amplifier's speed can stop within a millivolt, which
makes its slew too slow for 18 pF, or an amplifier ten times faster.

Figures
-------

.. list-table:: runs/start_study.txt, mirror current within 1% of its final value after release (ns),
   and line minus reference node 250 ns after release (mV)
   :header-rows: 1

   * - Study
     - tt
     - ss_cold
     - ff_hot
   * - A, replica booster, wide-swing sink
     - 195.2, -0.22
     - 197.3, -0.02
     - 310.0, -1.24
   * - B, replica booster, self-biased cascode sink
     - 273.7, +0.78
     - 637.6, +6.74
     - 294.7, +0.77
   * - C, filter bypassed during the hold
     - 354.0, +1.58
     - 800.2, +13.16
     - 334.4, +2.10
   * - D, regulated reference, amplifier across the resistor (line less vbr, MREF's drain)
     - 788.9, -292.1
     - 773.9, -470.0
     - 817.2, -161.3

The pin_loop_startup row allows 200 ns; the product's bias settles in 118 to 182 ns.

What went in, and what is open
------------------------------

Only the cascode bias changed: 0.49 pF of MIM from vbpc to vdd, and its replica (MCB, MNSK and the
switch MCBS) at twice the current so that vbpc settles as fast as before. The supply step's largest
period change fell from 4.86 to 4.66% at ss_cold (edge bench, a signoff sim before the change and
make record after it). The capacitor also raised the drawn core's charge ratio on its own bench at
ff, 1.08 V, 105 C from 1.269 to 1.297, 0.003 under the limit, while the whole oscillator there gives
1.091 to 1.132 (make crossings, runs/crossings.txt). The filter, its start and
the comparator tails' own bias wait for a start circuit whose last error is below about 0.3 mV at
every corner. Every device on the line that stops conducting, and every switch that opens there,
leaves its charge behind, and a replica settles where several devices agree, so mismatch alone
takes it past the budget (V3). The one form that closed on paper, study D, fails on speed: what is
left is a start amplifier fast enough to stop a pull-down of a few hundred microamperes within a
millivolt, or a filter capacitance small enough for iref to charge, with the jitter aim given up.
