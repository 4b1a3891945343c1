* fixture: what every whole-oscillator deck puts around the macro
* The deck supplies node vdd, the pd and por pins, and .param trim_code.

* BENCH SUPPLY
vbench vdd_bench 0 {vdd}

* IREF SINK
* A kit NMOS mirror fed with 10 uA, with 10 MOhm beside it, gives the pin a real compliance.
iref_feed vdd_bench sink_gate 10u
xsink_diode sink_gate sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink_out sink_drain sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
viref iref sink_drain 0
rleak iref 0 10meg

* REFERENCE
vvref vref_src 0 0.4
rvref vref_src vref 1k

* TRIM CODE
vtrim4 trim4_src 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim3 trim3_src 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim2 trim2_src 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim1 trim1_src 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim0 trim0_src 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
rtrim4 trim4_src trim4 1k
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k

* WAKE-UP COUNTER
* d_cosim takes its vectors MSB first and adds its own delay, 1 ns unless set. With 1 to 2 ps of bridge
* and counter delay, a rejected analog step could land behind Icarus's time and stop the run (time
* reversal in the Icarus shim); 10 ps each, a flop's clock-to-output delay, keeps the two apart.
xclk_load clk_raw_buf clk_raw vdd_bench 0 sg13g2_buf_1
xpd_buf pd_buf pd vdd_bench 0 sg13g2_buf_1
xpor_buf por_buf por vdd_bench 0 sg13g2_buf_1
acounter_in [clk_raw_buf pd_buf por_buf] [clk_raw_d pd_d por_d] counter_adc
acounter [clk_raw_d pd_d por_d] [en_d ready_d] counter_cosim
acounter_out [en_d ready_d] [en_cell ready_cell] counter_dac
xen_buf en en_cell vdd_bench 0 sg13g2_buf_1
xready_buf ready ready_cell vdd_bench 0 sg13g2_buf_1
cready ready 0 10f
.model counter_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model counter_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=5p t_fall=5p)
.model counter_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/wakeup/wasrel_wakeup.vvp"] delay=10p

* MACRO
xdut vdd 0 iref vref pd trim0 trim1 trim2 trim3 trim4 en clk_raw clk wasrel
cclk clk 0 50f
