* powerup: start-up from a 1 us supply ramp with pd low, counter held by the SoC's power-on reset

.include $ROOT/spice/wasrel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param trim_code=16
.include $ROOT/benches/fixture.spice

* SUPPLY AND PINS
* por is the SoC's, from its own supply, released 20 ns after the ramp ends.
vdd vdd_src 0 pwl(0 0 1u {vdd})
rdd vdd_src vdd 0.5
vpd pd_src 0 0
rpd pd_src pd 1k
vpor por_src 0 pwl(0 {vdd} 1.02u {vdd} 1.02005u 0)
rpor por_src por 1k

.control
* Every node starts at 0 V with the supply, so no operating point is solved.
save v(clk) v(clk_raw) v(ready)
* Steps of at most 200 ps (doc/ci-time.rst has the figures against 50 ps).
tran 50p 1.3u 0 200p uic
set wr_singlescale
set wr_vecnames
wrdata powerup_wave.txt v(clk_raw) v(clk) v(ready)
.endc
.end
