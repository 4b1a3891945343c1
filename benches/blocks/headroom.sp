headroom block bench: saturation margin of the comparator's and the pin amplifier's tails and outputs at 1.08 V

.include $ROOT/build/netlist/wasrel_comp.spice

* SUPPLIES
* Held at the lowest supply at every corner's process and temperature, where the headroom is least.
.param vlow=1.08
Vdd vdd 0 {vlow}
Vbench vdd_bench 0 {vlow}

* PIN LOOP
* Bias and pin amplifier with the bench's sink, settled with the pin at vref.
Ifeed vdd_bench sink_gate 10u
XMsink_diode sink_gate sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
XMsink_out iref sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
Rleak iref 0 10meg
Vvref vref_src 0 0.4
Rvref vref_src vref 1k
Vpd pd 0 0
Xbias iref vg vbp vbpc pd pdb hold holdb vdd 0 wasrel_bias
Xamp iref vref vg pd pdb vdd 0 wasrel_pinamp

* COMPARATOR
* On the bias's own vbp, its ramp input first at vref (the trip point), then at 0 V (ramp in reset).
Vinp inp 0 0.4
Xcomp inp vref out vbp holdb vdd 0 wasrel_comp
XMlatn 0 out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMlatp vdd_bench out vdd_bench vdd_bench sg13_lv_pmos w=4u l=0.13u ng=1

.control
set num_threads=1

* MARGIN OF EACH TAIL
* |Vds| less the model's saturation voltage, in mV, the least of the two input states. The first
* operating point's vectors stay in its plot, op1.
op
let pin_tail = @n.xamp.xmat.nsg13_lv_pmos[vds] - @n.xamp.xmat.nsg13_lv_pmos[vdss]
let pin_sink = @n.xamp.xma5.nsg13_lv_nmos[vds] - @n.xamp.xma5.nsg13_lv_nmos[vdss]
let pin_source = @n.xamp.xma8.nsg13_lv_pmos[vds] - @n.xamp.xma8.nsg13_lv_pmos[vdss]
let tail_trip = @n.xcomp.xmt.nsg13_lv_pmos[vds] - @n.xcomp.xmt.nsg13_lv_pmos[vdss]
let tail2_trip = @n.xcomp.xmt2.nsg13_lv_pmos[vds] - @n.xcomp.xmt2.nsg13_lv_pmos[vdss]
let pin_v = v(iref)
alter Vinp dc=0
op
let tail = @n.xcomp.xmt.nsg13_lv_pmos[vds] - @n.xcomp.xmt.nsg13_lv_pmos[vdss]
let tail2 = @n.xcomp.xmt2.nsg13_lv_pmos[vds] - @n.xcomp.xmt2.nsg13_lv_pmos[vdss]
if op1.tail_trip < tail
  let tail = op1.tail_trip
end
if op1.tail2_trip < tail2
  let tail2 = op1.tail2_trip
end
let comp_tail_margin_mv = 1e3 * tail
let comp_tail2_margin_mv = 1e3 * tail2
let pinamp_tail_margin_mv = 1e3 * op1.pin_tail
let pinamp_output_margin_mv = 1e3 * op1.pin_source
if op1.pin_sink < op1.pin_source
  let pinamp_output_margin_mv = 1e3 * op1.pin_sink
end
let pin_mv = 1e3 * op1.pin_v
echo "comp_tail_margin_mv = $&comp_tail_margin_mv"
echo "comp_tail2_margin_mv = $&comp_tail2_margin_mv"
echo "pinamp_tail_margin_mv = $&pinamp_tail_margin_mv"
echo "pinamp_output_margin_mv = $&pinamp_output_margin_mv"
echo "pin_mv = $&pin_mv"
.endc
.end
