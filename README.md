# Wasrel

Wasrel is a 48 MHz relaxation-oscillator hard macro on IHP SG13G2 (sg13_lv devices) for the core
clock of a microcontroller. It runs from 1.08 to 1.32 V and -40 to 105 C, takes a 10 uA reference
current and a 0.4 V reference from the SoC, has a 5-bit trim of the charging current (+/-20%, and
less in frequency, as the Trim table of doc/datasheet.md gives), a power-down pin and a wake-up
counter that holds the clock off until the oscillator has settled.

Two ramp capacitors are charged in turn by a trimmed mirror current. Each ramp is compared with
vref, and the comparator that fires flips an SR latch, which resets that ramp and starts the
other. A discharge NMOS at each charge-switch node sinks the mirror current while the switch is
open and parks the node where the switch conducts, so no parasitic charge dumps into the ramp
capacitor when the switch closes and none is taken from it.

    iref --> [bias + pinamp] --vbp,vbpc--> [mirror a] --ia--> +--------+ ramp_a --> [comp a] --> R --+
      vref --^        |                   [mirror b] --ib--> | timing | ramp_b --> [comp b] --> S --+
    trim[4:0] --------+------------------------+               +--------+   vref --+                  |
                                                    ^ g_a r_a g_b r_b gab gbb                        |
                                                    +-------------------- [latch] <-----------------+
    pd --> every block                                                       | Q
                                                   clk_raw <--- [outbuf] <-- en <-- [wake-up counter] <-- por
                                                   clk <--------+                      +--> ready

The iref pin is held at vref by a loop: wasrel_pinamp compares the pin with vref and drives the
gate of a follower in wasrel_bias, so the pin does not follow vdd and the SoC's sink keeps about
0.39 V. The reference branch is cascoded like every mirror output branch. Each charge switch has a
dummy of half its size on the inverted gate (gab, gbb from the latch), which cancels the switch's
gate kick; the discharge NMOS then parks the switch node near the level the switch conducts at.

Each comparator runs every stage on a copy of vbp. A PMOS pair with rppd loads (gain near 6) drives
a second PMOS pair on its own tail, whose NMOS diode loads are copied into a push-pull node x. x is
held high by one copy of the second stage's current and pulled down by three at the decision, into
an inverter with a strong PMOS that answers about one threshold below vdd, so the delay hardly moves
with the supply. A start hold in wasrel_bias (1 uA from vbp into a 9 um cap_cmim and an inverter)
keeps the latch in its power-down state and both comparators at not-fired after pd falls, until
the mirror current has settled, so the first half periods are whole. The cascode gate vbpc has
0.49 pF of MIM to vdd, so a fast supply step moves it with the mirror's sources; the mirror gate vbp
is not yet filtered or decoupled (doc/failures/quiet-bias-start.rst, and the open list).

