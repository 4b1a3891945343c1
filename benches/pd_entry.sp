* pd_entry: power-down raised by the SoC's logic about 1 ns after a clk_raw rising edge, clk enabled (design review R8)

.include $ROOT/spice/wasrel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param trim_code=16
.include $ROOT/benches/fixture.spice

* SUPPLY AND PINS
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5
vpor por_src 0 0
rpor por_src por 1k

* POWER-DOWN FROM THE SOC
* pd is held for 20 ns, released, and raised again by a kit flip-flop on the first clk_raw rising edge
* after its request turns up at 450 ns, through three kit delay gates. The request also holds the
* flip-flop in reset until then, because every node starts at 0 V.
vinit init_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rinit init_src init 1k
vrequest request_src 0 pwl(0 0 450n 0 450.05n {vdd})
rrequest request_src request 1k
xflop pd_flop clk_raw_buf request request vdd_bench 0 sg13g2_dfrbpq_1
xdelay1 pd_d1 pd_flop vdd_bench 0 sg13g2_dlygate4sd3_1
xdelay2 pd_d2 pd_d1 vdd_bench 0 sg13g2_dlygate4sd3_1
xdelay3 pd_late pd_d2 vdd_bench 0 sg13g2_dlygate4sd3_1
xor pd_src init pd_late vdd_bench 0 sg13g2_or2_1
rpd pd_src pd 1k

.csparam vhalf={vdd/2}
* Every node starts at 0 V with pd held high, so no operating point is solved (it failed at ss_cold).
.control
save v(clk) v(clk_raw) v(pd) i(vdd)
tran 20p 540n uic

* THE CLK PULSE IN FLIGHT
* The edge is the first clk_raw rise after the request, which the flip-flop takes; the pulse is clk
* from that edge until it falls.
meas tran pd_rise when v(pd)=$&vhalf rise=1 td=440n
meas tran edge when v(clk_raw)=$&vhalf rise=1 td=450.1n
meas tran clk_rise when v(clk)=$&vhalf rise=1 td=$&edge
meas tran clk_fall when v(clk)=$&vhalf fall=1 td=$&edge
meas tran clk_raw_fall when v(clk_raw)=$&vhalf fall=1 td=$&edge
meas tran clk_end find v(clk) at=539n
meas tran raw_end find v(clk_raw) at=539n
meas tran idd_end avg i(vdd) from=520n to=540n
let pd_after_edge_ns = (pd_rise - edge) * 1e9
let clk_pulse_ns = (clk_fall - clk_rise) * 1e9
let raw_pulse_ns = (clk_raw_fall - edge) * 1e9
let clk_end_mv = clk_end * 1e3
let clk_raw_end_mv = raw_end * 1e3
let idd_after_ua = -idd_end * 1e6
echo "pd_after_edge_ns = $&pd_after_edge_ns"
echo "clk_pulse_ns = $&clk_pulse_ns"
echo "clk_raw_pulse_ns = $&raw_pulse_ns"
echo "clk_end_mv = $&clk_end_mv"
echo "clk_raw_end_mv = $&clk_raw_end_mv"
echo "idd_after_ua = $&idd_after_ua"
.endc
.end
