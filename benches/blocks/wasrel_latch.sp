wasrel_latch block bench: both comparators fired, from every node at 0 V, must open both switches

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

* INPUTS
* Both comparator outputs high through kit buffers, pd low, as after a supply ramp with vref late.
Vhigh high_src 0 {vdd}
Rhigh high_src high 1k
Vpd pd_src 0 0
Rpd pd_src pd 1k
XBs s high vdd_bench 0 sg13g2_buf_2
XBr r high vdd_bench 0 sg13g2_buf_2

* CELL
* Each phase output carries its share of the core: the charge switch, its dummy and the reset.
Xdut s r pd q g_a r_a g_b r_b gab gbb vdd 0 wasrel_latch
XMload_ga 0 g_a 0 0 sg13_lv_nmos w=7u l=0.13u ng=7
XMload_gb 0 g_b 0 0 sg13_lv_nmos w=7u l=0.13u ng=7
XMload_ra 0 r_a 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
XMload_rb 0 r_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
XMload_gab 0 gab 0 0 sg13_lv_nmos w=3u l=0.13u ng=3
XMload_gbb 0 gbb 0 0 sg13_lv_nmos w=3u l=0.13u ng=3

* START FROM THE STATE THAT MUST NOT HOLD
* Both switches closed and both resets released, the phases' old stable state with r and s high.
.ic v(g_a)=0 v(g_b)=0 v(r_a)=0 v(r_b)=0 v(gab)={vdd} v(gbb)={vdd}

.csparam vhalf={vdd/2}
.control
set num_threads=1
tran 10p 20n uic
meas tran ga find v(g_a) at=20n
meas tran gb find v(g_b) at=20n
meas tran ra find v(r_a) at=20n
meas tran rb find v(r_b) at=20n
let closed_switches = (ga lt vhalf) + (gb lt vhalf)
let released_resets = (ra lt vhalf) + (rb lt vhalf)
echo "closed_switches = $&closed_switches"
echo "released_resets = $&released_resets"
.endc
.end