The core (both mirror branches, the timing stage and both comparators) is drawn by one Magic
script, layout/wasrel_core.tcl, and signed off in its own configuration, signoff/wasrel_core.toml
(DRC, LVS, extraction, the core bench, area and the project's own layout-rule measurement). The
macro's configuration, signoff/wasrel.toml, simulates that extracted core with the other cells as
schematics (bias, pin amplifier, latch and output buffer keep their estimated wire loads).

## Results

Figures from the extracted core are marked E, from schematics S. They come from the runs that
`make record` keeps: runs/signoff_run.txt and runs/signoff_figures.txt for signoff/wasrel.toml,
runs/signoff_core_run.txt for signoff/wasrel_core.toml. Corners are tt (1.2 V, 27 C), ss_cold
(1.08 V, -40 C, wcs passives) and ff_hot (1.32 V, 105 C, bcs passives).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt: frequency at code 16 (E) | 46.56 to 49.44 MHz | 47.96 | | | met |
| function_corners: frequency at code 16 (E) | 40 to 57.6 MHz | 47.96 | 43.02 | 53.86 | met |
| freq_error: error after trim over supply and temperature (E), with the benches' sink drift | at most 3% (stretch 1.5%) | 0.32 (code 16) | 0.72 (code 26) | 0.61 (code 7) | met, stretch met |
| untrimmed error at code 16 (E, reported) | none | 0.08% | 10.11% | 12.09% | reported |
| duty (E) | 47 to 53% | 49.56 | 49.27 | 49.67 | met |
| duty_mismatch, 16 samples at tt (E) | 47 to 53% | 48.75 to 50.20 | | | met |
| charge, ramp a and b (E) | 0.7 to 1.3 | 0.920, 0.940 | 0.908, 0.918 | 0.986, 1.023 | met |
| core_charge, the core alone (E) | 0.7 to 1.3 | 0.990 to 1.197 over the three corners | | | met |
| idd_active (E) | at most 600 uA | 358.5 | | | met |
| idd_pd (E) | at most 2 uA | | | 1.17 | met |
| wake, on clk (E) | at most 500 ns | 343.4 | 399.4 | 295.6 | met |
| wake_min_pulse (E) | at least 40% | 49.35 | 48.99 | 49.53 | met |
| startup, from vdd at 1.08 V on a 1 us supply ramp (E) | at most 500 ns | 38.9 | 29.4 | 22.3 | met |
| jitter and jitter_schematic: period jitter, common current noise added linearly (estimate from .noise) | at most 40 ps (stretch 20) | 22.58 (E), 23.50 (S) | | | met; stretch missed |
| model_agreement, worst of codes 0, 16 and 31 (M against E) | at most 1% | 0.37 | 0.64 | 0.29 | met |
| logic_bench, failures over 1800 releases on 9 model clocks | 0 | 0 | | | met |
| logic_reset, unknown en or ready | 0 | 0 | | | met |
| flow_violations (routing, antenna, DRC without density) | 0 | 0 | | | met |
| flow_setup_slack, flow_hold_slack, worst of slow and fast, 5% derate | at least 0 ns | 4.99, 0.107 | | | met |
| drawn core area | reported | 3402 um2 (58.5 x 58.2 um) | | | reported |
| bias decoupling: MIM from vbpc to vdd in wasrel_bias (schematic, not drawn) | reported | 0.49 pF, 324 um2 (18 x 18 um); vbp has none yet | | | reported |
| iref_ua into the macro (E, printed) | none | 9.99 | 9.78 | 10.18 | reported |

E marks a figure on the extracted core (the other cells as schematics), S on schematics and M a
model figure. The error after trim includes the drift of the benches' iref sink, whose current rises
with temperature while the macro's frequency at a fixed current falls, so a reference current that
is flat over temperature leaves a larger error and may pick a neighbouring code. On the startup
row's 1 us ramp the bias and the start hold have run before vdd reaches 1.08 V. A fast ramp starts
as a pd release does, because the bias and the start hold only begin once the supply is there
(Wake-up and power-down in doc/datasheet.md). Project rows, in the same runs:

| Project row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| comp_tail_margin, comp_tail2_margin: tails' saturation margin at 1.08 V (S) | at least 40 mV | 126.4, 203.4 | 61.4, 93.6 | 216.9, 332.1 |
| pinamp_tail_margin, pinamp_output_margin: at 1.08 V (S) | at least 40 and 20 mV | 104.6, 88.4 | 89.4, 66.4 | 111.6, 96.5 |
| comp_current, comp_delay: one comparator on its block bench (S) | at most 100 uA, 1000 ps | 71.3, 652 | 69.3, 789 | 75.8, 406 |
| comp_wake_peak: comparator output at release, ramp at 0 V (S) | at most 100 mV | 1.79 | 1.26 | 2.26 |
| wake_min_pulse_margin: osc.min_pulse_pct (E) | at least 44% | 49.35 | 48.99 | 49.53 |
| wake_min_pulse_mismatch: 16 samples at tt on the osc bench (E) | at least 40% | 48.52 | | |
| wake_min_pulse_cold_mismatch: 16 samples at ss_cold on the wake bench (E) | at least 40% | | 48.45 | |
| pin loop with 0.2 pF on iref: phase margin, gain, settling, overshoot (S, E core) | 45 deg, 20 dB, 200 ns, 25% | 70.3, 30.1, 137, 0.0 | 76.6, 28.6, 184, 4.6 | 62.0, 29.9, 144, 0.0 |
| pin_voltage (S, E core) | at least 200 mV | 394.9 | 390.2 | 398.9 |
| mirror_top: current at the top of the ramp at 1.08 V (E) | at least 0.99 | 0.9997 | 0.9995 | 0.9997 |
| trim_step_largest, trim_step_smallest (M) | at most 2.0%, at least 0.5% | 1.48, 0.96 | 1.49, 0.96 | 1.47, 0.95 |
| trim_step_smallest_tt, the planted fault's row (M) | at least 0.5% | 0.96 | | |
| latch_both_fired_open, latch_both_fired_reset (S) | 0 | 0, 0 | 0, 0 | 0, 0 |
| powerup_hold, powerup_no_early_clk, powerup_ready (E) | 8, 0, 1 | 8, 0, 1 | 8, 0, 1 | 8, 0, 1 |
| supply_edge: largest change of one period, 100 mV supply step of 1 ns and back (E), open | at most 1% | 4.00 | 4.66 | 3.69 |
| jitter_aim, jitter_aim_schematic: period jitter (E; S), open | at most 15 ps | 22.58; 23.50 | | |

The core's layout rules: LU.b 1.59 um (at most 20), Metal1 wide-line space 0.37 um, Metal3 wide-line
space 8.84 um, and no other wide-metal class with anything to measure. All four planted faults are
caught: the discharge NMOS removed (core_charge) and the dummy's gate labelled with the switch gate
(LVS) in signoff/wasrel_core.toml; legs 1 and 2 of the drawn mirror array with each other's widths
(trim_step_smallest_tt, the smallest step at tt) and the counter's done compare at 7 (logic_bench)
in signoff/wasrel.toml.

The recorded sign-off runs (make record) read SIGNOFF PASS for wasrel_core and SIGNOFF OPEN for
wasrel, whose three failing rows (supply_edge, jitter_aim, jitter_aim_schematic) are all on the open
list, signoff/pending; every other row is met and all four planted faults are caught. The sign-off of the design as committed is the CI run
(doc/ci-time.rst).

At the crossings (make crossings, runs/crossings.txt) the whole oscillator keeps a charge ratio of
0.908 to 1.132, a narrowest pulse after release of 48.80 to 49.59% and draws at most 389.2 uA
(ff_low); the comparator draws 67.3 to 76.8 uA and decides in 376 to 789 ps; the core alone gives
0.970 to 1.297, with its highest at ff_low, 0.003 under the limit; and the trim search at ss_cold over
four mismatch seeds picks codes 23 to 26 and leaves 0.78 to 0.88%. The charge ratio at codes 0 and 31
(make charge-codes, runs/charge_codes.txt) is 0.766 to 0.901 at code 0 and 0.997 to 1.106 at code 31
over the three corners (lowest at ss_cold, code 0), and 0.980 to 1.221 at ff, 1.08 V, 105 C, within
0.7 to 1.3 everywhere. The supply ramp with vref arriving 0.5 us late (make vref-late,
runs/powerup_vref_late.txt) settles 90.8, 98.8 and 91.5 ns after vref arrives at tt, ss_cold and
ff_hot, with 8 held cycles and no early clk edge. The model over the whole supply and temperature grid
at each corner is in runs/model.txt (make model-record), with the trim's reach, the wake-up and the
accumulated jitter. The datasheet is doc/datasheet.md, with its plots in doc/figures (make plots). The
frequency budget by source and by block is doc/frequency-budget.rst (make budget, runs/budget.txt),
and the CI time by bench is doc/ci-time.rst.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 10 uA sunk by the SoC, held at vref by the macro; at most 0.2 pF of wiring; disconnected and clamped to vss in power-down |
| vref | input | 0.4 V reference, gate load only, 1 pF on the macro; must be valid before pd is released |
| pd | input | power-down, active high |
| trim0 to trim4 | input | static trim code, 16 is nominal |
| por | input | power-on reset from the SoC, to the wake-up counter, active high |
| clk_raw | output | free-running oscillator clock |
| clk | output | gated clock, low until ready, 50 fF load |
| ready | output | wake-up done, from the counter |

The SoC must move its own clock off clk before it raises pd, because entering power-down cuts the
clk pulse in flight (runs/pd_entry.txt). A supply that ramps with pd low needs por held high until
the supply is good, because only pd and por reset the counter. The mirror current follows vref, so
the oscillator runs only once vref is valid.

## Layout of the sources

| Path | Contents |
|---|---|
| schematic/ | leaf cells as xschem schematics: wasrel_bias, wasrel_pinamp, wasrel_mirror, wasrel_timing, wasrel_comp, wasrel_latch, wasrel_outbuf |
| spice/ | hand-written upper levels: wasrel_core (mirror branches, timing stage, comparators) and wasrel (the macro) |
| layout/ | wasrel_core.tcl, the Magic script of the drawn core, and the step that adds the resistor layers Magic leaves out |
| rtl/ | the wake-up counter in SystemVerilog (8 cycles by parameter) |
| flow/ | the counter's configuration, constraints and tracks for the stock OpenROAD flow |
| benches/ | ngspice decks (osc, wake, pd, powerup, powerup_vref_late, core, pd_entry), their shared fixture, block benches in benches/blocks (comparator, latch, mirror, pin loop, headroom), the start study's bias variants and decks in benches/studies, the d_cosim wrapper, and the configurations of the recorded runs (records.toml, records_core.toml) |
| wasrel/ | Python: the model, osc, wake, powerup and core-charge post scripts, the trim search, the supply-edge bench, the jitter estimate, the frequency budget, the layout-rule measurement, the counter's cocotb bench, logic driver and flow driver, the datasheet's plots, and the processor-time reading of make record |
| tests/ | pytest tests of that code, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the two configurations, the locked limits (unchanged copies) and the open items |
| doc/ | the datasheet and its plots (doc/figures, made by make plots), the design review table, the frequency budget and a note for each design failure |
| runs/ | recorded runs, each file saying which target wrote it |

## Running it

The project needs `signoff`, the machine's sign-off command. It is the project's sign-off, and only
a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
on the open list. It also needs ngspice 45 with d_cosim and Icarus support, xschem, Magic, Icarus
Verilog, the IHP SG13G2 kit under $PDK_ROOT, and for the counter's flow OpenROAD-flow-scripts under
$FLOW_HOME with Yosys, OpenROAD, OpenSTA and KLayout. Python packages (numpy, scipy, pytest, klayout,
cocotb, matplotlib) come from PyPI into build/venv; no Debian package is installed.

    make typical    # builds everything, then the whole oscillator at tt, printing its figures
    make check      # builds everything, runs the tests and signoff run on every configuration (the CI test command)

`make` alone builds the leaf netlists from the schematics, the drawn core's GDS and LVS netlist,
and compiles the counter for d_cosim. Generated netlists and the GDS live in build/ and are not
committed. Recorded runs, outside CI: `make record` (both sign-offs, with each run's processor time
read from /proc by wasrel.cpu_by_run into runs/cpu_wasrel.txt and runs/cpu_wasrel_core.txt), `make crossings` (each block's
shortest bench at slow and cold, fast and hot at 1.08 V, and passives against transistors, and the
trim search at ss_cold over four mismatch seeds), `make pd-entry` (power-down entry 1 ns after a
clk_raw edge), `make budget` (the frequency budget per source), `make model-record` (the model over
the whole grid at each corner) `make charge-codes` (the osc bench at codes 0 and 31 at tt, ss_cold and
ff_hot, on the drawn core), `make vref-late` (the supply ramp with vref 0.5 us late) and `make start-study`
(three starts for a filtered mirror gate, in benches/studies, none of them in the product). `make plots` draws the datasheet's plots
from these records. In runs/crossings.txt the osc bench reads missed on function_tt, a row set at tt
alone that the crossings run at other corners.

The ramp capacitors are set from the extracted core at tt: 23.15 um x 23.15 um cap_cmim gives
47.96 MHz at code 16 (make record). The extracted core holds 638 devices, because every mirror unit
and comparator finger is its own device, and that count sets the cost of every whole-oscillator
run. `make check` runs both configurations at once. In the recorded sign-off they took 133.1 and
6.1 CPU-minutes, 139 in all against CI's budget of 150, and no command ran past 10 minutes of one
core; each bench's share is in doc/ci-time.rst, and .ci/run prints the wall and processor time of
the whole check at its end.

## Benches

| Bench | Form | Figures |
|---|---|---|
| osc | deck, pd released at 20 ns, 530 ns (stop_ns) in steps of at most 200 ps, post script wasrel.osc | freq_mhz, duty_pct, charge_ratio for each ramp, idd_ua, iref_ua, wake_ns on clk, min_pulse_pct over clk_raw and clk |
| pd | deck, pd held, 300 ns | idd_ua from a transient, iref_pin_mv, clk_max_mv |
| powerup | deck, 1 us supply ramp with pd low and por released at 1.02 us, 1.3 us in steps of at most 200 ps, post script wasrel.powerup | start_ns on clk_raw from vdd reaching 1.08 V, held_cycles, early_clk_edges, ready_high |
| wake | deck, pd released at 20 ns at code 16, 300 ns in steps of at most 200 ps, post script wasrel.wake | min_pulse_pct, the narrowest clk_raw pulse after release over the last two whole cycles' period |
| comp | deck, the comparator's schematic alone, pd released at 40 ns with its ramp at 0 V, holdb through a kit buffer at 140 ns, then ramps of 12 ns every 15 ns on the core's ramp capacitor | wake_peak_mv (output peak before the first ramp), delay_ps, recovery_ps, idd_ua, pd_idd_ua |
| headroom | deck at 1.08 V, bias, pin amplifier and a comparator at their operating points, the comparator's input at vref and at 0 V | comp_tail_margin_mv, comp_tail2_margin_mv, pinamp_tail_margin_mv, pinamp_output_margin_mv (Vds less Vdsat, the least of the two states) |
| pinloop | deck, bias and pin amplifier with the core as load and 0.2 pF on the pin; transient from pd release, then ac with the loop broken at the amplifier's input | settle_ns, overshoot_pct, pin_mv, loop_gain_db, ugf_mhz, phase_margin_deg |
| mirror | deck at 1.08 V, the core charging ramp a through kit-cell phases and one more mirror branch held at the switch node's highest and mid-ramp voltages | top_v, mid_v, top_ua, mid_ua, top_ratio |
| latch | deck, the latch from every node at 0 V with both comparator outputs high | closed_switches, released_resets |
| trim | command wasrel.trim: a first guess from code 16, a walk to the bracketing codes, then 8 runs over supply and temperature, each 160 ns in steps of at most 200 ps from the bias's operating point with the start hold's cap set near its trip, one whole cycle measured; each run's operating point is seeded by a short run with 1 GOhm on every node, the run itself has 1 TOhm (doc/failures/trim-start.rst) | trim_code, freq_error_pct, untrimmed_error_pct |
| edge | command wasrel.edge: the whole oscillator at code 16 from the operating point as the trim bench starts it, the supply stepped by 100 mV in 1 ns at 180 ns (up at tt and ss_cold, down at ff_hot) and back 201 ns later, 582 ns in steps of at most 200 ps | edge_max_change_pct (largest change of one clk_raw period from the mean of the two before the step), first_step_change_pct, second_step_change_pct, settled_period_ns, step_mv |
| jitter | command wasrel.jitter, .noise on the configured and the schematic netlist, including the difference of the two branch currents | comparator_ps, current_ps, current_own_ps, current_common_ps, reset_ps, period_jitter_ps, and the same with _schematic; the rows take period_jitter_ps and period_jitter_schematic_ps |
| core (wasrel_core.toml) | deck, the drawn core alone, bias cells from their schematics, phases from kit cells, comparator outputs into a latch cell, post script wasrel.core_charge | charge_ratio for each ramp, at its third closing |
| rules (wasrel_core.toml) | command wasrel.layout_rules on the core's GDS | see Layout rules |
| model | command wasrel.model bench: block runs at the corner fit the model, then the whole oscillator at codes 0, 16 and 31 as the trim bench runs it | freq_error_pct, model_mhz_codeN, transistor_mhz_codeN, duty_error_pct, wake_ns |
| steps | command wasrel.model steps: the model's block runs with the mirror current at all 32 codes | largest_step_pct, smallest_step_pct |
| logic | command wasrel.logic, the counter's RTL in Icarus: cocotb bench on the model's clocks (runs/model_clocks.json), and the reset test | failures, unknown_outputs, cases, checks |
| flow | command wasrel.flow, the counter through the stock OpenROAD flow, then OpenSTA at each Liberty corner | violations, setup_slack_ns, hold_slack_ns and their parts |

Every bench of the whole macro sinks iref through a 1:1 kit NMOS mirror (sg13_lv_nmos, W 4 um,
L 2 um, two fingers each side) fed with an ideal 10 uA, with 10 MOhm beside it, feeds
vref and the digital pins through 1 kOhm with 50 ps edges, loads clk with 50 fF and clk_raw with
a kit buffer. The counter runs in Icarus through d_cosim, and its en reaches the macro through a
kit sg13g2_buf_1.

The charge figure is the charge into the ramp capacitor in the 200 ps after the charge switch's
gate crosses half the supply, over the mid-ramp current (the slope between 0.15 and 0.25 V) times
200 ps, at the first closing after 450 ns, for each ramp. The post script takes it from the points the
run writes, with linear values between them; ngspice's .meas gave figures that moved by 0.5% with the
step size (doc/failures/charge-measure.rst).

The jitter figures are estimates, because ngspice has no periodic noise analysis. Each half period
has three terms:

- the comparator's input noise (integrated over 10 kHz to 100 GHz at the first stage's output,
  over its gain) over the ramp slope,
