Design review
=============

The plan was reviewed before the first circuit was drawn, and a second review of the plan and the
specification added two cases later. The table keeps each finding that held, its failing case,
its severity, what was done about it and what covers it now. Figures are from the schematic, in
the run of signoff run signoff/wasrel.toml recorded by make record in runs/signoff_run.txt and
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
     - osc.charge_ratio, both ramps, every corner (row charge): 0.940 to 0.957, and 0.867 to
       1.069 over the 16 mismatch samples at tt. Codes 0 and 31 at ss_cold and ff_hot, recorded
       by make charge-codes in runs/charge_codes.txt: 0.850 and 0.852 at code 0 and 0.997 and
       0.998 at code 31 at ss_cold; 0.894 and 0.899 at code 0 and 0.991 and 0.993 at code 31 at
       ff_hot. The planted fault that removes both discharge NMOS devices is caught by the charge
       row, at 3.34 to 6.78.
   * - R2
     - In power-down the bench's sink keeps pulling 10 uA and drives an open iref pin negative
       until a junction breaks down, drawing about 9 uA from vdd.
     - serious
     - A series NMOS disconnects the pin and an NMOS on pd clamps it to vss, so the sink draws
       from vss. The bench sinks through a kit NMOS mirror with 10 MOhm beside it.
     - pd.idd_ua at ff_hot (row idd_pd): 0.455 uA; pd.iref_pin_mv 0.012 mV; osc.iref_ua
       is printed at every corner: 10.69 uA at tt, 9.99 at ss_cold, 11.19 at ff_hot.
   * - R3
     - A 32-cycle count with a first edge after 110 ns ends the first clk cycle near 780 ns.
     - serious
     - The counter counts 8 cycles (parameter CYCLES) and wake_ns is taken on clk.
     - osc.wake_ns at every corner (row wake): 205.0 to 281.8 ns.
   * - R4
     - At ss_cold a series PMOS and a stacked cascode diode leave the reference diode about 5 uA
       and put the cascode gate near -0.05 V; about 23 MHz at code 16.
     - serious
     - Series NMOS in the reference path, the cascode bias from its own replica diode and
       resistor, and a headroom check at ss_cold that includes V_on.
     - osc.freq_mhz at ss_cold (row function_corners): 40.34 MHz against at least 40; osc.iref_ua at every corner.
   * - R5
     - A slow first comparator stage makes the loop delay 0.8 to 1 ns, so mid code lands near
       45.9 MHz and the delay's drift takes 2% of the frequency budget.
     - serious
     - The loop delay came out at 1.26 ns at tt (doc/failures/loop-delay.rst), and the ramp
       capacitors are sized from it, so code 16 sits at 48 MHz at tt. The delay's supply
       dependence is not closed yet (doc/failures/supply-sensitivity.rst).
     - osc.freq_mhz at tt (row function_tt): 48.08 MHz. trim.freq_error_pct (row freq_error):
       5.16 to 6.00%, unmet and pending.
   * - R6
     - Comparator noise of about 0.8 mV makes 28 ps of period jitter at 25 uA.
     - minor
     - Budget corrected; the comparator's resistor-loaded first stage has a gain near 6.4.
     - jitter.period_jitter_ps at tt (row jitter): 25.1 ps (comparator 7.0, mirror current 16.2, reset 1.6), an estimate from .noise.
   * - R7
     - Half a trim step at code 8 is 0.74%, and the loop delay grows by more than 0.1 ns at 105 C
       and 1.08 V.
     - minor
     - Budget corrected.
     - trim.freq_error_pct: 5.16 to 6.00%, unmet and pending.
   * - R8
     - pd rising 1 ns after a clk_raw edge leaves a 1.1 ns pulse on clk.
     - minor
     - No fix: the SoC moves its clock off clk before it raises pd, as the README says.
     - The recorded run outside CI has not been made yet; it is listed in signoff/pending.
   * - R9
     - Counted from the start of a 1 us supply ramp, start_ns cannot meet 500 ns.
     - minor
     - Counted from vdd reaching 1.08 V, on clk_raw.
     - powerup.start_ns at every corner (row startup): 40.7 to 111.3 ns.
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
       0.049 to 0.067 mV.
       osc.min_pulse_pct is also held over the 16-sample mismatch run (project row
       wake_min_pulse_mismatch): 47.28 to 48.92%.
   * - Second review, case 2
     - With pd low through a supply ramp the counter's flops have no reset, so en and ready can
       come up high and pass unsettled cycles at once.
     - serious
     - The counter takes a power-on reset input (por) from the SoC, ORed with pd. The powerup
       bench drives en from the co-simulated counter and releases por 20 ns after the ramp ends.
     - Project rows powerup_hold (powerup.held_cycles at least 8): 8 at every corner; powerup_no_early_clk
       (no clk edge before por is released) and powerup_ready, at every corner.

Findings found sound in the plan (the frequency equation and trim reach, the latch polarity and
release order, the charge switch staying off when its source and drain swap, the leakage of the
off devices, the enable timing at the AND gate) have no row of their own.
