CI time
=======

CI runs every configuration in signoff/ whole, both at once, on the machine's cores. It must finish
within 30 minutes on 8 cores and 150 CPU-minutes in all, and no single command or deck may run past
15 minutes of one core, half of signoff's time-out. A machine of this kind may have 2 cores, where
150 CPU-minutes is 75 minutes of the 120 that a landing allows.

Before the comparator and bias repair
-------------------------------------

We measured the design as it landed with the drawn core (commit c9df47f): a clean build, then
``signoff run signoff/wasrel.toml -v`` and ``signoff run signoff/wasrel_core.toml -v`` started together
on 8 cores, each under ``/usr/bin/time``. Other simulations shared the machine for part of the run, so
the wall time is long; the processor time is not affected by that.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Wall time
     - User and system time
   * - wasrel
     - 44.5 min
     - 250.1 CPU-min (14,929 s user, 78 s system)
   * - wasrel_core
     - 3.2 min
     - 6.7 CPU-min (395 s user, 8 s system)

Each bench's share was taken from its run folders. The processor time of every ngspice process that
was still running 12 minutes after the start was read from /proc until it ended; for the 16 runs that
had ended before then (the osc bench at the three corners and samples 1 and 2, and the first runs of
the trim search), the time is the run's wall time from its folder (deck written to log closed) times
0.685, the median ratio of processor to wall time of the 84 runs measured both ways. Those are marked
as estimated. The sum, 246.8 CPU-min, is within 1.5% of the measured total.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Samples
     - CPU-min
     - Share
     - Notes
   * - osc
     - tt, ss_cold, ff_hot
     - 16 at tt
     - 96.0
     - 38%
     - 19 runs of 600 ns; 4.7 to 8.5 min each; 22.4 min estimated
   * - trim
     - tt, ss_cold, ff_hot
     - none
     - 59.6
     - 24%
     - 10 to 11 runs of 250 ns a corner, 18.7 to 20.9 min a corner; 29.9 min estimated
   * - model
     - tt, ss_cold, ff_hot
     - none
     - 30.9
     - 12%
     - block runs and three 250 ns whole-oscillator runs a corner
   * - powerup
     - tt, ss_cold, ff_hot
     - none
     - 30.3
     - 12%
     - one 1.7 us run a corner, 9.0 to 11.2 min each
   * - steps
     - tt, ss_cold, ff_hot
     - none
     - 11.7
     - 5%
     - the model's block runs
   * - steps, planted fault trim_legs_swapped
     - tt, ss_cold, ff_hot
     - none
     - 12.0
     - 5%
     - the fault reruns its row at every corner
   * - mirror
     - tt, ss_cold, ff_hot
     - none
     - 2.9
     - 1%
     -
   * - pinloop
     - tt, ss_cold, ff_hot
     - none
     - 2.3
     - 1%
     -
   * - jitter
     - tt
     - none
     - 1.0
     - 0.4%
     -
   * - flow, logic, pd, comp, latch
     - as configured
     - none
     - 1.2
     - 0.5%
     - flow 51 s by its own cpu_s figure
   * - wasrel_core (DRC, LVS, extraction, core, rules, both faults)
     - tt, ss_cold, ff_hot
     - none
     - 6.7
     - 3%
     - from /usr/bin/time

Three things cost the most: every run on the extracted core carries about 570 transistors (each
mirror unit and comparator finger is its own device), the whole-oscillator decks carry the counter
through d_cosim, for which ngspice lowers its truncation-error tolerance trtol from 7 to 1, and the
trim bench runs 10 to 11 whole-oscillator runs a corner one after another from power-down release.

After the comparator and bias repair
------------------------------------

A clean-clone CI of commit 31d8da4 took 25.9 minutes and 177 CPU-minutes (review E6), 27 over the
budget, and after the latch's pull-down stacks went from 3u to 7.5u (doc/failures/charge-ratio-codes.rst)
a recorded sign-off failed: the trim bench at ss_cold and ff_hot ran past signoff's 30-minute time-out.
Four changes followed, each shown on one bench at one corner before the whole run:

- **Trim and model runs from a seeded operating point.** The time-outs were not load: at ss_cold the
  operating point of two grid points failed with the 1 TOhm shunt, and ngspice's transient operating
  point ran on for minutes. Each run is now a seed run with 1 GOhm that solves the operating point and
  the measured run with 1 TOhm that starts from it (doc/failures/trim-start.rst).
- **Steps of at most 200 ps** in the decks that ran at 50 ps: the trim and model runs, wake, powerup
  and osc. Their figures are taken from the crossings of the points written, and the error control
  still sets the step at every edge.
- **The charge figure from the post script.** At 200 ps the osc bench's .meas charge figure moved by
  1%, and it moved by 0.5% with the step in either direction; read from the written points it holds to
  0.0002 from 50 to 200 ps (doc/failures/charge-measure.rst). The core bench takes it the same way.
- **The planted fault trim_legs_swapped reruns its row at tt alone** (project row
  trim_step_smallest_tt on the same figure; trim_step_smallest still holds every corner). It read
  -3.89 to -3.85% at the three corners, and -3.88% at tt alone.

KLU, ngspice's other sparse solver, was tried as well: it took 9% off a trim run with the same time
points and frequency to 0.0001%, and made the wake deck six times slower, so it is not used.

