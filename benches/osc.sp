* osc: whole oscillator from power-down release, counter co-simulated

.include $ROOT/spice/wasrel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param trim_code=16
.param stop_ns=530
.include $ROOT/benches/fixture.spice

* SUPPLY AND PINS
* The macro has its own source, so idd is the macro's alone.
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rpd pd_src pd 1k
vpor por_src 0 0
rpor por_src por 1k

.csparam osc_stop={stop_ns * 1e-9}
.control
save v(clk) v(clk_raw) v(ready) i(vdd) i(viref) v(xdut.g_a) v(xdut.g_b) v(xdut.xcore.ramp_a) v(xdut.xcore.ramp_b)
* Steps of at most 200 ps. Every figure, the charge in 200 ps included, is taken by the post script from
* the points the run writes; against 50 ps they moved by at most 0.005%, and the charge figure by 0.0002
* (doc/ci-time.rst, doc/failures/charge-measure.rst).
tran 50p $&osc_stop 0 200p

* EDGES, CURRENTS AND RAMPS FOR THE POST SCRIPT
* The charge figure is the post script's: each ramp's first closing after 450 ns, the charge in the 200 ps
* after it against the slope between 0.15 and 0.25 V of the same ramp.
set wr_singlescale
set wr_vecnames
wrdata osc_wave.txt v(clk_raw) v(clk) v(ready) i(vdd) i(viref) v(xdut.g_a) v(xdut.g_b) v(xdut.xcore.ramp_a) v(xdut.xcore.ramp_b)
.endc
.end