- the noise of the current that charges the ramp (with the pin loop and 0.2 pF on the pin)
  integrated over a half period,
- the reset switch's kT/C over the ramp slope.

The current's noise is split by a second .noise run on the difference of the two branch currents,
both at code 16 with their ramps held at 0.2 V. With matched branches the difference carries twice
the branch-own variance, and the rest of one branch's variance is common to both branches (the iref
sink, MREF, MSER and the pin amplifier). The rows take period_jitter_ps and
period_jitter_schematic_ps, in which the comparator, reset and branch-own terms of the two halves
add in quadrature and the common term adds linearly. That is exact below 1/T and an upper bound
above it. A common part below zero by more than 1e-6 of one branch's variance fails the bench.

In the recorded sign-off run (make record, runs/signoff_figures.txt) the jitter bench's half-period
terms and the period jitter at tt were (ps rms):

| Term | E | S |
|---|---|---|
| comparator | 5.465 | 6.937 |
| current, one branch | 11.47 | 11.54 |
| current, branch-own | 6.413 | 6.433 |
| current, common | 9.514 | 9.585 |
| reset | 1.684 | 1.690 |
| period jitter | 22.58 | 23.50 |

The rows jitter and jitter_schematic (at most 40 ps) take the period jitter of the configured
netlist, with the drawn and extracted core, and of the schematic netlist. The project rows
jitter_aim and jitter_aim_schematic hold the same two figures to 15 ps, the aim once the common
part is filtered; they are open (signoff/pending).

