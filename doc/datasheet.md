# Wasrel: 48 MHz relaxation oscillator for IHP SG13G2

Wasrel is a hard macro that makes the core clock of a microcontroller. It runs from 1.08 to 1.32 V
and -40 to 105 C on sg13_lv devices, takes a 10 uA reference current sunk by the SoC and a 0.4 V
reference, and is trimmed by a static 5-bit code. A power-down pin stops it at about 1 uA, and a
wake-up counter holds the clock output low until the oscillator has run 8 cycles.

Two ramp capacitors are charged in turn by a trimmed mirror current. Each ramp is compared with
vref, and the comparator that fires flips an SR latch, which resets that ramp and starts the
other. A discharge NMOS at each charge-switch node sinks the mirror current while the switch is
open and parks the node where the switch conducts, so no parasitic charge dumps into the ramp
capacitor when the switch closes and none is taken from it.

## Block diagram

    iref --> [bias + pinamp] --vbp,vbpc--> [mirror a] --ia--> +--------+ ramp_a --> [comp a] --> R --+
      vref --^        |                   [mirror b] --ib--> | timing | ramp_b --> [comp b] --> S --+
    trim[4:0] --------+------------------------+               +--------+   vref --+                  |
                                                    ^ g_a r_a g_b r_b gab gbb                        |
                                                    +-------------------- [latch] <-----------------+
    pd --> every block                                                       | Q
                                                   clk_raw <--- [outbuf] <-- en <-- [wake-up counter] <-- por
                                                   clk <--------+                      +--> ready

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 10 uA sunk by the SoC; held at vref by the macro; disconnected and clamped to vss in power-down |
| vref | input | 0.4 V reference, gate load only, 1 pF on the macro |
| pd | input | power-down, active high |
| trim0 to trim4 | input | static trim code, trim4 the most significant bit; 16 is nominal |
| por | input | power-on reset, to the wake-up counter only, active high |
| clk_raw | output | free-running oscillator clock |
| clk | output | clock, low until ready; 50 fF load |
| ready | output | high once clk runs |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 105 | C |
| Reference current sunk from iref | | 10 | | uA |
| Sink compliance, voltage that the pin leaves the sink | 0.2 | | | V |
| Wiring capacitance on iref | | | 0.2 | pF |
| vref | | 0.4 | | V |
| vref source resistance | | 1 | | kOhm |
| Load on clk | | 50 | | fF |

The specification's rows are held on these benches: iref sunk by a 1:1 kit NMOS mirror
(sg13_lv_nmos, W 4 um, L 2 um, two fingers each side) fed with an ideal 10 uA, with 10 MOhm beside
it; vref and the digital pins through 1 kOhm with 50 ps edges; clk loaded with 50 fF and clk_raw
with a kit buffer. The sink's current rises with temperature, while the macro's frequency at a fixed
current falls with it, so the sink cancels part of the macro's drift.

## Characteristics

Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives) and ff_hot (1.32 V, 105 C,
bcs passives). E marks a figure on the extracted core with the other cells as schematics, S one on
schematics, M a model figure. E and S figures come from the sign-off run that `make record` keeps
(runs/signoff_run.txt, runs/signoff_figures.txt, runs/signoff_core_run.txt), M figures from
`make model-record` (runs/model.txt) unless the row names another run.

| Parameter | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| Frequency at code 16 (E) | 40 to 57.6; 46.56 to 49.44 at tt | 47.96 | 43.02 | 53.86 | MHz |
| Code picked at 1.2 V, 27 C (E) | | 16 | 26 | 7 | |
| Error after trim, 1.08 to 1.32 V, -40 to 105 C, with the benches' sink drift (E) | 3 (stretch 1.5) | 0.32 | 0.72 | 0.61 | % |
| Error after trim over the same grid, code picked in the model (M) | | 0.58 | 0.60 | 0.39 | % |
| Untrimmed error at code 16 (E) | reported | 0.08 | 10.11 | 12.09 | % |
| Model against transistors at codes 0, 16, 31, model bench (M, E) | 1 | 0.37 | 0.64 | 0.29 | % |
| Largest and smallest trim step, steps bench (M) | 2.0 and 0.5 (project) | 1.48, 0.96 | 1.49, 0.96 | 1.47, 0.95 | % |
| Duty cycle (E) | 47 to 53 | 49.56 | 49.27 | 49.67 | % |
| Duty cycle, 16 mismatch samples at tt (E) | 47 to 53 | 48.75 to 50.20 | | | % |
| Charge ratio in 200 ps, ramps a and b (E) | 0.7 to 1.3 | 0.920, 0.940 | 0.908, 0.918 | 0.986, 1.023 | |
| Charge ratio, the drawn core alone (E) | 0.7 to 1.3 | 0.990 to 1.197 over the three corners | | | |
| Active supply current (E) | 600 at tt | 358.5 | 309.8 | 447.2 | uA |
| Power-down supply current (E) | 2 at ff_hot | | | 1.17 | uA |
| Wake-up, pd release to clk's first whole cycle (E) | 500 | 343.4 | 399.4 | 295.6 | ns |
| Wake-up at code 16, model bench (M) | | 340.4 | 393.7 | 293.4 | ns |
| Narrowest output pulse after release (E) | 40 | 49.35 | 48.99 | 49.53 | % of period |
| Narrowest clk_raw pulse after release, 16 mismatch samples (E) | 40 | 48.52 (osc bench) | 48.45 (wake bench) | | % of period |
| Start from a 1 us supply ramp, vdd at 1.08 V to clk_raw (E) | 500 | 38.9 | 29.4 | 22.3 | ns |
| Period jitter, estimate from .noise (E; S) | 40 (stretch 20); 15 (project aim) | 22.58; 23.50 | | | ps rms |
| Largest change of one period, 100 mV supply step in 1 ns (E) | 1 (project aim) | 4.00 | 4.66 | 3.69 | % |
| Pin loop phase margin, 0.2 pF on iref (S, E core) | 45 (project) | 70.3 | 76.6 | 62.0 | deg |
| iref pin voltage (S, E core) | 200 (project) | 394.9 | 390.2 | 398.9 | mV |
| One comparator's current and delay (S) | 100 and 1000 (project) | 71.3, 652 | 69.3, 789 | 75.8, 406 | uA, ps |
| Core area (drawn) | reported | 3402 | | | um2 |

