v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -270 0 1 {name=PIA lab=ia}
C {iopin.sym} 600 -270 0 1 {name=PIB lab=ib}
C {iopin.sym} 400 -120 0 0 {name=PRAMP_A lab=ramp_a}
C {iopin.sym} 1100 -120 0 0 {name=PRAMP_B lab=ramp_b}
C {ipin.sym} -300 -520 0 0 {name=PG_A lab=g_a}
C {ipin.sym} -300 -500 0 0 {name=PR_A lab=r_a}
C {ipin.sym} -300 -480 0 0 {name=PG_B lab=g_b}
C {ipin.sym} -300 -460 0 0 {name=PR_B lab=r_b}
C {ipin.sym} -300 -440 0 0 {name=PGAB lab=gab}
C {ipin.sym} -300 -420 0 0 {name=PGBB lab=gbb}
C {iopin.sym} -300 -380 0 1 {name=PVSS lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MDSA l=0.13u w=2.88u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -60 0 0 {name=MSWA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -220 0 0 {name=MCHA l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -320 0 0 {name=MDMA l=0.13u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -60 0 0 {name=MRSA l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 -60 0 0 {name=CRA model=cap_cmim w=23.15u l=23.15u m=1 spiceprefix=X}
N -100 -270 20 -270 {}
N 20 -270 100 -270 {}
N 100 -270 200 -270 {}
N 200 -270 200 -260 {}
N 200 -260 200 -250 {}
N 100 -350 130 -350 {}
N 130 -350 130 -320 {}
N 130 -320 100 -320 {}
N 130 -320 130 -290 {}
N 130 -290 100 -290 {}
N 100 -290 100 -270 {}
N 20 -270 20 -210 {}
N 20 -210 20 -190 {}
N -20 -160 -40 -160 {}
N -40 -160 -40 -210 {}
N -40 -210 20 -210 {}
N 200 -220 230 -220 {}
N 230 -220 230 -260 {}
N 230 -260 200 -260 {}
N 20 -130 20 -90 {}
N 20 -30 200 -30 {}
N 200 -30 300 -30 {}
N 200 -190 200 -120 {}
N 200 -120 200 -90 {}
N 200 -120 300 -120 {}
N 300 -120 400 -120 {}
N 300 -120 300 -90 {}
N 300 -30 300 0 {}
C {lab_pin.sym} -20 -60 0 0 {name=LGA1 lab=g_a}
C {lab_pin.sym} 160 -220 0 0 {name=LGA2 lab=g_a}
C {lab_pin.sym} 60 -320 0 0 {name=LGA3 lab=gab}
C {lab_pin.sym} 160 -60 0 0 {name=LRA lab=r_a}
C {lab_pin.sym} 20 -160 2 0 {name=LBA1 lab=vss}
C {lab_pin.sym} 20 -60 2 0 {name=LBA2 lab=vss}
C {lab_pin.sym} 200 -60 2 0 {name=LBA3 lab=vss}
C {lab_pin.sym} 300 0 0 0 {name=LSA lab=vss}
T {RAMP A} 0 -440 0 0 0.3 0.3 {}
T {charge switch, bulk at source; 6u keeps the switch node about 0.1 V lower than 2u at 38 uA, which the mirror needs at ss_cold} 240 -235 0 0 0.2 0.2 {}
T {dummy, half the switch, driven by the inverted gate: the charge it gives up on closing cancels the switch's gate kick} 140 -395 0 0 0.2 0.2 {}
T {discharge diode; parks the switch node close to the level the switch conducts at} -20 -190 0 0 0.15 0.15 {}
T {discharge switch, drop under 40 mV} -20 -95 0 0 0.15 0.15 {}
T {reset, time constant under 1 ns on the ramp} 220 -95 0 0 0.15 0.15 {}
T {ramp, (10.42 ns - loop delay) x 38 uA / 0.4 V less the ramp node's parasitics} 330 -75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=MDSB l=0.13u w=2.88u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=MSWB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -220 0 0 {name=MCHB l=0.13u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -320 0 0 {name=MDMB l=0.13u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -60 0 0 {name=MRSB l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 -60 0 0 {name=CRB model=cap_cmim w=23.15u l=23.15u m=1 spiceprefix=X}
N 600 -270 720 -270 {}
N 720 -270 800 -270 {}
N 800 -270 900 -270 {}
N 900 -270 900 -260 {}
N 900 -260 900 -250 {}
N 800 -350 830 -350 {}
N 830 -350 830 -320 {}
N 830 -320 800 -320 {}
N 830 -320 830 -290 {}
N 830 -290 800 -290 {}
N 800 -290 800 -270 {}
N 720 -270 720 -210 {}
N 720 -210 720 -190 {}
N 680 -160 660 -160 {}
N 660 -160 660 -210 {}
N 660 -210 720 -210 {}
N 900 -220 930 -220 {}
N 930 -220 930 -260 {}
N 930 -260 900 -260 {}
N 720 -130 720 -90 {}
N 720 -30 900 -30 {}
N 900 -30 1000 -30 {}
N 900 -190 900 -120 {}
N 900 -120 900 -90 {}
N 900 -120 1000 -120 {}
N 1000 -120 1100 -120 {}
N 1000 -120 1000 -90 {}
N 1000 -30 1000 0 {}
C {lab_pin.sym} 680 -60 0 0 {name=LGB1 lab=g_b}
C {lab_pin.sym} 860 -220 0 0 {name=LGB2 lab=g_b}
C {lab_pin.sym} 760 -320 0 0 {name=LGB3 lab=gbb}
C {lab_pin.sym} 860 -60 0 0 {name=LRB lab=r_b}
C {lab_pin.sym} 720 -160 2 0 {name=LBB1 lab=vss}
C {lab_pin.sym} 720 -60 2 0 {name=LBB2 lab=vss}
C {lab_pin.sym} 900 -60 2 0 {name=LBB3 lab=vss}
C {lab_pin.sym} 1000 0 0 0 {name=LSB lab=vss}
T {RAMP B} 700 -440 0 0 0.3 0.3 {}
