Design review
=============

The plan was reviewed before the first circuit was drawn, and a second review of the plan and the
specification added two cases later. The first cut on transistors was then read as a design review
reads it (F1 to F5). The change that closed the frequency error (the iref pin held at vref by a new
loop, a cascoded mirror reference, a wider charge switch with a dummy, faster phase gates) was
reviewed by hand calculation before it was built, by a reviewer who had no part in it, with the
specification and the architecture; its findings are S1 and M1 to M7. The model, the counter's benches
and flow and the datasheet add no loop, branch or block, and were not reviewed by hand; the discharge
NMOS went from 2.76 to 2.88 um under M5. The drawn core was then read again (D1 to D6). The repair
that followed (a comparator on mirrored currents in every stage, the pin amplifier's tail at half the
density, a start hold in the bias cell) was reviewed by hand calculation before it was built, by a
reviewer who had no part in it, with the specification and the architecture; its findings are C1 to C3
and T1 and T2. Of the review of the repaired comparator, E6 (the CI time) is covered here; E1 to E3
belong to later work, and E4, E5 and E7 are open with the review of the quiet-bias plan (Q1 to Q4),
the start study that followed it (doc/failures/quiet-bias-start.rst) and the review of that study's
starts by hand calculation, by a reviewer who had no part in them, with the specification and the
architecture (V1 to V7). The table keeps each finding that held, its failing case, its severity,
what was done about it and what covers it now. Figures are from the drawn and extracted core with the
other cells as schematics, in the run of signoff run signoff/wasrel.toml recorded by make record in
runs/signoff_run.txt and runs/signoff_figures.txt, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and today's figure
   * - R1
     - A switch node parked at 0 V must be lifted by the mirror before the charge switch conducts,
       taking 3 to 6 fC of the 7.6 fC that 200 ps of ramp current delivers; charge ratio 0.2 to 0.6.
     - serious
     - A diode-connected discharge NMOS on a switch NMOS parks the node near V_on. Parked at V_on the
       ratio was still 0.56 (doc/failures/charge-ratio-park.rst), so the diode parks the node about 80
       mV above its mid-ramp level, which cancels the gate kick.
     - osc.charge_ratio, both ramps, every corner (row charge): 0.908 to 1.023, and 0.839 to 1.069 over
       the 16 mismatch samples at tt. The drawn core alone (row core_charge of signoff/wasrel_core.toml,
       runs/signoff_core_run.txt): 0.990 to 1.197. Both benches take the figure in their post scripts
       since the CI-time work (doc/failures/charge-measure.rst). The planted fault that removes both
       discharge NMOS devices from the schematic and the layout is caught by core_charge. Codes 0 and 31
       are in D6.
   * - R2
     - In power-down the bench's sink keeps pulling 10 uA and drives an open iref pin negative
       until a junction breaks down, drawing about 9 uA from vdd.
     - serious
     - A series NMOS disconnects the pin and an NMOS on pd clamps it to vss, so the sink draws
       from vss. The bench sinks through a kit NMOS mirror with 10 MOhm beside it.
     - pd.idd_ua at ff_hot (row idd_pd): 1.17 uA (the pin follower's leakage, M4); pd.iref_pin_mv
       0.23 mV; osc.iref_ua at every corner: 9.99 uA at tt, 9.78 at ss_cold, 10.18 at ff_hot.
   * - R3
     - A 32-cycle count with a first edge after 110 ns ends the first clk cycle near 780 ns.
     - serious
     - The counter counts 8 cycles (parameter CYCLES) and wake_ns is taken on clk.
     - osc.wake_ns at every corner (row wake): 295.6 to 399.4 ns, with the start hold of D1.
   * - R4
     - At ss_cold a series PMOS and a stacked cascode diode leave the reference diode about 5 uA
       and put the cascode gate near -0.05 V; about 23 MHz at code 16.
     - serious
     - Series NMOS in the reference path, the cascode bias from its own replica diode and
       resistor, and a headroom check at ss_cold that includes V_on.
     - osc.freq_mhz at ss_cold (row function_corners): 43.02 MHz against at least 40; osc.iref_ua at
       every corner.
   * - R5
     - A slow first comparator stage makes the loop delay 0.8 to 1 ns, so mid code lands near
       45.9 MHz and the delay's drift takes 2% of the frequency budget.
     - serious
     - The loop delay came out at 1.26 ns at tt (doc/failures/loop-delay.rst), and the ramp
       capacitors are sized from it, so code 16 sits at 48 MHz at tt; with the comparator of D3
       the loop delay is 1.28 ns at tt and the capacitors are 23.15 um. Its supply dependence was
       closed by the comparator of D2 and D3 (doc/frequency-budget.rst).
     - osc.freq_mhz at tt (row function_tt): 47.96 MHz. trim.freq_error_pct (row freq_error):
       0.32 to 0.72%.
   * - R6
     - Comparator noise of about 0.8 mV makes 28 ps of period jitter at 25 uA.
     - minor
     - Budget corrected; the comparator's resistor-loaded first stage has a gain near 6.4.
     - jitter.period_jitter_ps at tt (row jitter): 22.58 ps on the extracted core (comparator 5.5,
       ramp current 11.5, reset 1.7 a half period, the common current noise added linearly, D4)
       and 23.50 ps on the schematic, an estimate from .noise.
   * - R7
     - Half a trim step at code 8 is 0.74%, and the loop delay grows by more than 0.1 ns at 105 C
       and 1.08 V.
     - minor
     - Budget corrected.
     - trim.freq_error_pct: 0.32 to 0.72%; the trimmed codes are 16, 26 and 7 at tt, ss_cold and
       ff_hot. The model's steps (project rows trim_step_largest and trim_step_smallest): 0.95 to
       1.49% at every corner.
   * - R8
     - pd rising 1 ns after a clk_raw edge leaves a 1.1 ns pulse on clk.
     - minor
     - No fix: the SoC moves its clock off clk before it raises pd, as the README says.
     - make pd-entry (runs/pd_entry.txt): a kit flip-flop and three delay gates raise pd 1.18 to
       1.84 ns after a clk_raw edge, and the clk pulse in flight is cut to 1.34 ns at ff_hot,
       1.60 ns at tt and 2.19 ns at ss_cold; clk and clk_raw then stay low.
   * - R9
     - Counted from the start of a 1 us supply ramp, start_ns cannot meet 500 ns.
     - minor
     - Counted from vdd reaching 1.08 V, on clk_raw.
     - powerup.start_ns at every corner (row startup): 22.3 to 38.9 ns.
   * - Second review, case 1
     - Power-down clamps that leave a comparator's first stage at its fired level let the second
       stage's load pull S or R high on release before the first stage recovers; with mismatch
       between the comparators that is a runt on clk_raw that the counter counts.
     - serious
     - Every clamped comparator node rests at its not-fired level. In the comparator of D3 the
       node x, which falls at the decision, and the gate of its pull-up mirror are held at vdd
       by holdb, and holdb rises only when the start hold of D1 ends, once the first stage has
       its level with the ramp at 0 V.
     - The comparator's block bench comp (benches/blocks/wasrel_comp.sp) releases pd with the
       ramp at 0 V and holdb 100 ns later, while vbp settles; project row comp_wake_peak (at most
       100 mV): 1.26 to 2.26 mV, on the comparator's schematic. osc.min_pulse_pct is also held
       over the 16-sample mismatch run (project row wake_min_pulse_mismatch): at least 48.52%.
   * - Second review, case 2
     - With pd low through a supply ramp the counter's flops have no reset, so en and ready can
       come up high and pass unsettled cycles at once.
     - serious
     - The counter takes a power-on reset input (por) from the SoC, ORed with pd. The powerup
       bench drives en from the co-simulated counter and releases por 20 ns after the ramp ends.
     - Project rows powerup_hold (powerup.held_cycles at least 8): 8 at every corner;
       powerup_no_early_clk (no clk edge before por is released) and powerup_ready, at every corner.
   * - F1
     - The iref pin sat one diode and one series NMOS below vdd, so the bench's sink (about 0.3 MOhm
       at 10 uA) changed its current with the supply: 45.52 MHz at 1.08 V and 50.14 MHz at 1.32 V
       at tt after trim, freq_error 5.17 to 6.00%.
     - serious
     - wasrel_pinamp holds the pin at vref through a follower (MSER) in wasrel_bias, so the pin
       does not follow vdd and leaves the sink about 0.39 V. The loop delay's supply coefficient
       was cut (faster phase gates, a low-tripping first inverter in the comparator), and the
       frequency budget is measured per source (doc/frequency-budget.rst).
     - trim.freq_error_pct (row freq_error): 0.32% at tt, 0.72% at ss_cold, 0.61% at ff_hot, and
       the stretch row (1.5%) is met. pinloop.pin_mv (row pin_voltage): 390.2 to 398.9 mV.
   * - F2
     - The switch node reached 0.86 V at ss_cold, 1.08 V, leaving the mirror's base and cascode
       0.22 V; vbpc was only 0.13 V below vbp.
     - serious
     - A 6 um charge switch with a dummy lowers the switch node, the reference branch is cascoded
       like the outputs, and vbpc comes from a PMOS diode that tracks the bases' saturation
       voltage (M2).
     - mirror.top_ratio at 1.08 V at every corner (project row mirror_top, at least 0.99): 0.9995
       to 0.9997 at a highest switch-node voltage of 0.54 to 0.70 V on the extracted core, and
       at least 0.9995 at the crossings (runs/crossings.txt).
   * - F3
     - The frequency trim reaches less far up than the current trim; at ss_cold code 31 gave only
       47.47 MHz at 1.08 V and -40 C.
     - minor
     - The shorter loop delay widens the reach. The trim search over four mismatch seeds at
       ss_cold is recorded by make crossings in runs/crossings.txt, and the reach at every corner
       by the model (make model-record, runs/model.txt, and the datasheet's trim table).
     - trim.trim_code at ss_cold (row freq_error): 26 of 31; codes 23 to 26 and 0.78 to 0.88%
       over the four seeds. In the model at ss_cold, 1.2 V and 27 C, code 31 gives 50.33 MHz
       (+4.9%).
   * - F4
     - The leaf schematics were columns of devices joined by labels.
     - minor
     - wasrel_mirror, wasrel_timing, wasrel_comp, wasrel_bias and wasrel_pinamp are drawn as their
       topology, with wires inside the cell and labels only on port nets, and so are wasrel_latch
       and wasrel_outbuf, whose netlists netgen matched uniquely against the ones before the
       redraw. The latch sheet still has 60 wire crossings without junctions.
     - The sheets of wasrel_mirror, wasrel_comp, wasrel_pinamp, wasrel_latch and wasrel_outbuf
       were rendered by xschem to PNG and read; those of wasrel_timing and wasrel_bias were
       rendered but not read. The latch bench holds the redrawn latch at every corner.
   * - F5
     - The mirror dominated the jitter estimate (16.2 of 25.1 ps).
     - minor
     - No change of its own; the extracted ramp current term is 13.5 ps.
     - jitter.current_ps: 11.47 ps at tt, of which 9.51 ps common to both branches (D4).
   * - S1
     - With both comparators high and pd low, the first candidate's phase gates (g_b = NOT[(r OR
       qb) AND rbb AND pdb]) held both switches closed and both resets released, a stable state
       that a supply ramp with vref late could reach; only pd would leave it.
     - serious
     - The early-start term is qualified by the other comparator being low: g_b = NOT[(qb OR
       (r AND sn)) AND rbb AND pdb], g_a likewise. The datasheet must ask for vref to be valid
       before pd is released (doc/datasheet.md). The powerup run with vref late is recorded by make
       vref-late (D6).
     - latch bench from every node at 0 V with both comparator outputs high (project rows
       latch_both_fired_open and latch_both_fired_reset): 0 closed switches and 0 released resets
       at every corner. The candidate's gates, run through the same deck in a scratch folder,
       kept both switches closed.
   * - M1
     - At power-down release the cascoded reference had no path until vbpc fell, so the mirror
       current would overshoot 1.45 to 2.3 times, and the first high phase could fall below 40%.
     - minor
     - vbpc is pulled to vss in power-down and its PMOS diode opened, so the reference restarts
       as a plain diode. The charge that the pin's wiring takes on release still lifts the
       reference current at ss_cold.
     - pinloop.overshoot_pct (project row pin_loop_overshoot, at most 25%): 0.0 to 4.6% with
       0.2 pF on the pin. The first pulse after release is held by the start hold (D1).
   * - M2
     - vbpc from rhigh times current put the bases below their saturation voltage at tt, ff_hot
       and ss at 105 C (-40 to -94 mV).
     - minor
     - vbpc comes from a PMOS diode of 1u/1u at the replica current, which tracks overdrive; the
       bases keep 40 to 90 mV (scratch DC runs).
     - mirror_top, and the mirror term of doc/frequency-budget.rst.
   * - M3
     - The amplifier's bias spread 3.5 times over the corners, its tail sat below saturation at
       ss_cold, and the phase margin at ff_hot was about 50 degrees with 0.5 pF on the pin.
     - minor
     - Tail 16u/1u, pair 8u/0.5u, NMOS mirrors 4u/2u (doc/failures/pin-amplifier-headroom.rst),
       output capacitor 0.6 pF; since D2 and T1 tail 32u/1u, pair 24u/0.5u in its own well,
       mirrors 4u/1u and 0.94 pF. The datasheet allows 0.2 pF on the pin.
     - pinloop at every corner (rows pin_loop_phase_margin, pin_loop_gain, pin_loop_startup):
       62.0 to 76.6 degrees, 28.6 to 30.1 dB, settled in 137 to 184 ns.
   * - M4
     - MSER leaked 0.69 uA in power-down at ff_hot.
     - minor
     - MSER halved to 10u/0.5u.
     - pd.idd_ua at ff_hot (row idd_pd): 1.17 uA.
   * - M5
     - The charge ratio rested on two cancelling charges of 6 to 8 fC, each fF on the switch node
       moving it by about 0.02.
     - minor
     - A dummy PMOS (half the switch, on the inverted gate) cancels the gate kick, and the
       discharge NMOS was widened to park near the switch's conducting level. On the extracted
       core the switch node carries about 120 fF and the ratio depends on the relation of the two
       gate edges (doc/failures/charge-ratio-extracted.rst).
     - row charge (0.908 to 1.023) and row core_charge (0.990 to 1.197). The core bench missed
       at ff, 1.08 V, 105 C with 1.327; after the attempts recorded in
       doc/failures/charge-ratio-extracted.rst the discharge NMOS is 2.88 um. With the comparator
       of D3 the whole oscillator fell at ss_cold and the dummies' driver was weakened
       (doc/failures/charge-ratio-comparator.rst); at the crossings (runs/crossings.txt) the
       whole oscillator gives 0.908 to 1.132 and the core bench 0.970 to 1.297, 0.003 under the
       limit at ff, 1.08 V, 105 C.
   * - M6
     - With 0.5 pF on the pin, the amplifier's noise reaches the mirror; the jitter bench had
       about 10 fF there.
     - minor
     - The jitter bench's pin carries 0.2 pF, the datasheet's limit, with the amplifier in the loop.
     - jitter.period_jitter_ps: 22.58 ps.
   * - M7
     - The plan's own figures overran the loop-delay, temperature and mirror lines of the budget.
     - minor
     - The budget is restated per corner from block runs (doc/frequency-budget.rst).
     - make budget, recorded in runs/budget.txt.
   * - D1
     - The first high pulse on clk_raw after release was 41.7% of the settled period at ss_cold
       (40.5% at ss with bcs passives), and the mismatch run that could take it under 40% was held
       at tt only. In power-down vbp rests at vdd and vbpc at vss; after release the pin loop
       starts late and the mirror current overshoots, so the first ramp charged about 22% fast.
       The earlier cause recorded here (charge taken by the pin's wiring) was wrong: the osc bench
       has no pin wiring, and 0.2 pF on the pin moved the figure by 0.1 point.
     - serious
     - A start hold in the bias cell: 1 uA from vbp fills a 9 um cap_cmim, and until it crosses an
       inverter's threshold, hold keeps the latch in its power-down state (both switches open, both
       ramps in reset) and holdb clamps both comparators at not-fired. The current starts only with the
       bias, so the hold ends 60 to 70 ns after the mirror current does, once it has settled.
     - osc.min_pulse_pct (rows wake_min_pulse and project row wake_min_pulse_margin, at least 44%):
       48.99 to 49.53% over the three corners, 48.80 to 49.59% at the crossings (runs/crossings.txt).
       Over 16 mismatch samples: 48.52 to 49.89% at tt on the osc bench (project row
       wake_min_pulse_mismatch) and 48.45 to 49.35% at ss_cold on the wake bench, a 300 ns deck of the
       first cycles (project row wake_min_pulse_cold_mismatch). osc.wake_ns (row wake): 295.6 to 399.4
       ns, against 225.5 to 302.8 ns before the hold.
   * - D2
     - At ss_cold, 1.08 V, with both inputs at 0.4 V the comparator's tail (24u/0.5u) had Vsd of 0.131
       V against a saturation voltage of 0.134 V, and the pin amplifier's tail 0.142 V against 0.145 V;
       the loop delay moved by 1.81% of the half period over the supply.
     - serious
     - Comparator tail at the reference's length (40u/1u) and an input pair of 40u/0.25u in its own
       well, so the pair's source sits 0.49 V above its gates. Pin amplifier: pair 24u/0.5u in its own
       well, tail and bias diode at half the density (32u/1u, 4u/1u).
     - Project rows on headroom.*_margin_mv at 1.08 V at every corner (at least 40 mV for the tails, 20
       mV for the pin amplifier's output branch): comparator first tail 61.4 to 216.9 mV, second tail
       93.6 to 332.1 mV, pin amplifier tail 89.4 to 111.6 mV, output branch 66.4 to 96.5 mV. The loop
       delay's supply term fell to 0.55, 0.67 and 0.41% of the half period at tt, ss_cold and ff_hot, of
       which the comparator is 0.14, 0.19 and 0.05% (runs/budget.txt, doc/frequency-budget.rst).
   * - D3
     - The comparator's second stage took its gate from the resistor-loaded first stage, so its current
       followed the resistors and the NMOS threshold: 44.5 to 144.5 uA and 0.72 to 1.51 ns across the
       crossings, and 539 uA for the macro at ff with wcs passives.
     - serious
     - Every stage runs on a copy of vbp: the resistor-loaded first stage (rppd, gain near 6) on its
       tail, a second PMOS pair on a tail of its own with NMOS diode loads, and a push-pull node x that
       falls at the decision (three times the second stage's current) into one inverter with a strong
       PMOS, which answers one threshold below vdd. doc/failures/ comparator-supply.rst has the
       candidates that were dropped.
     - Project rows comp_current (at most 100 uA) and comp_delay (at most 1000 ps) on the comparator's
       block bench: 69.3 to 75.8 uA and 406 to 789 ps over the three corners, 67.3 to 76.8 uA and 376 to
       789 ps at the crossings (runs/crossings.txt). The macro draws 358.5 uA at tt, 309.8 at ss_cold
       and 447.2 at ff_hot at the three corners and 388.8 uA at ff with wcs passives
       (runs/crossings.txt).
   * - D4
     - The jitter bench added the two half periods in quadrature, although the noise of the shared
       reference path moves both the same way below 1/T.
     - serious
     - A .noise run on the difference of the two branch currents gives the branch-own part; the
       rest is common and is added linearly over the two halves, an upper bound above 1/T.
     - jitter.period_jitter_ps and period_jitter_schematic_ps (rows jitter and jitter_schematic):
       22.58 and 23.50 ps at tt; the 20 ps stretch row is missed.
   * - D5
     - The binary legs are not centred on the base in the mirror array, and the extracted core
       puts 123.2 fF on ia and 108.8 fF on ib (2.17 fF between them).
     - minor
     - Not done here: it is due at the next redraw of the mirror array. The mismatch between ia
       and ib shows as ramp a's charge ratio reading 0.05 to 0.07 below ramp b's in both the osc
       and the core bench.
     - The trim steps (rows trim_step_largest, trim_step_smallest) and the extracted capacitances
       above, read from the extracted core of the recorded run.
   * - D6
     - The charge ratio at codes 0 and 31 was never run on the drawn core, and the supply ramp
       with vref late (S1) was never run.
     - minor
     - make charge-codes at every corner: code 0 read 0.557 at ss_cold. The charge switch conducts
       only once g_a is within about 0.18 V of vss, and the latch's three-high pull-down took 68 ps
       of the 200 ps window to get there. Its stacks are 7.5u instead of 3u
       (doc/failures/charge-ratio-codes.rst, with the attempts).
     - make charge-codes (runs/charge_codes.txt): 0.766 to 0.901 at code 0 and 0.997 to 1.106 at code 31
       over the three corners (lowest at ss_cold, code 0), and 0.980 to 1.221 at ff, 1.08 V, 105 C,
       within 0.7 to 1.3 everywhere. make vref-late (runs/powerup_vref_late.txt): with vref held at 0 V
       until 1.5 us, clk_raw settles 90.8, 98.8 and 91.5 ns after vref arrives at tt, ss_cold and
       ff_hot, with 8 held cycles, no clk edge before por is released and ready high.
   * - C1
     - The 3:1 ratio at node x makes the comparator fire 9 to 29 mV below vref, and this early
       trip grows by 8 to 15 mV from -40 to 105 C, 1.7 to 3.1% of the half period. It offsets
       other terms, and its spread over mismatch (0.33 to 0.53% of frequency, 1 sigma, by hand)
       is not trimmed.
     - minor
     - Kept. Larger mirrors and the balanced ratio were run in the whole oscillator on schematics
       and moved the frequency more over supply and temperature (0.90 to 0.94% and 1.51 to
       1.96% against 0.40 to 0.56%); over four mismatch seeds the chosen sizes moved the
       frequency by up to 0.5% from -40 to 105 C (doc/failures/comparator-supply.rst).
     - freq_error at every corner (row freq_error and its stretch row): 0.32, 0.72 and 0.61% at
       tt, ss_cold and ff_hot; the trim search over four mismatch seeds at ss_cold: codes 23 to 26,
       0.78 to 0.88% after trim (make crossings, runs/crossings.txt).
   * - C2
     - At the trip point the second pair's M3 is out of saturation at tt (Vsd 0.135 V against
       0.164 V) and ff_hot (0.085 against 0.199 V), which lowers the second stage's gain.
     - minor
     - Kept, with C1: the wider diode loads that cure it slowed the comparator to 1.1 ns and
       doubled the frequency's spread over supply and temperature in the same runs.
     - comp_delay and comp_current at every corner and at the crossings, as in D3.
   * - C3
     - The comparator's tails use 2 um fingers against MREF's 0.5 um, so the first tail is 3.2 to
       3.7 times MREF's current, not 4, and moves by 15% with process.
     - minor
     - Kept: 0.5 um fingers would add 180 transistors to the extracted core, about a quarter more
       processor time in every run on it. The tail current is a per-corner constant that the
       trim takes up.
     - comp_current, and the comparator's share of the budget's delay terms.
   * - T1
     - With the wider pin-amplifier pair and 0.6 pF on its output, the pin loop's phase margin
       at ff_hot would fall to about 31 degrees with 0.2 pF on iref (by hand).
     - serious
     - The amplifier's NMOS mirrors at 4u/1u (from 4u/2u), its PMOS mirror at 4u/1u and the
       output capacitor at 25 um (0.94 pF).
     - pinloop with 0.2 pF on iref (rows pin_loop_phase_margin, pin_loop_startup,
       pin_loop_overshoot): 62.0 to 76.6 degrees, settled in 137 to 184 ns, overshoot 0.0 to 4.6%.
   * - T2
     - MA8 and MA5, the pin amplifier's output branch, sat below saturation at ss with bcs
       passives and at ff, 1.08 V, 105 C, and the margin row covered the tails only.
     - minor
     - MA5 to MA8 as in T1; the headroom bench prints the lesser margin of MA5 and MA8.
     - Project row pinamp_output_margin (at least 20 mV): 66.4 to 96.5 mV.
   * - E6
     - A clean-clone CI of 31d8da4 took 177 CPU-minutes against 150, and a recorded sign-off after the
       latch change lost the trim bench at ss_cold and ff_hot to signoff's 30-minute time-out.
     - serious
     - The time-outs were operating points that did not converge with the 1 TOhm shunt (two grid
       points at ss_cold): each trim and model run now starts from a seed run with 1 GOhm
       (doc/failures/trim-start.rst). The whole-oscillator decks take steps of at most 200 ps,
       the charge figure comes from the post scripts (doc/failures/charge-measure.rst), and the
       planted fault on the mirror legs reruns its row at tt alone (doc/ci-time.rst, with the
       figures before and after each change).
     - make record (runs/cpu_wasrel.txt, runs/cpu_wasrel_core.txt): 133.1 and 6.1 CPU-minutes,
       the longest command 9.9 minutes of one core (trim at ff_hot). .ci/run prints the whole
       check's wall and processor time.
   * - E4
     - The common current noise of the reference branch and the pin loop, which both mirrors share,
       is 9.6 ps of each half period at tt and 72% of the variance of the 22.8 ps period jitter.
     - serious (the aims)
     - Open. The filter on vbp that removes it needs a start that charges its capacitor in time and
       leaves the line within about 0.3 mV; three starts were built and none holds the mirror
       current within 1% at 200 ns at every corner (doc/failures/quiet-bias-start.rst).
     - jitter (estimate, rows jitter_aim and jitter_aim_schematic, at most 15 ps, in
       signoff/pending): 22.58 and 23.50 ps, configured and schematic.
   * - E5
     - The start hold adds about 90 ns: wake 295 to 396 ns, pin_loop_startup 182 of 200 ns at
       ss_cold.
     - minor
     - Open, with the filter's start: a hold that ends on the bias settled is part of each of the
       three studied starts.
     - wake (at most 500 ns): 295.6 to 399.4 ns; pin_loop_startup (at most 200 ns): 136.7 to
       183.7 ns.
   * - E7
     - A 100 mV supply step of 1 ns moves vdd - vbp by 5 to 6 mV and vdd - vbpc by up to 45 mV at
       ss_cold, and the period that holds it is 4 to 5% long or short.
     - serious
     - vbpc has 0.49 pF of MIM to vdd and its replica twice the current; in an AC run of the
       pin-loop bench outside the records, 15% of a supply step reaches vdd - vbpc at 100 MHz, 45%
       before. vbp waits for the filter (E4).
     - edge bench (project row supply_edge, at most 1%, in signoff/pending): 4.00% at tt, 4.66% at
       ss_cold, 3.69% at ff_hot (4.86% at ss_cold before the vbpc capacitor, a signoff sim of the
       edge bench outside the records).
   * - Q1
     - 7 pF on vbp charged by iref's 10 uA takes about 0.67 us against 0.19 us today.
     - serious
     - Confirmed by study C, the filter bypassed during the hold with the line's capacitance kept at
       today's 2.45 pF; a PMOS capacitor cut in power-down drifts about 0.3 mV/us at ff_hot on its
       gate current (V1 to V7 below). Open with E4.
     - runs/start_study.txt (make start-study).
   * - Q2
     - A corner of 4.8 MHz leaves 17.5 ps; 1 MHz on 7 pF reaches about 15 ps.
     - serious
     - Open with E4. The recorded tt spectra with the filter applied by hand give 14.9 ps for
       6.4 pF and 15 kOhm, and 15.8 ps with the resistor shorted.
     - jitter rows as in E4.
   * - Q3
     - About 0.1 pF of vbp's capacitance goes to nodes other than vdd, so 7 pF leaves 1.3% of a
       supply step on the current.
     - serious
     - Measured 0.13 pF of 2.45 pF at ss_cold, most of it the comparator tails'; the studied starts
       put the tails on a bias of their own. Open with E4.
     - edge bench as in E7.
   * - Q4
     - A filter in an upper level would not be seen by the benches that place the bias leaves.
     - serious
     - The filter, when built, goes into the wasrel_bias schematic; the vbpc capacitor is there now.
     - every bench that places wasrel_bias.
   * - V1
     - The start budgets used a reference gm/I of 9/V at ss_cold and up to 20/V at ff_hot. The kit
       gives 14.0/V (ss_cold), 12.1/V (tt) and 10.5/V (ff_hot) for MREF at 10 uA, so ss_cold is the
       corner for line accuracy: 1% of current is 0.71 mV there.
     - minor
     - The budgets of the next start use the model's figures at each corner.
     - Operating points of MREF, repeated on the bias cell that is built.
   * - V2
     - A filter with its corner at 1 MHz lets any error left at the end of the hold decay with
       159 ns whatever its form, so a hold that ends after 200 ns can never meet the 1% row, and one
       that ends at 150 ns may leave only 1.37% (0.98 mV at ss_cold) for offset, mismatch and switch
       charge together.
     - serious
     - The hold must end near 150 ns at ss_cold, on a test that the line has settled.
     - The start decks print the hold's end and the line less the reference node
       (runs/start_study.txt).
   * - V3
     - The replica booster settles where five devices agree: MREF, the booster's PMOS, the PMOS copy,
       and the sink's NMOS input and output. At the study's sizes that is 3.5 mV sigma on the line at
       ss_cold (4.9% of current), and its gate switches put 7 to 21 fC on the line against about
       2 fC.
     - serious
     - Dropped; about sixty times the area would be needed.
     - runs/start_study.txt (studies A and B).
   * - V4
     - Every junction of a start circuit on the line is capacitance to vss: the study's switches raise
       the line's vss-referred capacitance from 41 to about 89 fF, 1.3% of a supply step on 7 pF.
     - serious
     - A start whose only device on the line is one small pull-down drain (about 1 fF).
     - The edge bench (supply_edge) once the filter is built.
   * - V5
     - An amplifier that holds the line at the reference node puts its own offset on the line one for
       one: 1.2 mV sigma for a 20u/1u PMOS pair, 5% of current at 3 sigma at ss_cold.
     - serious
     - Not built; twelve times the area, left on after the hold, would be needed.
     - A fixed-seed mismatch run of the start deck at ss_cold.
   * - V6
     - With MREF's gate on the filtered line (a regulated reference), the corner becomes
       gm/(2 pi C): 1 MHz at tt needs 19.3 pF, and the line still slews on iref's 10 uA without a
       start.
     - serious as stated
     - The form that closes on paper: the current error appears across the filter resistor as R
       times delta I, so a start amplifier across R (20u/1u PMOS pair, 1.2 mV sigma) leaves 0.34% of
       current at 35 kOhm, and drives only a 1u/0.13u pull-down on the line whose gate is switched
       off at the end (about 7 uV). The comparator tails can stay on vbp (0.44% share on 19.3 pF).
       It has no margin at ss_cold by hand (0.94% at 200 ns with a 3 sigma offset). Built as
       study D, its pull-down outran its amplifier and the line ran past its working point at every
       corner.
     - runs/start_study.txt (study D): settled in 774 to 817 ns against 200.
   * - V7
     - A smaller capacitor with the comparator tails on their own bias: 2.45 pF leaves 1.67% of a
       supply step (2.3% of current at ss_cold) and 16.5 ps of jitter; both aims need at least about
       5.8 pF.
     - serious
     - Sizes C at 6 pF or more for the plan's form; it does not solve the start.
     - The jitter and edge benches at the chosen capacitance.
   * - W1
     - README and datasheet left out the benches' sink drift from the error after trim, the startup
       row's 1 us ramp, and that the trim is of the current.
     - minor
     - Stated in both.
     - README.md, doc/datasheet.md.

Findings found sound in the plan (the frequency equation and trim reach, the latch polarity and
release order, the charge switch staying off when its source and drain swap, the leakage of the
off devices, the enable timing at the AND gate) have no row of their own.

The review of the change found these sound by hand: the pin loop's polarity and its start from a
supply ramp and from power-down release (the amplifier's bias does not depend on iref, so there is
no zero-current state), the headroom of MSER, MREFC and the amplifier at ss_cold and at ff at
1.08 V, the loop's non-dominant poles, the pin's systematic offset over supply (about 0.08% of
iref), and the break-before-make order of each ramp's switch and reset at power-down entry, at
release and on the early start. It did not simulate the circuits, and it did not cover mismatch,
layout, extraction, the counter or the CI time.

The review of the study's starts checked and found sound the gate current of a PMOS filter
capacitor at the line's own working point: 1.46 nA for 4.6 pF at ff_hot (the study's 8.1 nA was at
0.6 V), 33 uV across 15 kOhm. It ran operating points, capacitive shares and gate currents only;
no transient of any start, no jitter bench and no mismatch run, and its mismatch figures are hand
calculations from the kit's mismatch coefficients.
