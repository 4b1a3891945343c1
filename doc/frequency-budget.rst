Frequency error budget
======================

The frequency after trim must stay within 3% of 48 MHz over 1.08 to 1.32 V and -40 to 105 C at each
process corner, with the code picked at 1.2 V and 27 C; the stretch row asks for 1.5% and our goal
is 1%. Each source below is measured at each corner by its own short run on the extracted core, by
`make budget` (runs/budget.txt, the command bench wasrel.budget in benches/records.toml). Every
figure is the largest departure over the nine points of supply and temperature from the point at
1.2 V and 27 C, at code 16.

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
     - 0.58%
     - 0.58%
   * - Current the iref pin takes from the bench's sink
     - 0.3%
     - 0.62%
     - 0.78%
     - 0.45%
   * - Mirror ratio at mid ramp (one branch held at 0.55 V)
     - 0.5%
     - 0.05%
     - 0.06%
     - 0.09%
   * - Loop delay against supply at 27 C, over the half period
     - 0.8%
     - 0.55%
     - 0.67%
     - 0.41%
   * - of which the comparator (ramp at vref to its output)
     -
     - 0.14%
     - 0.19%
     - 0.05%
   * - of which the latch and phase gate (comparator output to the other switch's gate)
     -
     - 0.41%
     - 0.48%
     - 0.36%
   * - Loop delay against temperature at 1.2 V, over the half period
     - (in the line above)
     - 0.77%
     - 0.34%
     - 1.42%
   * - Frequency against temperature at 1.2 V, all causes
     - 0.5%
     - 0.14%
     - 0.13%
     - 0.17%
   * - Frequency over supply and temperature together
     -
     - 0.33%
     - 0.35%
     - 0.19%
   * - Worst case, the line above plus half a step
     - 2.75%
     - 0.91%
     - 0.93%
     - 0.77%

The loop delay at 1.2 V and 27 C is 1.28 ns at tt, 1.41 ns at ss_cold and 1.13 ns at ff_hot, of which
the comparator takes 1.09, 1.19 and 0.96 ns. The trim bench, which picks the code itself, gives 0.32%
at tt (code 16), 0.72% at ss_cold (code 26) and 0.61% at ff_hot (code 7) in the recorded sign-off run
(runs/signoff_run.txt).

The loop delay still moves, but its parts now cancel:

- The comparator's delay hardly moves with the supply, because its output node falls at a current
  set by vbp into an inverter that answers one PMOS threshold below vdd. The latch and phase gate
  still shorten by 85 to 110 ps from 1.08 to 1.32 V, the largest single supply term.
- The comparator's delay shortens by 100 to 200 ps from -40 to 105 C, mostly because its 3:1 output
  stage fires a little before the pairs' balance and that early trip grows when hot (C1 of
  doc/design_review.rst). The latch, the bench sink's own temperature coefficient and the mirror
  move the other way, so the frequency moves by at most 0.15% over temperature at 1.2 V.
- The pin line holds the sink's own temperature coefficient: the kit mirror in the bench works at
  0.4 V while its diode's Vgs falls with temperature. The macro cannot remove that part, and here it
  is partly cancelled by the loop delay.

The mirror's cascode gate vbpc has 0.49 pF of MIM to vdd (18 x 18 um in wasrel_bias), so that a fast
supply step moves it with the mirror's sources. It adds no frequency term: at DC it carries no
current. The mirror gate vbp has no filter or decoupling yet, so a supply step still moves the period
that holds it by up to 4.66% (edge bench, make record; doc/datasheet.md, Supply steps).
