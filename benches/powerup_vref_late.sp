* powerup_vref_late: the supply ramp of the powerup bench with vref arriving 0.5 us after the supply

.include $ROOT/spice/wasrel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param trim_code=16
.include $ROOT/benches/fixture.spice

* SUPPLY AND PINS
* por is released 20 ns after the ramp ends, while vref is still at 0 V; vref rises at 1.5 us.
vdd vdd_src 0 pwl(0 0 1u {vdd})
rdd vdd_src vdd 0.5
vpd pd_src 0 0
rpd pd_src pd 1k
vpor por_src 0 pwl(0 {vdd} 1.02u {vdd} 1.02005u 0)
rpor por_src por 1k

.control
* The fixture's vref source is held at 0 V until 1.5 us.
alter @vvref[pwl] = [ 0 0 1.5u 0 1.55u 0.4 ]
save v(clk) v(clk_raw) v(ready) v(vref)
* Steps of at most 200 ps, as in the powerup bench.
tran 50p 2u 0 200p uic
set wr_singlescale
set wr_vecnames
wrdata powerup_wave.txt v(clk_raw) v(clk) v(ready)
.endc
.end
