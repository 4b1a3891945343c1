# Wasrel

Wasrel is a 48 MHz relaxation-oscillator hard macro on IHP SG13G2 (sg13_lv devices) for the core
clock of a microcontroller. It runs from 1.08 to 1.32 V and -40 to 105 C, takes a 10 uA reference
current and a 0.4 V reference from the SoC, has a 5-bit trim of +/-20%, a power-down pin and a
wake-up counter that holds the clock off until the oscillator has settled.

Two ramp capacitors are charged in turn by a trimmed mirror current. Each ramp is compared with
vref, and the comparator that fires flips an SR latch, which resets that ramp and starts the
other. A discharge NMOS at each charge-switch node sinks the mirror current while the switch is
open and parks the node where the switch conducts, so no parasitic charge dumps into the ramp
capacitor when the switch closes and none is taken from it.

    iref --> [bias] --vbp,vbpc--> [mirror a] --ia--> +--------+ ramp_a --> [comp a] --> R --+
                     |            [mirror b] --ib--> | timing | ramp_b --> [comp b] --> S --+
    trim[4:0] -------+----------------+              +--------+   vref --+                  |
                                                      ^ g_a r_a g_b r_b                     |
                                                      +-------------- [latch] <------------+
    pd --> every block                                                  | Q
                                                   clk_raw <--- [outbuf] <-- en <-- [wake-up counter] <-- por
                                                   clk <--------+                      +--> ready

This is a first cut on transistors: every analog block is drawn as a schematic and simulated
with estimated wire loads, and nothing is laid out yet.

## Results

Every figure is from the schematic (no layout is extracted yet), from the whole oscillator with
the counter co-simulated, in the run of `signoff run signoff/wasrel.toml` that `make record`
keeps in runs/signoff_run.txt, with every figure that each bench printed at each corner in
runs/signoff_figures.txt. Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C) and ff_hot
(1.32 V, 105 C).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt: frequency at code 16 | 46.56 to 49.44 MHz | 48.08 | | | met |
| function_corners: frequency at code 16 | 40 to 57.6 MHz | 48.08 | 40.34 | 55.05 | met, 0.34 MHz of margin at ss_cold |
| freq_error: error after trim over supply and temperature | at most 3% | 5.17 (code 16) | 6.00 (code 26) | 5.16 (code 7) | unmet, pending |
| untrimmed error at code 16 (reported) | none | 0.17% | 10.6% | 11.9% | reported |
| duty | 47 to 53% | 49.66 | 49.50 | 49.73 | met |
| duty_mismatch, 16 samples at tt | 47 to 53% | 48.97 to 50.39 | | | met |
| charge, ramp a and b | 0.7 to 1.3 | 0.943, 0.946 | 0.940, 0.940 | 0.955, 0.957 | met |
| idd_active | at most 600 uA | 248.7 | | | met |
| idd_pd | at most 2 uA | | | 0.455 | met |
| wake, on clk | at most 500 ns | 236.7 | 281.8 | 205.0 | met |
| wake_min_pulse | at least 40% | 48.07 | 46.99 | 49.16 | met |
| startup, from vdd at 1.08 V | at most 500 ns | 40.7 | 45.3 | 111.3 | met |
| jitter, period (estimate from .noise) | at most 40 ps (stretch 20) | 25.1 | | | met; stretch missed |
| iref_ua into the macro (printed) | none | 10.69 | 9.99 | 11.19 | reported |

Project rows, in the same run: wake_min_pulse_mismatch 47.28 to 48.92% over 16 samples at tt
(at least 40%); comp_wake_peak 0.049 to 0.067 mV (at most 100 mV); powerup_hold 8 cycles,
powerup_no_early_clk 0 and powerup_ready 1 at every corner. The planted fault that removes both
discharge NMOS devices is caught by the charge row (3.34 to 6.78). The model, the counter's logic
bench, reset test and flow, and the layout are not built yet; their rows are pending.

Open items, with their reasons, are listed in signoff/pending, which CI prints.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 10 uA sunk by the SoC; the pin is disconnected and clamped to vss in power-down |
| vref | input | 0.4 V reference, gate load only, 1 pF on the macro |
| pd | input | power-down, active high |
| trim0 to trim4 | input | static trim code, 16 is nominal |
| por | input | power-on reset from the SoC, to the wake-up counter, active high |
| clk_raw | output | free-running oscillator clock |
| clk | output | gated clock, low until ready, 50 fF load |
| ready | output | wake-up done, from the counter |

The SoC must move its own clock off clk before it raises pd, because entering power-down cuts the
clk pulse in flight. A supply that ramps with pd low needs por held high until the supply is good,
because only pd and por reset the counter.

## Layout of the sources