On the core the decks reach ramp_a and ramp_b, which are labelled in the drawn core, through a copy
of the core with both ramps as ports.

## Model

The model (wasrel/model.py) gives each half period as one ramp and the loop delay,

    T_half,x = C_x (V_ref + V_os,x) / I_x(code, T, V) + t_d,x(T, V)
    t_d,x    = t_start,x + t_in,x + t_comp,x + t_latch,x
    f        = 1 / (T_half,a + T_half,b)

with its parameters from block runs that it makes itself at the corner, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (the extracted core with the other cells as schematics):

| Block run | What it gives |
|---|---|
| DC sweep of both ramps held at 0 to 0.48 V with both switches closed, at each code | I(v) of each mirror branch |
| DC sweep of both comparators from 0.36 to 0.44 V in 0.2 mV steps | each trip point, V_ref + V_os |
| core, latch and output buffer oscillating from the bias's operating point, at codes 0, 16 and 31 | t_start (switch gate edge to the start of the ramp's straight part, extrapolated), C (charge per volt from 0.1 to 0.2 V at the swept current), t_in (time lost between 0.2 V and the trip point to the comparator's input charge), t_comp (trip point to comparator output), t_latch (comparator output to the other switch's gate) |
| bias released from power-down with ramp a held | the end of the start hold, for the wake-up; a hold that ends before 90% of the mirror current stops the model with an error |
| .noise of the comparator, the ramp current and the reset switch, as the jitter bench takes them (records only) | period and accumulated jitter |

