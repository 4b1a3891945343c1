core: the drawn core alone, the charge into each ramp in the 200 ps after its switch closes

.include $ROOT/build/netlist/wasrel_bias.spice
.include $ROOT/build/netlist/wasrel_pinamp.spice
.include $ROOT/build/netlist/wasrel_latch.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

* IREF SINK
Ifeed vdd_bench sink_gate 10u
XMsink_diode sink_gate sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMsink_out iref sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
Rleak iref 0 10meg

* REFERENCE, POWER-DOWN AND TRIM CODE 16
Vvref vref_src 0 0.4
Rvref vref_src vref 1k
XCvref vref 0 cap_cmim w=26u l=26u
Vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
Rpd pd_src pd 1k
Vt4 t4_src 0 {vdd}
Rt4 t4_src t4 1k
Vt0 t0_src 0 0
Rt0 t0_src t0 1k

* BIAS
Xbias iref vg vbp vbpc pd pdb hold holdb vdd 0 wasrel_bias
Xamp iref vref vg pd pdb vdd 0 wasrel_pinamp

* PHASES
* From 150 ns the two ramps charge in turn, 10.4 ns each, as in the oscillator: each switch opens just as
* the other closes. Kit cells give real edges of about the latch's strength: each reset falls 0.1 ns
* before its switch closes and rises 0.1 ns after it opens, and each dummy's gate is the switch gate
* inverted, as in the latch (buf_1 for its three-high NAND, inv_2 for its 3u/1.5u inverter).
Vga ga_src 0 pulse({vdd} 0 150n 50p 50p 10.3n 20.8n)
Vra ra_src 0 pulse({vdd} 0 149.9n 50p 50p 10.5n 20.8n)
Vgb gb_src 0 pulse({vdd} 0 160.4n 50p 50p 10.3n 20.8n)
Vrb rb_src 0 pulse({vdd} 0 160.3n 50p 50p 10.5n 20.8n)
Rga ga_src ga_in 1k
Rra ra_src ra_in 1k
Rgb gb_src gb_in 1k
Rrb rb_src rb_in 1k
XBga g_a ga_in vdd_bench 0 sg13g2_buf_1
XBra r_a ra_in vdd_bench 0 sg13g2_buf_2
XIgab gab g_a vdd_bench 0 sg13g2_inv_2
XBgb g_b gb_in vdd_bench 0 sg13g2_buf_1
XBrb r_b rb_in vdd_bench 0 sg13g2_buf_2
XIgbb gbb g_b vdd_bench 0 sg13g2_inv_2

* CORE
* The comparator outputs drive a latch cell's inputs; its own phase outputs are left unloaded.
Xcore vbp vbpc t0 t0 t0 t0 t4 vref g_a r_a g_b r_b gab gbb s r pd holdb vdd 0 wasrel_core
Xload s r pd q_load ga_load ra_load gb_load rb_load gab_load gbb_load vdd 0 wasrel_latch

.control
set num_threads=1
save v(g_a) v(g_b) v(xcore.ramp_a) v(xcore.ramp_b)
tran 50p 225n
* CHARGE IN 200 PS AFTER EACH SWITCH CLOSES
* Taken by the post script wasrel.core_charge at the third closing of each ramp, against the slope between
* 0.15 and 0.25 V of the same ramp (doc/failures/charge-measure.rst).
set wr_singlescale
set wr_vecnames
wrdata core_wave.txt v(g_a) v(g_b) v(xcore.ramp_a) v(xcore.ramp_b)
.endc
.end