Figures before and after, on one bench at one corner (signoff sim, the latch at 7.5u in both):

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Before (50 ps; trim without the seed run)
     - After
   * - trim, tt
     - frequency at code 16 and 17, 1.2 V, 27 C, and at the eight other grid points
     - 47.9656, 48.5216 MHz (make record)
     - 47.9665, 48.5232 MHz; the grid moved by -0.0017 to +0.0125%
   * - trim, tt
     - freq_error_pct
     - 0.3115
     - 0.3108
   * - model, tt
     - freq_error_pct (model_agreement)
     - 0.3705
     - 0.3728
   * - osc, ss_cold
     - freq_mhz, duty_pct, idd_ua, wake_ns, min_pulse_pct
     - 43.0188, 49.3304, 304.799, 396.673, 49.0457
     - 43.0202, 49.3273, 304.795, 396.662, 49.0433
   * - osc, tt
     - freq_mhz, duty_pct, idd_ua, wake_ns, min_pulse_pct
     - 47.9652, 49.6054, 352.95, 340.559, 49.401
     - 47.9664, 49.6059, 352.95, 340.536, 49.402
   * - wake, ss_cold
     - min_pulse_pct
     - 49.0167
     - 49.0164
   * - powerup, ss_cold
     - start_ns, held_cycles
     - 44.6297, 8
     - 44.6859, 8

Over the whole recorded run the osc bench's figures moved against the run before it, which had the
first two changes, by at most 0.023% (freq_mhz at ff_hot, 53.8633 to 53.8754 MHz), and its charge
figures by up to 0.64% with the change of method.

The sign-off that make record keeps with these changes (runs/signoff_run.txt, SIGNOFF PASS for both
configurations) has each run's processor time read from /proc while it ran (wasrel.cpu_by_run,
runs/cpu_wasrel.txt and runs/cpu_wasrel_core.txt). make record runs the two configurations one after
the other, on 8 cores:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Wall time
     - Processor time
   * - wasrel
     - 18.5 min
     - 115.8 CPU-min
   * - wasrel_core
     - 2.3 min
     - 6.1 CPU-min

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Samples
     - CPU-min
     - Share
     - Notes
   * - osc
     - tt, ss_cold, ff_hot
     - 16 at tt
     - 38.0
     - 31%
     - 19 runs of 530 ns, 110 to 171 s each
   * - trim
     - tt, ss_cold, ff_hot
     - none
     - 24.9
     - 20%
     - 10 or 11 runs a corner, each a seed run and 160 ns; 7.8 to 8.8 min a corner, the longest command
   * - model
     - tt, ss_cold, ff_hot
     - none
     - 14.3
     - 12%
     - block runs and three whole-oscillator runs a corner
   * - powerup
     - tt, ss_cold, ff_hot
     - none
     - 11.0
     - 9%
     - one 1.3 us run a corner, 2.8 to 4.6 min
   * - wake
     - ss_cold
     - 16
     - 9.4
     - 8%
     - 300 ns runs, 31 to 40 s each
   * - steps
     - tt, ss_cold, ff_hot
     - none
     - 7.5
     - 6%
     - the model's block runs at all 32 codes
   * - mirror, pinloop
     - tt, ss_cold, ff_hot
     - none
     - 5.3
     - 4%
     -
   * - planted faults
     - tt
     - none
     - 2.6
     - 2%
     - trim_legs_swapped reruns the steps bench at tt; wakeup_count_short the logic bench
   * - jitter, flow, pd, comp, latch, logic, headroom, other
     - as configured
     - none
     - 1.4
     - 1%
     - other: signoff itself and the netlists
   * - wasrel_core (DRC, LVS, extraction, core, rules, both faults)
     - tt, ss_cold, ff_hot
     - none
     - 6.1
     - 5%
     - core bench 2.6, faults 3.0

Together 121.9 CPU-minutes, 28 under the budget; the sum of the processes read is within 3% of the
configurations' own totals. No command or deck ran past 9 minutes of one core. .ci/run prints the
wall and processor time of the whole check at its end, which runs both configurations at once.

With the supply-edge bench
--------------------------

The edge bench (wasrel.edge, one 582 ns whole-oscillator run from the operating point at each
corner) came with the quiet-bias work, and the cascode bias gained its MIM and a replica at twice the
current. The sign-off that make record keeps with them (runs/signoff_run.txt, runs/cpu_wasrel.txt)
shared the machine with the start study's runs for part of its time:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU-min before
     - CPU-min now
     - Notes
   * - osc
     - 38.0
     - 42.0
     - the same 19 runs of 530 ns
   * - trim
     - 24.9
     - 28.3
     - 9.0 to 9.9 min a corner, the longest command
   * - model, powerup, wake, steps
     - 42.2
     - 43.6
     -
   * - edge
     -
     - 8.7
     - 159 to 188 s a corner
   * - mirror, pinloop, faults, the rest
     - 9.4
     - 9.2
     -
   * - wasrel_core
     - 6.1
     - 6.1
     -

Together 139.2 CPU-minutes, 11 under the budget, in 20.7 minutes of wall time for wasrel and 2.1
for wasrel_core. The osc and trim runs took 11 and 14% more processor time than in the record
before; whether the shared machine or the changed bias cell is the cause was not separated. The
clean-clone CI run of this commit gives the check's own figure.