The delay terms are interpolated between codes 0, 16 and 31. The wake-up is the start hold's time, ramp b's
half period, then 9 periods to the end of clk's first whole cycle. Jitter grows with the square
root of the cycles for the comparator and reset noise, and as the mirror current's noise integrated
over the whole interval, so its flicker part grows faster. The model bench holds the model against
the whole oscillator at the corner's own supply and temperature (row model_agreement, at most 1%).
The steps bench gives the model's frequency step from each code to the next; project rows hold the
largest at most 2.0% and the smallest at least 0.5%, against the specification's steps of about
1.3%, and the planted fault tests/faults/trim_legs_swapped.patch (legs 1 and 2 of the drawn mirror
array with each other's widths) makes the smallest step negative.

`make model-record` runs the model's block runs over the whole grid (1.08, 1.2 and 1.32 V, -40,
27 and 105 C) at each corner, with the noise at the corner's own point, and writes runs/model.txt
(frequency against all 32 codes at every grid point, the trim's reach and steps, duty, wake-up and
accumulated jitter over 1 to 1000 cycles), runs/model_figures.json for the plots and
runs/model_clocks.json, clk_raw at codes 0, 16 and 31 at each corner for the counter's bench.
Every figure in those files is a model figure.

## Layout rules

Besides the kit's own DRC, we measure two of its rules on the drawn core with
`python -m wasrel.layout_rules GDS`, which reads the layer numbers from the kit's sg13g2.lyp and
derives the layers as the kit's KLayout deck does. N+ Activ outside a well is Activ without pSD or
nSD.block, a substrate tie is Activ with pSD, and both lie in the p-well (the layout's extent less
NWell, PWell.block and the edge of DigiSub). A wide line is what survives shrinking the metal by half
the class width and growing it back, as in the deck, so a line exactly as wide as the threshold is
not in the class.

