* candidate leaf netlists of the drawn core (no wire loads)
.subckt wasrel_mirror vbp vbpc t0 t1 t2 t3 t4 out pd vdd vss
XMBASE n_base vbp vdd vdd sg13_lv_pmos w=30u l=1u ng=60 m=1
XMCBASE out vbpc n_base vdd sg13_lv_pmos w=30u l=0.3u ng=60 m=1
XMLEG0 n_leg0 vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 m=1
XMCLEG0 out c_leg0 n_leg0 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1
XMSEL0 c_leg0 t0 vbpc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMOFF0 c_leg0 t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMLEG1 n_leg1 vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=2 m=1
XMCLEG1 out c_leg1 n_leg1 vdd sg13_lv_pmos w=1u l=0.3u ng=2 m=1
XMSEL1 c_leg1 t1 vbpc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMOFF1 c_leg1 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMLEG2 n_leg2 vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=4 m=1
XMCLEG2 out c_leg2 n_leg2 vdd sg13_lv_pmos w=2u l=0.3u ng=4 m=1
XMSEL2 c_leg2 t2 vbpc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMOFF2 c_leg2 t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMLEG3 n_leg3 vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=8 m=1
XMCLEG3 out c_leg3 n_leg3 vdd sg13_lv_pmos w=4u l=0.3u ng=8 m=1
XMSEL3 c_leg3 t3 vbpc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMOFF3 c_leg3 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMLEG4 n_leg4 vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=16 m=1
XMCLEG4 out c_leg4 n_leg4 vdd sg13_lv_pmos w=8u l=0.3u ng=16 m=1
XMSEL4 c_leg4 t4 vbpc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMOFF4 c_leg4 t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMPDO out pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt wasrel_timing ia ib ramp_a ramp_b g_a r_a g_b r_b vss
XMCHA ramp_a g_a ia ia sg13_lv_pmos w=6u l=0.13u ng=6 m=1
XMDSA ia ia dis_a vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1
XMSWA dis_a g_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMRSA ramp_a r_a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XCRA ramp_a vss cap_cmim w=23.4u l=23.4u m=1
XMCHB ramp_b g_b ib ib sg13_lv_pmos w=6u l=0.13u ng=6 m=1
XMDSB ib ib dis_b vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1
XMSWB dis_b g_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMRSB ramp_b r_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XCRB ramp_b vss cap_cmim w=23.4u l=23.4u m=1
.ends

.subckt wasrel_comp inp inm out vbp pd pdb vdd vss
XMT tail vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=24 m=1
XM1 d1 inp tail tail sg13_lv_pmos w=10u l=0.25u ng=5 m=1
XM2 d2 inm tail tail sg13_lv_pmos w=10u l=0.25u ng=5 m=1
XR1 d1 vss vss rhigh w=0.5e-6 l=9e-6 m=1 b=0
XR2 d2 vss vss rhigh w=0.5e-6 l=9e-6 m=1 b=0
XM5 x d1 vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=1
XM7 m d2 vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=1
XM8 m m vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 m=1
XM6 x m vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 m=1
XMI1P y x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMI1N y x vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XMI2P out y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMI2N out y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMC1 x pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMC2 m pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
