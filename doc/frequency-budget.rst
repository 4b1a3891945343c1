Frequency error budget
======================

The frequency after trim must stay within 3% of 48 MHz over 1.08 to 1.32 V and -40 to 105 C at each
process corner, with the code picked at 1.2 V and 27 C; the architecture aims at 2.75%. Each source
below is measured at each corner by its own short run on the extracted core, by `make budget`
(runs/budget.txt, the command bench wasrel.budget in benches/records.toml). Every figure is the
largest departure over the nine points of supply and temperature from the point at 1.2 V and 27 C.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Source
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - Trim quantisation, half the step to codes 15 and 17
     - 0.65%
     - 0.58%
     - 0.59%
     - 0.57%
   * - Current the iref pin takes from the bench's sink
     - 0.3%
     - 0.63%
     - 0.79%
     - 0.46%
   * - Mirror ratio at mid ramp (one branch held at 0.55 V)
     - 0.5%
     - 0.05%
     - 0.06%
     - 0.09%
   * - Loop delay against supply at 27 C, over the half period
     - 0.8%
     - 1.23%
     - 1.81%
     - 1.06%
   * - Loop delay against temperature at 1.2 V, over the half period
     - (in the line above)
     - 0.40%
     - 0.58%
     - 0.15%
   * - Frequency against temperature at 1.2 V, all causes
     - 0.5%
     - 0.33%
     - 0.28%
     - 0.38%
   * - Frequency over supply and temperature together
     -
     - 1.10%
     - 1.70%
     - 1.23%
   * - Worst case, the line above plus half a step
     - 2.75%
     - 1.69%
     - 2.29%
     - 1.80%

The trim bench, which picks the code itself, gives 1.52% at tt, 1.73% at ss_cold and 1.45% at
ff_hot (runs/signoff_run.txt). The model gives 1.55%, 1.74% and 1.44% over the same grid
(runs/model.txt). The loop delay at 1.2 V and 27 C is 1.65 ns at tt, 1.70 ns at ss_cold
and 1.62 ns at ff_hot.

Two lines overrun their budget, and the total holds all the same:

- The pin line holds the sink's own temperature coefficient. The pin stays within a few millivolts
  of vref, and at 27 C the sink's current moves by 0.2% over the supply at tt (9.973 to 9.994 uA).
  Over temperature it moves by 1% (9.934 to 10.035 uA at 1.2 V), because the kit mirror in the bench
  works at 0.4 V while its diode's Vgs falls with temperature. The macro cannot remove that part.
- The loop delay still shortens with the supply, by 0.21 ns at tt from 1.08 to 1.32 V. Other terms
  move the other way (in the schematic the charge that the switch's gate kick takes from each ramp
  grows with the swing), and the frequency moves by 1.5% over the supply at 27 C at tt.

The 1.5% stretch row needs the loop delay's supply coefficient to fall by about half; most of the
remaining shift is in the comparator's output inverters and the phase gates.