| Figure | Meaning | Kit rule |
|---|---|---|
| lu_b_max_um | largest distance from any point of N+ outside a well to the nearest substrate tie | LU.b |
| lu_b_nplus_count, lu_b_tie_count | N+ areas and substrate ties found | |
| mN_wide_space_um | narrowest space beside Metal1 wider than 0.3 um or Metal2 to Metal5 wider than 0.39 um, parallel run above 1 um | M1.e, Mn.e |
| mN_wide10_space_um | the same beside lines wider than 10 um, run above 10 um | M1.f, Mn.f |
| tm2_wide_space_um | the same beside TopMetal2 wider than 5 um outside IND, run above 50 um | TM2.bR (recommended) |
| mN_wide_count, mN_wide10_count, tm2_wide_count | wide shapes in each class | |
| mN_wide_faced_count, ... | edge pairs where metal faces a wide shape over a long enough run, printed once the class has wide shapes | |

Distances are Euclidean. LU.b is found by growing the ties with a 128-sided disc, which reads high
by at most 0.03%, and spaces are rounded down to 0.1 nm. A class with no wide shape prints only its
count, and a class whose wide shapes face no metal over a long enough run prints its count, a faced
count of 0 and a note on stderr. Without N+ or without any tie, lu_b_max_um is not printed. A missing or unreadable
GDS or layer map, a GDS with several top cells and no `--cell`, or a `--netlist` that lacks the
measured cell stops the command with an error.

