* start_env: what the start study puts around a bias variant, as the pin-loop bench does

.subckt start_env iref vg vbp vbpc vbt pd pdb holdb probe vdd
* IREF SINK
* The bench's kit NMOS mirror with 10 MOhm beside it, and 0.2 pF of SoC wiring on the pin.
ifeed vdd sink_gate 10u
xsink_diode sink_gate sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink_out iref sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
rleak iref 0 10meg
cwire iref 0 0.2p

* REFERENCE
vvref vref_src 0 0.4
rvref vref_src vref 1k
xcvref vref 0 cap_cmim w=26u l=26u

* PIN AMPLIFIER
xamp iref vref vg pd pdb vdd 0 wasrel_pinamp

* BIAS LOAD
* The core at code 16 with both ramps in reset and both switches open.
xcore vbp vbpc vbt 0 0 0 0 vdd vref vdd vdd vdd vdd 0 0 s r pd holdb vdd 0 wasrel_core_vbt
xload_s 0 s 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xload_r 0 r 0 0 sg13_lv_nmos w=8u l=0.13u ng=4

* CURRENT PROBE
xmirror vbp vbpc 0 0 0 0 vdd probe pd vdd 0 wasrel_mirror
.ends start_env
