Design review
=============

The plan was reviewed before the first circuit was drawn, and a second review of the plan and the
specification added two cases later. The first cut on transistors was then read as a design review
reads it (F1 to F5). The change that closed the frequency error (the iref pin held at vref by a new
loop, a cascoded mirror reference, a wider charge switch with a dummy, faster phase gates) was
reviewed by hand calculation before it was built, by a reviewer who had no part in it, with the
specification and the architecture; its findings are S1 and M1 to M7. The model, the counter's
benches and flow and the datasheet add no loop, branch or block, and were not reviewed by hand; the
discharge NMOS went from 2.76 to 2.88 um under M5. The table keeps each finding
that held, its failing case, its severity, what was done about it and what covers it now. Figures
are from the drawn and extracted core with the other cells as schematics, in the run of
signoff run signoff/wasrel.toml recorded by make record in runs/signoff_run.txt and
runs/signoff_figures.txt, unless a row names another run.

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
     - A diode-connected discharge NMOS on a switch NMOS parks the node near V_on. Parked at V_on
       the ratio was still 0.56 (doc/failures/charge-ratio-park.rst), so the diode parks the node
       about 80 mV above its mid-ramp level, which cancels the gate kick.
     - osc.charge_ratio, both ramps, every corner (row charge): 0.753 to 0.999, and 0.782 to
       1.003 over the 16 mismatch samples at tt. The drawn core alone (row core_charge of
       signoff/wasrel_core.toml, runs/signoff_core_run.txt): 1.045 to 1.177. The planted fault
       that removes both discharge NMOS devices from the schematic and the layout is caught by
       core_charge. The codes 0 and 31 run (make charge-codes) was recorded for the first cut only and
       has not been repeated on the drawn core.
   * - R2
     - In power-down the bench's sink keeps pulling 10 uA and drives an open iref pin negative
       until a junction breaks down, drawing about 9 uA from vdd.
     - serious
     - A series NMOS disconnects the pin and an NMOS on pd clamps it to vss, so the sink draws
       from vss. The bench sinks through a kit NMOS mirror with 10 MOhm beside it.
     - pd.idd_ua at ff_hot (row idd_pd): 1.03 uA (the pin follower's leakage, M4); pd.iref_pin_mv
       0.23 mV; osc.iref_ua at every corner: 9.98 uA at tt, 9.77 at ss_cold, 10.17 at ff_hot.
   * - R3
     - A 32-cycle count with a first edge after 110 ns ends the first clk cycle near 780 ns.
     - serious
     - The counter counts 8 cycles (parameter CYCLES) and wake_ns is taken on clk.
     - osc.wake_ns at every corner (row wake): 225.5 to 302.8 ns.
   * - R4
     - At ss_cold a series PMOS and a stacked cascode diode leave the reference diode about 5 uA
       and put the cascode gate near -0.05 V; about 23 MHz at code 16.
     - serious
     - Series NMOS in the reference path, the cascode bias from its own replica diode and
       resistor, and a headroom check at ss_cold that includes V_on.
     - osc.freq_mhz at ss_cold (row function_corners): 42.72 MHz against at least 40; osc.iref_ua at every corner.
   * - R5
     - A slow first comparator stage makes the loop delay 0.8 to 1 ns, so mid code lands near
       45.9 MHz and the delay's drift takes 2% of the frequency budget.
     - serious
     - The loop delay came out at 1.26 ns at tt (doc/failures/loop-delay.rst), and the ramp
       capacitors are sized from it, so code 16 sits at 48 MHz at tt. The delay's supply
       dependence is not closed yet (doc/failures/supply-sensitivity.rst).
     - osc.freq_mhz at tt (row function_tt): 47.80 MHz. trim.freq_error_pct (row freq_error):
       1.45 to 1.73%.
   * - R6
     - Comparator noise of about 0.8 mV makes 28 ps of period jitter at 25 uA.
     - minor
     - Budget corrected; the comparator's resistor-loaded first stage has a gain near 6.4.
     - jitter.period_jitter_ps at tt (row jitter): 19.87 ps on the extracted core (comparator 3.5,
       ramp current 13.5, reset 1.6) and 22.29 ps on the schematic, an estimate from .noise.
   * - R7
     - Half a trim step at code 8 is 0.74%, and the loop delay grows by more than 0.1 ns at 105 C
       and 1.08 V.
     - minor
     - Budget corrected.
     - trim.freq_error_pct: 1.45 to 1.73%; the trimmed codes are 16, 25 and 8 at tt, ss_cold and
       ff_hot. The model's steps (project rows trim_step_largest and trim_step_smallest): 0.95 to
       1.50% at every corner.
   * - R8
     - pd rising 1 ns after a clk_raw edge leaves a 1.1 ns pulse on clk.
     - minor
     - No fix: the SoC moves its clock off clk before it raises pd, as the README says.
     - make pd-entry (runs/pd_entry.txt): a kit flip-flop and three delay gates raise pd 1.21 to
       1.89 ns after a clk_raw edge, and the clk pulse in flight is cut to 1.38 ns at ff_hot,
       1.66 ns at tt and 2.27 ns at ss_cold; clk and clk_raw then stay low.
   * - R9
     - Counted from the start of a 1 us supply ramp, start_ns cannot meet 500 ns.
     - minor
     - Counted from vdd reaching 1.08 V, on clk_raw.
     - powerup.start_ns at every corner (row startup): 29.8 to 36.1 ns.
   * - Second review, case 1
     - Power-down clamps that leave a comparator's first stage at its fired level let the second
       stage's load pull S or R high on release before the first stage recovers; with mismatch
       between the comparators that is a runt on clk_raw that the counter counts.
     - serious
     - Every clamped comparator node rests at its not-fired level: x (the common-source output)
       is clamped to vss and the pull-up mirror's gate to vdd. The resistor-loaded first stage
       rests at vss with no current; its only path toward fired is through the reference side,
       which the pair keeps off while the ramp sits at 0 V.
     - The comparator's block bench comp (benches/blocks/wasrel_comp.sp) releases pd with the
       ramp at 0 V while vbp settles over 100 ns; project row comp_wake_peak (at most 100 mV):
       0.095 to 0.124 mV, on the comparator's schematic.
       osc.min_pulse_pct is also held over the 16-sample mismatch run (project row
       wake_min_pulse_mismatch): at least 44.14%.
   * - Second review, case 2
     - With pd low through a supply ramp the counter's flops have no reset, so en and ready can
       come up high and pass unsettled cycles at once.
     - serious
     - The counter takes a power-on reset input (por) from the SoC, ORed with pd. The powerup
       bench drives en from the co-simulated counter and releases por 20 ns after the ramp ends.
     - Project rows powerup_hold (powerup.held_cycles at least 8): 8 at every corner; powerup_no_early_clk
       (no clk edge before por is released) and powerup_ready, at every corner.
   * - F1
     - The iref pin sat one diode and one series NMOS below vdd, so the bench's sink (about 0.3 MOhm
       at 10 uA) changed its current with the supply: 45.52 MHz at 1.08 V and 50.14 MHz at 1.32 V
       at tt after trim, freq_error 5.17 to 6.00%.
     - serious
     - wasrel_pinamp holds the pin at vref through a follower (MSER) in wasrel_bias, so the pin
       does not follow vdd and leaves the sink about 0.39 V. The loop delay's supply coefficient
       was cut (faster phase gates, a low-tripping first inverter in the comparator), and the
       frequency budget is measured per source (doc/frequency-budget.rst).
     - trim.freq_error_pct (row freq_error): 1.52% at tt, 1.73% at ss_cold, 1.45% at ff_hot.
       pinloop.pin_mv (row pin_voltage): 387.6 to 393.9 mV. The stretch row (1.5%) is missed at
       tt and ss_cold.
   * - F2
     - The switch node reached 0.86 V at ss_cold, 1.08 V, leaving the mirror's base and cascode
       0.22 V; vbpc was only 0.13 V below vbp.
     - serious
     - A 6 um charge switch with a dummy lowers the switch node, the reference branch is cascoded
       like the outputs, and vbpc comes from a PMOS diode that tracks the bases' saturation
       voltage (M2).
     - mirror.top_ratio at 1.08 V at every corner (project row mirror_top, at least 0.99): 0.9995
       to 0.9997 at a highest switch-node voltage of 0.56 to 0.70 V on the extracted core, and
       at least 0.9994 at the crossings (runs/crossings.txt).
   * - F3
     - The frequency trim reaches less far up than the current trim; at ss_cold code 31 gave only
       47.47 MHz at 1.08 V and -40 C.
     - minor
     - The shorter loop delay widens the reach. The trim search over four mismatch seeds at
       ss_cold is recorded by make crossings in runs/crossings.txt, and the reach at every corner
       by the model (make model-record, runs/model.txt, and the datasheet's trim table).
     - trim.trim_code at ss_cold (row freq_error): 25 of 31; codes 23 to 25 and 1.73 to 2.54%
       over the four seeds. In the model at ss_cold, 1.2 V and 27 C, code 31 gives 51.01 MHz
       (+6.3%).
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
     - jitter.current_ps: 13.51 ps at tt.
   * - S1
     - With both comparators high and pd low, the first candidate's phase gates (g_b = NOT[(r OR
       qb) AND rbb AND pdb]) held both switches closed and both resets released, a stable state
       that a supply ramp with vref late could reach; only pd would leave it.
     - serious
     - The early-start term is qualified by the other comparator being low: g_b = NOT[(qb OR
       (r AND sn)) AND rbb AND pdb], g_a likewise. The datasheet must ask for vref to be valid
       before pd is released (doc/datasheet.md). The powerup run with vref late was not built, because a 3 us
       whole-oscillator run on the extracted core takes about 18 minutes a corner.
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
     - pinloop.overshoot_pct (project row pin_loop_overshoot, at most 25%): 0.1 to 23.4% with
       0.2 pF on the pin. osc.min_pulse_pct (row wake_min_pulse): 41.69% at ss_cold, the thinnest
       margin of the macro.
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
       output capacitor 0.6 pF. The datasheet allows 0.2 pF on the pin.
     - pinloop at every corner (rows pin_loop_phase_margin, pin_loop_gain, pin_loop_startup):
       58.3 to 74.3 degrees, 25.1 to 28.4 dB, settled in 82 to 137 ns.
   * - M4
     - MSER leaked 0.69 uA in power-down at ff_hot.
     - minor
     - MSER halved to 10u/0.5u.
     - pd.idd_ua at ff_hot (row idd_pd): 1.03 uA.
   * - M5
     - The charge ratio rested on two cancelling charges of 6 to 8 fC, each fF on the switch node
       moving it by about 0.02.
     - minor
     - A dummy PMOS (half the switch, on the inverted gate) cancels the gate kick, and the
       discharge NMOS was widened to park near the switch's conducting level. On the extracted
       core the switch node carries about 120 fF and the ratio depends on the relation of the two
       gate edges (doc/failures/charge-ratio-extracted.rst).
     - row charge (0.753 to 0.999) and row core_charge (1.045 to 1.177). The core bench missed
       at ff, 1.08 V, 105 C with 1.327; after the attempts recorded in
       doc/failures/charge-ratio-extracted.rst the discharge NMOS is 2.88 um, and at the
       crossings (runs/crossings.txt) the whole oscillator gives 0.751 to 1.051 and the core
       bench 1.018 to 1.286. Both margins are thin.
   * - M6
     - With 0.5 pF on the pin, the amplifier's noise reaches the mirror; the jitter bench had
       about 10 fF there.
     - minor
     - The jitter bench's pin carries 0.2 pF, the datasheet's limit, with the amplifier in the loop.
     - jitter.period_jitter_ps: 19.87 ps.
   * - M7
     - The plan's own figures overran the loop-delay, temperature and mirror lines of the budget.
     - minor
     - The budget is restated per corner from block runs (doc/frequency-budget.rst).
     - make budget, recorded in runs/budget.txt.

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