Our figures are stricter than the kit's deck in two places, both seen on small GDS files with
KLayout 0.30.8 and the deck's latchup, metal1 and metaln tables:

- The deck flags an N+ area for LU.b only when all of it is more than 20 um from every tie. An area
  that touches a tie and runs 24 um away from it passes the deck and reads 24 um here.
- The deck's M1.e and Mn.e run shielded against the wide part of the same layer, and a wide line's
  own edge hides a second wide line. Two 1 um Metal1 lines 0.2 um apart pass M1.e, and two Metal3
  lines 0.2 um apart report only M3.b. We check unshielded.

## Wake-up counter logic and flow

The counter (rtl/wasrel_wakeup.sv) counts 8 rising edges of clk_raw once pd and por are both low,
then raises en and ready on the next falling edge. pd and por reset it asynchronously. Its logic
bench and its flow are command benches with no corners, and each prints its figures once.

The logic bench, `python -m wasrel.logic --clocks FILE`, first runs the reset test
(benches/wasrel_wakeup_reset.sv), in which ten counters start from unknown flops with clk_raw held
at 0, 1, x or z, or toggling, and are reset by pd or by por alone. Every x or z on en or ready in
reset, at release and after counting adds to unknown_outputs. It then runs the cocotb bench
(wasrel/wakeup_bench.py) once for each clock in the file, which is a JSON list of objects with
corner, code, start_ns (first rising edge after pd falls), period_ns and jitter_ps (rms period
jitter). The configured bench reads runs/model_clocks.json, the model's clk_raw at codes 0, 16 and
31 at each corner's own supply and temperature (make model-record).

