start study: study A, the replica booster with a wide-swing NMOS sink

.include $ROOT/build/netlist/wasrel_mirror.spice
.include $ROOT/build/netlist/wasrel_timing.spice
.include $ROOT/build/netlist/wasrel_comp.spice
.include $ROOT/benches/studies/core_vbt.spice
.include $ROOT/benches/studies/start_env.spice
.include $ROOT/benches/studies/bias_booster.spice

vdd vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
rpd pd_src pd 1k
xbias iref vg vbp vbpc vbt pd pdb hold holdb vdd 0 wasrel_bias_booster
xenv iref vg vbp vbpc vbt pd pdb holdb probe vdd start_env
vprobe probe 0 0.6

.control
set num_threads=1
* A microsecond, five times the filter's time constant, so the end is settled.
save i(vprobe) v(vbp) v(xbias.vbr) v(hold)
tran 50p 1u
let probe_ua = i(vprobe) * 1e6
let final = probe_ua[length(probe_ua) - 1]
let error = abs(probe_ua / final - 1)
meas tran t_settled when error=0.01 cross=last
let settle_ns = (t_settled - 20.025n) * 1e9
echo "settle_ns = $&settle_ns"
meas tran t_hold when v(hold)=0.5 fall=1
let hold_ns = (t_hold - 20.025n) * 1e9
echo "hold_ns = $&hold_ns"
let offset = (v(vbp) - v(xbias.vbr)) * 1e3
meas tran offset_mv find offset at=250n
echo "line_offset_250_mv = $&offset_mv"
.endc
.end
