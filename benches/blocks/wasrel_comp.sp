wasrel_comp block bench

* The comparator is simulated alone from its schematic; the drawn one is judged inside the core.
.include $ROOT/build/netlist/wasrel_comp.spice

* SUPPLIES
* The cell has its own supply source so that its current is measured alone.
Vdd vdd 0 {vdd}
Vbench vdda 0 {vdd}

* POWER-DOWN
* Asserted for 40 ns, then released with 50 ps edges while inp is held at 0 V.
Vpd pd 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)
Vpdb pdb 0 pwl(0 0 40n 0 40.05n {vdd})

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
* Held in reset until 170 ns, then three cycles of an 11 ns ramp and a 3 ns reset.
Iramp vdda inp 38u
XCramp inp 0 cap_cmim w=24u l=24u
XCwire inp 0 cparasitic C=10f
XMreset inp rst 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
Vrst rst 0 pulse({vdd} 0 170n 50p 50p 10.95n 14n)

* CELL
Xdut inp inm out vbp pd pdb vdd 0 wasrel_comp

* LATCH INPUT LOAD
XMlatn 0 out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMlatp vdda out vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1
XCout out 0 cparasitic C=3f

.csparam half={vdd/2}
.option method=gear reltol=1e-4

.control
set num_threads=1
tran 20p 215n

* Every figure starts from a sentinel, so that a failed measurement is reported and never printed.
let t_cross = -1
let t_fire = -1
let t_reset = -1
let t_clear = -1
let i_cycle = 1
let i_pd = 1
let v_wake = -1
meas tran t_cross when v(inp)=v(inm) td=198n rise=1
meas tran t_fire when v(out)=$&half td=198n rise=1
meas tran t_reset when v(rst)=$&half td=198n rise=1
meas tran t_clear when v(out)=$&half td=198n fall=1
meas tran i_cycle avg i(Vdd) from=198n to=212n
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
