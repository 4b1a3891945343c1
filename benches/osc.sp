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

.csparam vhalf={vdd/2}
.csparam osc_stop={stop_ns * 1e-9}
.control
save v(clk) v(clk_raw) v(ready) i(vdd) i(viref) v(xdut.g_a) v(xdut.g_b) v(xdut.xcore.ramp_a) v(xdut.xcore.ramp_b)
tran 50p $&osc_stop

* CHARGE IN 200 PS AFTER EACH SWITCH CLOSES
* Taken at the first closing after 450 ns, against the slope between 0.15 and 0.25 V of the same ramp.
meas tran close_a when v(xdut.g_a)=$&vhalf fall=1 td=450n
let close_a_late = close_a + 200p
meas tran start_a find v(xdut.xcore.ramp_a) at=$&close_a
meas tran end_a find v(xdut.xcore.ramp_a) at=$&close_a_late
meas tran low_a when v(xdut.xcore.ramp_a)=0.15 rise=1 td=$&close_a
meas tran high_a when v(xdut.xcore.ramp_a)=0.25 rise=1 td=$&close_a
let ratio_a = (end_a - start_a) / (0.1 / (high_a - low_a) * 200p)
meas tran close_b when v(xdut.g_b)=$&vhalf fall=1 td=450n
let close_b_late = close_b + 200p
meas tran start_b find v(xdut.xcore.ramp_b) at=$&close_b
meas tran end_b find v(xdut.xcore.ramp_b) at=$&close_b_late
meas tran low_b when v(xdut.xcore.ramp_b)=0.15 rise=1 td=$&close_b
meas tran high_b when v(xdut.xcore.ramp_b)=0.25 rise=1 td=$&close_b
let ratio_b = (end_b - start_b) / (0.1 / (high_b - low_b) * 200p)
echo "charge_ratio = $&ratio_a"
echo "charge_ratio = $&ratio_b"

* EDGES AND CURRENTS FOR THE POST SCRIPT
set wr_singlescale
set wr_vecnames
wrdata osc_wave.txt v(clk_raw) v(clk) v(ready) i(vdd) i(viref)
.endc
.end