For each clock the bench plays 200 releases from a fixed seed (wasrel/wakeup_stimulus.py). clk_raw
is low in power-down and starts start_ns after pd falls, with a fresh period drawn for every cycle.
pd and por are asserted in either order, alone or both, at random phases, for pulses of 0.3 to
80 ns. A quarter of the releases are cut short before the expected wake-up. por is never released
within 200 ps of a clk_raw rising edge, because the count there may gain or lose one cycle. These
checks add to failures:

- en and ready equal and known at every change and every falling edge of clk_raw
- en rises only with pd and por low, clk_raw low, and after exactly 8 rising edges
- en and ready low on every assertion of pd or por, and en falls only then
- at each falling edge, en high exactly when 8 rising edges have passed since release
- in each release, en rises exactly at the falling edge that the clock's own edges predict, and
  not at all in a release cut short

A missing iverilog, a compile error, a simulator stop, a bench that ends on an exception or a
result that can't be read makes the command exit with an error and print no figure.

The flow bench, `python -m wasrel.flow`, runs OpenROAD-flow-scripts from $FLOW_HOME on
flow/config.mk with its work folder in the run folder, then the flow's KLayout DRC, then OpenSTA on
the routed netlist and parasitics with the slow and then the fast Liberty loaded alone, each with a
derate of 0.95 early and 1.05 late. The clock on clk_raw is 12 ns, against 15.9 ns for code 31 at
ff_hot, the fastest clk_raw in the model over the whole grid (runs/model.txt). pd and por are false paths, and en and ready must settle before the next rising edge.

| Figure | Source |
|---|---|
| route_violations | the detailed router's last count, which must match its DRC report |
| antenna_violations | the last antenna check after routing |
| drc_violations | the KLayout DRC of the flow, without the density rules |
| density_violations | the KLayout DRC's whole-chip density rules, printed and not judged |
| violations | the sum of route, antenna and DRC violations |
| setup_slack_ns, hold_slack_ns | the worst of setup_slack_slow_ns, setup_slack_fast_ns and of the hold figures |
| cpu_s | processor time of the flow, DRC and OpenSTA runs |

The density rules (global and windowed Activ, GatPoly and metal density) fail on a 150 um block
of a few standard cells, because they are met by the fill of the macro and the chip around it. They are counted
apart, so that they can be read in every run.

In the recorded sign-off run (make record) the logic bench printed failures 0 over 1,800 releases
(200 on each of the model's 9 clocks) and 33,013 checks, and unknown_outputs 0. The flow printed violations 0 (density 13), setup slack 4.99 ns
(slow corner, the half-cycle path from the count into en) and hold slack 0.107 ns (fast corner),
in 51 s of processor time in `signoff sim`. The planted fault (tests/faults/wakeup_count_short.patch,
en one cycle early) is caught by logic_bench in the same run.
