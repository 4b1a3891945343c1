* wasrel_bias_booster: start study A. A replica of the reference branch, eight times its size, is
* switched onto the filtered line during the start hold and sunk by sixteen times a cascoded copy of
* the reference current through a wide-swing NMOS cascode mirror.
.subckt wasrel_bias_booster iref vg vbp vbpc vbt pd pdb hold holdb vdd vss
* reference
XMREF net1 vbr vdd vdd sg13_lv_pmos w=10u l=1u ng=20
XMREFC vbr vbpc net1 vdd sg13_lv_pmos w=10u l=0.3u ng=20
XMSER vbr vg iref vss sg13_lv_nmos w=10u l=0.5u ng=2
XMCLP iref pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMPUP vbr pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* filter
XRF vbr vbp vss rhigh w=0.5e-6 l=5u m=1 b=0
XCF vdd vbp vdd vdd sg13_lv_pmos w=20u l=20u ng=1
XMPUL vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* copy of the reference for the cascode bias and the comparator tails
XMCPY net2 vbr vdd vdd sg13_lv_pmos w=5u l=1u ng=10
XMNDI net2 net2 vss vss sg13_lv_nmos w=2u l=1u ng=2
XMNCL net2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* booster copy, wide-swing cascode
XMCPY2 ncp vbr vdd vdd sg13_lv_pmos w=5u l=1u ng=10
XMCPY2C q vbpc ncp vdd sg13_lv_pmos w=5u l=0.3u ng=10
XMNDI2C q vcn nd vss sg13_lv_nmos w=1u l=0.5u ng=2
XMNDI2 nd q vss vss sg13_lv_nmos w=2u l=1u ng=2
XMNCL2 q pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCN ncn vbr vdd vdd sg13_lv_pmos w=5u l=1u ng=10
XMCNC vcn vbpc ncn vdd sg13_lv_pmos w=5u l=0.3u ng=10
XMNCN vcn vcn vss vss sg13_lv_nmos w=0.5u l=3u ng=1
XMNCLC vcn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* cascode bias replica
XMCBS net3 pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMCB vbpc vbpc net3 vdd sg13_lv_pmos w=2u l=1u ng=2
XMNSK vbpc net2 vss vss sg13_lv_nmos w=4u l=1u ng=4
XMPDC vbpc pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XCBPC vbpc vdd cap_cmim w=18u l=18u m=1
XMPDP pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPDN pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* booster
XMB nb1 bg vdd vdd sg13_lv_pmos w=80u l=1u ng=160
XMBC nb2 vbpc nb1 vdd sg13_lv_pmos w=80u l=0.3u ng=160
XMBSC nb2 vcn nb4 vss sg13_lv_nmos w=16u l=0.5u ng=32
XMBS nb4 q vss vss sg13_lv_nmos w=32u l=1u ng=32
* gate and drain switches to the line, with half-size dummies on the line side
XMBGN bg bst vbp vss sg13_lv_nmos w=20u l=0.13u ng=1
XMBGP bg bstb vbp vdd sg13_lv_pmos w=20u l=0.13u ng=1
XMBGND vbp bstb vbp vss sg13_lv_nmos w=10u l=0.13u ng=1
XMBGPD vbp bst vbp vdd sg13_lv_pmos w=10u l=0.13u ng=1
XMBTN nb2 bst vbp vss sg13_lv_nmos w=8u l=0.13u ng=1
XMBTP nb2 bstb vbp vdd sg13_lv_pmos w=8u l=0.13u ng=1
XMBTND vbp bstb vbp vss sg13_lv_nmos w=4u l=0.13u ng=1
XMBTPD vbp bst vbp vdd sg13_lv_pmos w=4u l=0.13u ng=1
* booster off after the switches have opened
XMBGU bg bstd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMD1P bstdb bst vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMD1N bstdb bst vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XMD2P bstd bstdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMD2N bstd bstdb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
* comparator tail bias
XMVT nvt vbt vdd vdd sg13_lv_pmos w=10u l=1u ng=20
XMVTC vbt vbpc nvt vdd sg13_lv_pmos w=10u l=0.3u ng=20
XMVS vbt net2 vss vss sg13_lv_nmos w=4u l=1u ng=4
XMPUT vbt pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* start hold: line copy against 0.75 of the reference copy
XMTI tin vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=4
XMTD tin net2 vss vss sg13_lv_nmos w=0.6u l=1u ng=1
XCT tin vss cap_cmim w=5u l=5u m=1
XMTR tin pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMTF tin hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMH1P hold tin vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMH1N hold tin vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XMH2P holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMH2N holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMB1P bst tin vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
XMB1N bst tin vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XMB2P bstb bst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMB2N bstb bst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
