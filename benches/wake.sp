* wake: the first clk_raw pulses after power-down release, and enough settled cycles to compare them with

.include $ROOT/spice/wasrel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* BENCH SUPPLY AND IREF SINK
vbench vdd_bench 0 {vdd}
iref_feed vdd_bench sink_gate 10u
xsink_diode sink_gate sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink_out iref sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
rleak iref 0 10meg

* REFERENCE AND PINS
* Code 16 and en low: the wake-up counter is left out, since only clk_raw is judged here.
vvref vref_src 0 0.4
rvref vref_src vref 1k
vtrim4 trim4_src 0 {vdd}
rtrim4 trim4_src trim4 1k
vlow low_src 0 0
rtrim3 low_src trim3 1k
rtrim2 low_src trim2 1k
rtrim1 low_src trim1 1k
rtrim0 low_src trim0 1k
ren low_src en 1k
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rpd pd_src pd 1k

* MACRO
xdut vdd 0 iref vref pd trim0 trim1 trim2 trim3 trim4 en clk_raw clk wasrel
xclk_load clk_raw_buf clk_raw vdd_bench 0 sg13g2_buf_1
cclk clk 0 50f

.control
save v(clk_raw)
* Steps of at most 200 ps: the figure moved by 0.0003 points against 50 ps (doc/ci-time.rst).
tran 50p 300n 0 200p
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt v(clk_raw)
.endc
.end
