wasrel_comp block bench

* The comparator is simulated alone from its schematic; the drawn one is judged inside the core.
.include $ROOT/build/netlist/wasrel_comp.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
* The cell has its own supply source so that its current is measured alone.
Vdd vdd 0 {vdd}
Vbench vdda 0 {vdd}

* POWER-DOWN AND HOLD
* pd is released at 40 ns with inp held at 0 V. holdb follows 100 ns later through a kit buffer, as the
* bias cell's start hold does once the mirror current has settled.
Vpdb pdb 0 pwl(0 0 40n 0 40.05n {vdd})
Vhold hold_src 0 pwl(0 0 140n 0 140.05n {vdd})
Rhold hold_src hold_in 1k
XBhold holdb hold_in vdda 0 sg13g2_buf_1

* MIRROR BIAS
* Diode of the current mirror, 10 uA once released, pulled to vdd in power-down. The 1.2 pF stands
* for the rest of the vbp net, so that vbp settles over about 100 ns as it does in the macro.
Ibias vbp 0 pwl(0 0 40n 0 40.05n 10u)
XMbias vbp vbp vdda vdda sg13_lv_pmos w=10u l=1u ng=20
XMbiaspd vbp pdb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
Cvbp vbp 0 1.2p

* REFERENCE
Vref ref 0 0.4
Rref ref inm 1k
Cref inm 0 2p

* RAMP
* Held in reset until 170 ns, then three cycles of a 12 ns ramp and a 3 ns reset. The capacitor is the
* core's ramp capacitor; the ramp crosses vref about 10.5 ns into each cycle.
Iramp vdda inp 38u
XCramp inp 0 cap_cmim w=22.9u l=22.9u
XCwire inp 0 cparasitic C=10f
XMreset inp rst 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
Vrst rst 0 pulse({vdd} 0 170n 50p 50p 11.95n 15n)

* CELL
Xdut inp inm out vbp holdb vdd 0 wasrel_comp

* LATCH INPUT LOAD
XMlatn 0 out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMlatp vdda out vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1
XCout out 0 cparasitic C=3f

.csparam half={vdd/2}
.option method=gear reltol=1e-4

.control
set num_threads=1
tran 20p 216n

* Every figure starts from a sentinel, so that a failed measurement is reported and never printed.
let t_cross = -1
let t_fire = -1
let t_reset = -1
let t_clear = -1
let i_cycle = 1
let i_pd = 1
let v_wake = -1
meas tran t_cross when v(inp)=v(inm) td=200n rise=1
meas tran t_fire when v(out)=$&half td=200n rise=1
meas tran t_reset when v(rst)=$&half td=200n rise=1
meas tran t_clear when v(out)=$&half td=200n fall=1
meas tran i_cycle avg i(Vdd) from=200n to=215n
meas tran i_pd avg i(Vdd) from=20n to=40n
meas tran v_wake max v(out) from=40n to=170n

if t_cross > 0 and t_fire > 0
  let delay_ps = (t_fire - t_cross)*1e12
  echo delay_ps = $&delay_ps
else
  echo error: no delay measured
end
if t_reset > 0 and t_clear > t_reset
  let recovery_ps = (t_clear - t_reset)*1e12
  echo recovery_ps = $&recovery_ps
else
  echo error: no recovery measured
end
if i_cycle < 0
  let idd_ua = -i_cycle*1e6
  echo idd_ua = $&idd_ua
else
  echo error: no active current measured
end
if i_pd < 1
  let pd_idd_ua = -i_pd*1e6
  echo pd_idd_ua = $&pd_idd_ua
else
  echo error: no power-down current measured
end
if v_wake >= 0
  let wake_peak_mv = v_wake*1e3
  echo wake_peak_mv = $&wake_peak_mv
else
  echo error: no wake-up peak measured
end
.endc
.end
