wasrel_pinloop block bench: the iref pin loop, its loop gain and phase margin, and its start-up

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

* IREF SINK
* The bench's kit NMOS mirror with 10 MOhm beside it, and 0.2 pF of SoC wiring on the pin, the
* most that the datasheet allows.
Ifeed vdd_bench sink_gate 10u
XMsink_diode sink_gate sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMsink_out sink_drain sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
Vsink iref sink_drain 0
Rleak iref 0 10meg
Cwire iref 0 0.2p

* REFERENCE AND POWER-DOWN
Vvref vref_src 0 0.4
Rvref vref_src vref 1k
XCvref vref 0 cap_cmim w=26u l=26u
Vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
Rpd pd_src pd 1k

* LOOP
* The 0 V source between the pin and the amplifier's sense input breaks the loop for ac only. The sense
* input is a gate, so the injected voltage sees no loading error.
Xbias iref vg vbp vbpc pd pdb hold holdb vdd 0 wasrel_bias
Vinj iref sense dc 0 ac 1
Xamp sense vref vg pd pdb vdd 0 wasrel_pinamp

* BIAS LOAD
* The core at code 16 with both ramps in reset and both switches open, so vbp and vbpc carry every
* mirror base and comparator tail.
Vt4 t4 0 {vdd}
Vt0 t0 0 0
Vhigh high 0 {vdd}
Xcore vbp vbpc t0 t0 t0 t0 t4 vref high high high high 0 0 s r pd holdb vdd 0 wasrel_core
XMload_s 0 s 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
XMload_r 0 r 0 0 sg13_lv_nmos w=8u l=0.13u ng=4

* CURRENT PROBE
* One more mirror branch on the same bias, its output held at mid ramp, shows the current the ramps get.
.include $ROOT/build/netlist/wasrel_mirror.spice
XMirror vbp vbpc t0 t0 t0 t0 t4 probe pd vdd 0 wasrel_mirror
Vprobe probe 0 0.6

.control
set num_threads=1

* START-UP FROM POWER-DOWN RELEASE
* Settled once the probe branch's current stays within 1% of its value at the end of the run.
save i(Vprobe) v(iref) v(sense)
tran 50p 300n
let probe_ua = i(Vprobe) * 1e6
let final = probe_ua[length(probe_ua) - 1]
let error = abs(probe_ua / final - 1)
meas tran t_settled when error=0.01 cross=last
let settle_ns = (t_settled - 20.025n) * 1e9
echo "settle_ns = $&settle_ns"
meas tran peak max probe_ua from=20n to=300n
let overshoot_pct = (peak / final - 1) * 100
echo "overshoot_pct = $&overshoot_pct"
meas tran pin_v find v(iref) at=299n
let pin_mv = pin_v * 1e3
echo "pin_mv = $&pin_mv"

* LOOP GAIN
alter Vpd dc 0
ac dec 40 1e3 1e10
let loop = -v(iref) / v(sense)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac gain_db find loop_db at=1e3
meas ac f_unity when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let ugf_mhz = f_unity / 1e6
let phase_margin_deg = 180 + phase_deg
echo "loop_gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