The error after trim includes the drift of the benches' iref sink, so a reference current that is
flat over temperature leaves a larger error and may pick a neighbouring code. On the 1 us ramp of
the start row the bias and the start hold have run before vdd reaches 1.08 V. A fast ramp starts as
a pd release does, because the bias and the start hold only begin once the supply is there (Wake-up
and power-down). The figures at other supplies and temperatures, and at every code, are in
runs/model.txt (model) and runs/trim_grid.txt (extracted). At the crossings that the ranges allow
(ff at 1.08 V and 105 C, and the passives against the transistors) the whole oscillator keeps a
charge ratio of 0.908 to 1.132 and a narrowest pulse after release of 48.80 to 49.59%, and the drawn
core alone 0.970 to 1.297 (make crossings, runs/crossings.txt). At codes 0 and 31 the charge ratio
is 0.766 to 0.901 at code 0 and 0.997 to 1.106 at code 31 over the three corners (lowest at ss_cold,
code 0), and 0.980 to 1.221 at ff, 1.08 V, 105 C, within 0.7 to 1.3 everywhere (make charge-codes,
runs/charge_codes.txt); the ratio falls with the mirror current
(doc/failures/charge-ratio-codes.rst).

## Trim

The code adds binary-weighted legs of 1 to 16 units to a base of 60 units, so each step is about
1.3% of the frequency, falling from 1.5% at code 0 to 1.0% at code 31. The code is picked at 1.2 V
and 27 C. Its reach at each corner, in the model at 1.2 V and 27 C (runs/model.txt, make
model-record):

| Corner | Code 0 | Code 31 | Code for 48 MHz | Steps |
|---|---|---|---|---|
| tt | 38.78 MHz (-19.2%) | 55.92 MHz (+16.5%) | 16 | 0.96 to 1.48% |
| ss_cold | 34.85 MHz (-27.4%) | 50.33 MHz (+4.9%) | 26 | 0.97 to 1.49% |
| ff_hot | 43.54 MHz (-9.3%) | 62.68 MHz (+30.6%) | 7 | 0.96 to 1.47% |

The slow corner reaches least far up. Over four fixed mismatch seeds at ss_cold the trim search on the
extracted core picks codes 23 to 26 and leaves 0.78 to 0.88% over supply and temperature (make
crossings, runs/crossings.txt), so five codes stay above the highest pick.

## Wake-up and power-down

After pd falls the pin loop and the mirror start, which takes 60 to 100 ns, and a start hold in the
bias cell keeps both ramps in reset and both comparators at not-fired for another 60 to 70 ns, until
the mirror current has settled. Ramp b then charges first, and its comparator gives clk_raw its first
rising edge. The first half periods are whole: the narrowest pulse after release is 49.0% of the
settled period at ss_cold. The counter counts 8 rising edges of clk_raw and raises en and ready on
the next falling edge, so clk passes whole pulses. pd or por resets the counter at any time.

In power-down the iref pin is disconnected and clamped to vss, every mirror device is off, both ramps
are held at vss, the latch is at reset and clk_raw and clk are low.

## Supply steps

A step of the supply moves the mirror's gate vbp with it only as far as its capacitance goes to vdd.
Part of it goes to nodes that stay with vss, the comparator tails' overlap among them, so a fast step
shifts the mirror current until the reference diode has recharged the gate, and the period that
holds the step is long or short. The cascode gate vbpc has 0.49 pF of MIM to vdd, so that it follows
the supply as the mirror's sources do. With the supply stepping by 100 mV in 1 ns and back,
each level held 200 ns, the largest change of one clk_raw period from the settled one after each
step, in percent with its sign, is (edge bench, make record, E):

