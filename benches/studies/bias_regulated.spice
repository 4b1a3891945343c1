* wasrel_bias_regulated: start study D. MREF's gate is the filtered line, so the current error appears
* across the filter resistor, and an amplifier across that resistor drives one small pull-down on the
* line while the start hold is high (the form of V6 of the review of the studied starts). The comparator
* tails stay on the line.
.subckt wasrel_bias_regulated iref vg vbp vbpc pd pdb hold holdb vdd vss
* reference: MREF's gate is the line, its drain vbr carries the current error across RF
XMREF net1 vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=20
XMREFC vbr vbpc net1 vdd sg13_lv_pmos w=10u l=0.3u ng=20
XMSER vbr vg iref vss sg13_lv_nmos w=10u l=0.5u ng=2
XMCLP iref pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPUP vbr pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPUL vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XRF vbr vbp vss rhigh w=0.5e-6 l=13u m=1 b=0
* 18.4 pF of PMOS capacitor on the line, for a corner of gm/(2 pi C) near 1 MHz
XCF1 vdd vbp vdd vdd sg13_lv_pmos w=20u l=20u ng=1
XCF2 vdd vbp vdd vdd sg13_lv_pmos w=20u l=20u ng=1
XCF3 vdd vbp vdd vdd sg13_lv_pmos w=20u l=20u ng=1
XCF4 vdd vbp vdd vdd sg13_lv_pmos w=20u l=20u ng=1
* copy of the reference and the cascode bias replica
XMCPY net2 vbp vdd vdd sg13_lv_pmos w=5u l=1u ng=10
XMNDI net2 net2 vss vss sg13_lv_nmos w=2u l=1u ng=2
XMNCL net2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCBS net3 pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMCB vbpc vbpc net3 vdd sg13_lv_pmos w=2u l=1u ng=2
XMNSK vbpc net2 vss vss sg13_lv_nmos w=4u l=1u ng=4
XMPDC vbpc pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCBPC vbpc vdd cap_cmim w=18u l=18u m=1
XMPDP pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPDN pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* start amplifier: vbr against the line, aout rises while the line is above its working point
XMAT atail vbr vdd vdd sg13_lv_pmos w=2u l=1u ng=2
XMA1 aout vbr atail vdd sg13_lv_pmos w=20u l=1u ng=10
XMA2 adiode vbp atail vdd sg13_lv_pmos w=20u l=1u ng=10
XMA3 adiode adiode vss vss sg13_lv_nmos w=2u l=2u ng=2
XMA4 aout adiode vss vss sg13_lv_nmos w=2u l=2u ng=2
XCAO aout vss cap_cmim w=1u l=1u m=1
* pull-down on the line, its gate cut from the amplifier and grounded when the hold ends
XMPD vbp pg vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPGN pg hold aout vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPGP pg holdb aout vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPGC pg holdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* start hold: a copy of the line current fills CT once the amplifier has stopped pulling
XMTI ntin vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=2
XMTS tin aout ntin vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCT tin vss cap_cmim w=5u l=5u m=1
XMTR tin pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMTF tin hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMH1P hold tin vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMH1N hold tin vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XMH2P holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMH2N holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
