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
