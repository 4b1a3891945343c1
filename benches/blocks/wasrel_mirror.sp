wasrel_mirror block bench: one branch at 1.08 V, its current at the switch node's highest voltage against mid ramp

* SUPPLIES
* Held at the lowest supply at every corner's process and temperature, where the headroom is least.
.param vlow=1.08
Vdd vdd 0 {vlow}
Vbench vdd_bench 0 {vlow}

* IREF SINK
Ifeed vdd_bench sink_gate 10u
XMsink_diode sink_gate sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMsink_out iref sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
Rleak iref 0 10meg

* REFERENCE AND POWER-DOWN
Vvref vref_src 0 0.4
Rvref vref_src vref 1k
XCvref vref 0 cap_cmim w=26u l=26u
Vpd pd_src 0 pwl(0 {vlow} 20n {vlow} 20.05n 0)
Rpd pd_src pd 1k

* BIAS
Xbias iref vg vbp vbpc pd pdb hold holdb vdd 0 wasrel_bias
Xamp iref vref vg pd pdb vdd 0 wasrel_pinamp

* TRIM CODE 16
Vt4 t4_src 0 {vlow}
Rt4 t4_src t4 1k
Vt0 t0_src 0 0
Rt0 t0_src t0 1k

* CORE
* Ramp a charges through its switch for 10 ns every 14 ns from 200 ns; ramp b stays in reset with its
* switch open. Kit buffers give the phases real edges: r_a falls 0.3 ns before g_a closes the switch
* and rises 0.3 ns after g_a opens it, and gab follows g_a inverted.
Vg g_src 0 pulse({vlow} 0 200n 50p 50p 10n 14n)
Vr r_src 0 pulse({vlow} 0 199.7n 50p 50p 10.6n 14n)
Vgn gn_src 0 pulse(0 {vlow} 200n 50p 50p 10n 14n)
Vb b_src 0 {vlow}
Vbn bn_src 0 0
Rg g_src g_in 1k
Rr r_src r_in 1k
Rgn gn_src gn_in 1k
Rb b_src b_in 1k
Rbn bn_src bn_in 1k
XBg g_a g_in vdd_bench 0 sg13g2_buf_4
XBr r_a r_in vdd_bench 0 sg13g2_buf_2
XBgn gab gn_in vdd_bench 0 sg13g2_buf_2
XBgb g_b b_in vdd_bench 0 sg13g2_buf_2
XBrb r_b b_in vdd_bench 0 sg13g2_buf_2
XBgbb gbb bn_in vdd_bench 0 sg13g2_buf_2
Xcore vbp vbpc t0 t0 t0 t0 t4 vref g_a r_a g_b r_b gab gbb s r pd holdb vdd 0 wasrel_core
XMload_s 0 s 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
XMload_r 0 r 0 0 sg13_lv_nmos w=8u l=0.13u ng=4

* BRANCH UNDER TEST
* One more branch on the same bias, its output held by a source at the voltages that the core's
* switch node reaches, so its current can be read at each.
.include $ROOT/build/netlist/wasrel_mirror.spice
XMirror vbp vbpc t0 t0 t0 t0 t4 held pd vdd 0 wasrel_mirror
Vhold held 0 0.6

.control
set num_threads=1
save v(xcore.ia) v(xcore.ramp_a) i(Vhold)
tran 50p 260n

* SWITCH-NODE VOLTAGES
* The highest over the fourth whole cycle, park level and switch edges included, and the level when
* the ramp is half way to vref.
meas tran v_top max v(xcore.ia) from=242n to=256n
meas tran t_mid when v(xcore.ramp_a)=0.2 rise=1 td=242n
meas tran v_mid find v(xcore.ia) at=t_mid
set top_v = $&v_top
set mid_v = $&v_mid

* BRANCH CURRENT AT EACH
alter Vpd dc 0
alter Vhold dc $top_v
op
let top_ua = i(Vhold) * 1e6
set top_ua = $&top_ua
alter Vhold dc $mid_v
op
let mid_ua = i(Vhold) * 1e6
let top_ratio = $top_ua / mid_ua
echo "top_v = $top_v"
echo "mid_v = $mid_v"
echo "top_ua = $top_ua"
echo "mid_ua = $&mid_ua"
echo "top_ratio = $&top_ratio"
.endc
.end
