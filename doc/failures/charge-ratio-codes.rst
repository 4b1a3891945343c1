Charge ratio at code 0
======================

The first run of the charge figure at codes 0 and 31 on the extracted core (make charge-codes at
commit 31d8da4, the osc bench from power-down release) read, for ramps a and b:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16 (make record)
     - Code 31
   * - tt
     - 0.704, 0.732
     - 0.821, 0.858
     - 0.913, 0.958
   * - ss_cold
     - 0.557, 0.603
     - 0.724, 0.779
     - 0.848, 0.918
   * - ff_hot
     - 0.785, 0.824
     - 0.894, 0.954
     - 0.984, 1.046

Code 0 at ss_cold was below the 0.7 that the charge row holds, and code 0 at tt had 0.004 left.

Cause
-----

The charge switch is a PMOS whose source is the switch node, parked by the discharge NMOS at about
0.66 V at ss_cold and code 0. With its threshold near -0.5 V there, the switch conducts only once its gate
g_a is below about 0.18 V. The latch pulled g_a down through three NMOS of 3u in series, which took
it from half the supply to 0.18 V in 68 ps, a third of the 200 ps that the figure counts. Until
then the falling gate pulls the ramp down through the switch's gate-to-drain capacitance (0.7 mV,
about 0.6 fC), and the mirror current, with the discharge path already off, charges the switch node
(by 19 mV) instead of the ramp. That charge comes back to the ramp only through the switch's
transconductance, whose time constant with the node's 120 fF of wiring grows as the current falls,
so most of it arrives after the 200 ps. The loss is the largest share of the charge at the lowest
current: code 0, and the lowest supply. These figures come from the switch node, g_a and ramp a in a
copy of the osc deck that starts from the operating point as the trim bench does (0.564 and 0.605 at
ss_cold and code 0, against the osc bench's 0.557 and 0.603); those copies were scratch runs, not
kept.

Attempts
--------

Each is the same scratch copy at ss_cold and code 0 (the lowest ratio) and at ff, 1.08 V, 105 C and
code 31 (the highest), ramps a and b:

.. list-table::
   :header-rows: 1

   * - Change
     - ss_cold, code 0
     - ff, 1.08 V, 105 C, code 31
     - Kept
   * - none
     - 0.564, 0.605
     - 1.064, 1.136
     -
   * - discharge NMOS 2.64 um instead of 2.88 um (osc bench from release)
     - 0.629, 0.672
     - not run; the core bench read 1.307 to 1.356 at ff, 1.08 V, 105 C
     - no: the core bench leaves 1.3
   * - a second dummy PMOS of 3u on the ramp side of each switch, gate on gab
     - 0.909, 0.949
     - not run
     - no: it needs the drawn core changed, and the latch alone was enough
   * - the latch's g_a and g_b pull-down stacks at 6u (two times)
     - 0.749, 0.772
     - 1.174, 1.223
     - no
   * - the same at 9u (three times)
     - 0.812, 0.823
     - 1.221, 1.257
     - no
   * - the same at 7.5u
     - 0.785, 0.797
     - 1.196, 1.251
     - yes

The stacks at 7.5u leave the frequency at tt and code 16 within 0.04% (47.97 against 47.95 MHz in
the same copies) and move ramp a's ratio there from 0.823 to 0.930. The core bench's phases come
from kit cells and do not pass through the latch, so core_charge does not move. The recorded
figures after the change are in runs/charge_codes.txt (make charge-codes) and the README.
