* pd: power-down current of the whole macro, pd held high, counter co-simulated

.include $ROOT/spice/wasrel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param trim_code=16
.include $ROOT/benches/fixture.spice

* SUPPLY AND PINS
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5
vpd pd_src 0 {vdd}
rpd pd_src pd 1k
vpor por_src 0 0
rpor por_src por 1k

.control
save i(vdd) v(iref) v(clk_raw) v(clk)

* A failed operating point would leave latches undefined, so the current is taken from a transient.
tran 1n 300n
meas tran idd avg i(vdd) from=200n to=300n
meas tran iref_low min v(iref) from=200n to=300n
meas tran clk_high max v(clk) from=20n to=300n
let idd_ua = -idd * 1e6
let iref_mv = iref_low * 1e3
let clk_mv = clk_high * 1e3
echo "idd_ua = $&idd_ua"
echo "iref_pin_mv = $&iref_mv"
echo "clk_max_mv = $&clk_mv"
.endc
.end
