* wasrel_bias_bypass: start study C. No booster; the filter resistor is bypassed by a transmission
* gate while the start hold is high, and the line charges from iref as vbp does today.
.subckt wasrel_bias_bypass iref vg vbp vbpc vbt pd pdb hold holdb vdd vss
* reference
XMREF net1 vbr vdd vdd sg13_lv_pmos w=10u l=1u ng=20
XMREFC vbr vbpc net1 vdd sg13_lv_pmos w=10u l=0.3u ng=20
XMSER vbr vg iref vss sg13_lv_nmos w=10u l=0.5u ng=2
XMCLP iref pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPUP vbr pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* filter
XRF vbr vbp vss rhigh w=0.5e-6 l=20u m=1 b=0
XCF vdd vbp vdd vdd sg13_lv_pmos w=11u l=11u ng=1
XMPUL vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* copy of the reference for the cascode bias and the comparator tails
XMCPY net2 vbr vdd vdd sg13_lv_pmos w=5u l=1u ng=10
XMNDI net2 net2 vss vss sg13_lv_nmos w=2u l=1u ng=2
XMNCL net2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* cascode bias replica
XMCBS net3 pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMCB vbpc vbpc net3 vdd sg13_lv_pmos w=4u l=1u ng=4
XMNSK vbpc net2 vss vss sg13_lv_nmos w=8u l=1u ng=8
XMPDC vbpc pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCBPC vbpc vdd cap_cmim w=18u l=18u m=1
XMPDP pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPDN pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* filter bypass during the start hold, dummies on the line side
XMYP vbp holdb vbr vdd sg13_lv_pmos w=8u l=0.13u ng=1
XMYN vbp hold vbr vss sg13_lv_nmos w=2u l=0.13u ng=1
XMYPD vbp hold vbp vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMYND vbp holdb vbp vss sg13_lv_nmos w=1u l=0.13u ng=1
* comparator tail bias
XMVT nvt vbt vdd vdd sg13_lv_pmos w=10u l=1u ng=20
XMVTC vbt vbpc nvt vdd sg13_lv_pmos w=10u l=0.3u ng=20
XMVS vbt net2 vss vss sg13_lv_nmos w=4u l=1u ng=4
XMPUT vbt pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* start hold: a copy of the line current fills the timing capacitor, as today
XMTI tin vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=2
XCT tin vss cap_cmim w=9u l=9u m=1
XMTR tin pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMTF tin hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMH1P hold tin vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMH1N hold tin vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XMH2P holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMH2N holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