| Corner | Step | After the step | After the step back |
|---|---|---|---|
| tt | +100 mV | -4.00 | +2.12 |
| ss_cold | +100 mV | -4.66 | +2.47 |
| ff_hot | -100 mV | +3.15 | -3.69 |

The largest is 4.66% at ss_cold. The project's aim is 1%, and it is not met: the mirror gate's filter
and decoupling are not built (doc/failures/quiet-bias-start.rst). While a level is held, the period
settles at the frequency that the trim grid gives for that supply.

## Jitter

ngspice has no periodic noise analysis, so the jitter figures are estimates from .noise: the
comparator's input noise and the reset switch's kT/C over the ramp slope, and the ramp current's noise
integrated over the interval. The current's noise is split into a part of each branch's own and a
part common to both (the iref sink, the reference and the pin amplifier), and the period jitter adds
the common part of the two half periods linearly, an upper bound above 1/T. At tt that is 22.58 ps
on the extracted core and 23.50 ps on the schematic (comparator 5.5 ps, current 11.5 ps of which
6.4 ps branch-own and 9.5 ps common, reset 1.7 ps a half period; jitter bench, make
record). The common part is most of it, and a filter on the mirror's gate below the oscillator's
frequency would take the period jitter to about 15 ps, the project's aim, which is not met yet. The model's accumulated jitter at
the code picked at each corner's own supply and temperature (runs/model.txt, model figures):

| Cycles | 1 | 2 | 5 | 10 | 20 | 50 | 100 | 200 | 500 | 1000 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, code 16, 1.2 V, 27 C | 21.3 | 35.1 | 65.3 | 103.6 | 167.6 | 327.7 | 552.8 | 928.1 | 1744.0 | 2507.2 |
| ss_cold, code 26, 1.08 V, -40 C | 20.7 | 34.3 | 64.2 | 103.1 | 169.0 | 336.0 | 572.4 | 967.7 | 1827.9 | 2631.5 |
| ff_hot, code 7, 1.32 V, 105 C | 22.5 | 36.5 | 66.9 | 104.9 | 166.8 | 319.0 | 530.9 | 882.8 | 1647.1 | 2365.3 |

(ps rms)

Beyond about 20 cycles the mirror current's flicker noise dominates and the error grows faster than
the square root of the cycles.

## Integration notes

- **iref sink.** The macro holds iref at vref (about 0.39 V) through its own loop, so the SoC's sink
  sees a fixed voltage and needs at least 0.2 V of compliance. Keep the wiring on iref below 0.2 pF,
  the load with which the loop's phase margin is shown. In power-down the pin is clamped to vss, so
  the sink may keep running.
- **vref.** vref drives only gates and has 1 pF on the macro, which holds it through the comparators'
  kickback with a 1 kOhm source. vref must be valid before pd is released, because the mirror
  current follows it and the oscillator starts only once it is there. With the supply ramping and
  pd low, a vref that arrives 0.5 us late still gives a clean start: clk_raw settles 91 to 99 ns
  after vref arrives and the counter holds 8 cycles (runs/powerup_vref_late.txt).
- **por during a supply ramp.** Only pd and por reset the counter. If the supply ramps with pd low,
  hold por high until the supply is good; the powerup bench releases it 20 ns after the ramp ends
  and sees no clk edge before.
- **Entering power-down.** pd cuts the clk pulse in flight (a pulse of 1.3 to 2.2 ns when pd rises
  1.2 to 1.8 ns after a clk_raw edge, runs/pd_entry.txt). Move the SoC's clock off clk before
  raising pd.
- **Counter layout.** The counter goes through the kit's stock OpenROAD flow with no routing, antenna
  or DRC violation, and positive setup and hold slack at the slow and fast Liberty corners with a
  5% derate, at a 12 ns clock. The whole-chip density rules are left to the fill of the macro and
  the chip.

## Plots

Each plot is made by `make plots` (wasrel/plots.py) from the recorded runs that it names.

![Frequency against trim code at each corner's own supply and temperature: model lines, extracted-core points](figures/frequency_code.png)

![Frequency after trim against temperature and supply](figures/frequency_trimmed.png)

![Wake-up at tt](figures/wake_up.png)

![Drawn core](figures/core_layout.png)

## Layout

The core (both mirror output branches, the timing stage and both comparators) is one drawn cell,
wasrel_core, of 58.5 x 58.2 um (3402 um2). The two ramp capacitors (23.15 um square) sit side by side
on the axis of symmetry, the mirror units of both branches are interleaved above them, and the
comparators are mirrored left and right under the capacitors, each input pair a two-row common
centroid with dummies. The bias, pin amplifier, latch and output buffer are not drawn yet, and their
figures come from schematics with estimated wire loads.