| Path | Contents |
|---|---|
| schematic/ | leaf cells as xschem schematics: wasrel_bias, wasrel_mirror, wasrel_timing, wasrel_comp, wasrel_latch, wasrel_outbuf |
| spice/ | hand-written upper levels: wasrel_core (mirror branches, timing stage, comparators) and wasrel (the macro) |
| rtl/ | the wake-up counter in SystemVerilog (8 cycles by parameter) |
| benches/ | ngspice decks (osc, pd, powerup), their shared fixture, the comparator's block bench (comp) and the d_cosim wrapper |
| wasrel/ | Python measurement code: osc and powerup post scripts, the trim search, the jitter estimate and the layout-rule measurement |
| tests/ | pytest tests of that code, their inputs in tests/cases/, and the planted fault in tests/faults/ |
| signoff/ | the configuration, the locked limits (an unchanged copy) and the open items |
| doc/ | the design review table and a note for each design failure |

## Running it

The project needs `signoff`, the machine's sign-off command. It is the project's sign-off, and only
a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
on the open list. It also needs ngspice 45 with d_cosim and Icarus support, xschem, Icarus Verilog
and the IHP SG13G2 kit under $PDK_ROOT. Python packages (numpy, scipy, pytest, klayout) come from PyPI into
build/venv; no Debian package is installed.

    make typical    # builds everything, then the whole oscillator at tt, printing its figures
    make check      # builds everything, runs the tests and the whole sign-off (the CI test command)

`make` alone builds the leaf netlists from the schematics and compiles the counter for d_cosim.
Generated netlists live in build/ and are not committed. `make charge-codes` records the charge
figure at codes 0 and 31 at ss_cold and ff_hot in runs/charge_codes.txt, outside CI.

The ramp capacitors are set from the loop delay simulated at tt: with 1.26 ns of loop delay at
code 16, C = (10.42 ns - 1.26 ns) x 38 uA / 0.4 V less about 40 fF of ramp-node parasitics, so
each ramp is a 23.4 um x 23.4 um cap_cmim.

## Benches

| Bench | Form | Figures |
|---|---|---|
| osc | deck, pd released at 20 ns, 1 us, post script wasrel.osc | freq_mhz, duty_pct, charge_ratio for each ramp, idd_ua, iref_ua, wake_ns on clk, min_pulse_pct over clk_raw and clk |
| pd | deck, pd held, 300 ns | idd_ua from a transient, iref_pin_mv, clk_max_mv |
| powerup | deck, 1 us supply ramp with pd low and por released at 1.02 us, post script wasrel.powerup | start_ns on clk_raw from vdd reaching 1.08 V, held_cycles, early_clk_edges, ready_high |
| comp | deck, the comparator alone, pd released at 40 ns with its ramp at 0 V, then three ramps | wake_peak_mv (output peak before the first ramp), delay_ps, recovery_ps, idd_ua, pd_idd_ua |
| trim | command wasrel.trim, 14 runs of 250 ns | trim_code, freq_error_pct, untrimmed_error_pct |
| jitter | command wasrel.jitter, .noise on the configured and the schematic netlist | comparator_ps, current_ps, reset_ps, period_jitter_ps, period_jitter_schematic_ps |

Every bench sinks iref through a kit NMOS mirror fed with 10 uA, with 10 MOhm beside it, feeds
vref and the digital pins through 1 kOhm with 50 ps edges, loads clk with 50 fF and clk_raw with
a kit buffer. The counter runs in Icarus through d_cosim, and its en reaches the macro through a
kit sg13g2_buf_1.

The charge figure is the charge into the ramp capacitor in the 200 ps after the charge switch's
gate crosses half the supply, over the mid-ramp current (the slope between 0.15 and 0.25 V) times
200 ps, at the first closing after 800 ns, for each ramp. The jitter figures are estimates:
ngspice has no periodic noise analysis, so each half period adds the comparator's input noise
(integrated over 10 kHz to 100 GHz at the first stage's output, over its gain) over the ramp
slope, the mirror current's noise integrated over a half period, and the reset switch's kT/C.

No block here has a feedback amplifier or a self-biased loop, so there is no stability or
start-up row beyond the oscillator's own start-up (the powerup bench).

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

Distances are Euclidean. LU.b is found by growing the ties with a 128-sided disc, which reads high
by at most 0.03%, and spaces are rounded down to 0.1 nm. A class with no wide shape prints only its
count, and a class whose wide shapes face no metal over a long enough run prints its count and a
note on stderr. Without N+ or without any tie, lu_b_max_um is not printed. A missing or unreadable
GDS or layer map, a GDS with several top cells and no `--cell`, or a `--netlist` that lacks the
measured cell stops the command with an error.

Our figures are stricter than the kit's deck in two places, both seen on small GDS files with
KLayout 0.30.8 and the deck's latchup, metal1 and metaln tables:

- The deck flags an N+ area for LU.b only when all of it is more than 20 um from every tie. An area
  that touches a tie and runs 24 um away from it passes the deck and reads 24 um here.
- The deck's M1.e and Mn.e run shielded against the wide part of the same layer, and a wide line's
  own edge hides a second wide line. Two 1 um Metal1 lines 0.2 um apart pass M1.e, and two Metal3
  lines 0.2 um apart report only M3.b. We check unshielded.
