v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -180 -420 0 0 {name=PSENSE lab=sense}
C {ipin.sym} 200 -420 0 1 {name=PVREF lab=vref}
C {opin.sym} 550 -400 0 0 {name=POUT lab=out}
C {ipin.sym} -700 -700 0 0 {name=PPD lab=pd}
C {ipin.sym} -700 -680 0 0 {name=PPDB lab=pdb}
C {iopin.sym} -600 -600 0 1 {name=PVDD lab=vdd}
C {iopin.sym} -600 -100 0 1 {name=PVSS lab=vss}
N -600 -600 -500 -600 {}
N -500 -600 -400 -600 {}
N -400 -600 -220 -600 {}
N -220 -600 0 -600 {}
N 0 -600 220 -600 {}
N -600 -100 -500 -100 {}
N -500 -100 -220 -100 {}
N -220 -100 -80 -100 {}
N -80 -100 80 -100 {}
N 80 -100 220 -100 {}
N 220 -100 350 -100 {}
N 350 -100 450 -100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -540 0 0 {name=MAB l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -500 -600 -500 -570 {}
N -500 -510 -500 -490 {}
N -500 -490 -500 -430 {}
N -540 -540 -560 -540 {}
N -560 -540 -560 -490 {}
N -560 -490 -500 -490 {}
C {sg13g2_pr/rhigh.sym} -500 -400 0 0 {name=RAB w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -300 0 0 {name=MABS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -500 -370 -500 -330 {}
N -500 -270 -500 -100 {}
C {lab_pin.sym} -540 -300 0 0 {name=LGMABS lab=pdb}
C {lab_pin.sym} -500 -300 2 0 {name=LBMABS lab=vss}
C {lab_pin.sym} -500 -540 2 0 {name=LBMAB lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -540 0 0 {name=MABU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -400 -600 -400 -570 {}
N -400 -510 -400 -490 {}
N -400 -490 -500 -490 {}
N -400 -490 -100 -490 {}
N -100 -490 -100 -540 {}
N -100 -540 -40 -540 {}
C {lab_pin.sym} -440 -540 0 0 {name=LGMABU lab=pdb}
C {lab_pin.sym} -400 -540 2 0 {name=LBMABU lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -540 0 0 {name=MAT l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -600 0 -570 {}
N 0 -510 0 -470 {}
N -80 -470 0 -470 {}
N 0 -470 80 -470 {}
N -80 -470 -80 -450 {}
N 80 -470 80 -450 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -420 0 0 {name=MA1 l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -420 0 1 {name=MA2 l=0.5u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
N -120 -420 -180 -420 {}
N 120 -420 200 -420 {}
C {lab_pin.sym} 0 -540 2 0 {name=LBMAT lab=vdd}
C {lab_pin.sym} -80 -420 2 0 {name=LBMA1 lab=tail}
C {lab_pin.sym} 80 -420 0 0 {name=LBMA2 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -250 0 0 {name=MA3 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -250 0 1 {name=MA5 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -80 -390 -80 -320 {}
N -80 -320 -80 -280 {}
N -120 -250 -140 -250 {}
N -140 -250 -140 -320 {}
N -140 -320 -80 -320 {}
N -180 -250 -140 -250 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -250 0 1 {name=MA4 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=MA6 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 80 -390 80 -320 {}
N 80 -320 80 -280 {}
N 120 -250 140 -250 {}
N 140 -250 140 -320 {}
N 140 -320 80 -320 {}
N 180 -250 140 -250 {}
N -220 -220 -220 -100 {}
N -80 -220 -80 -100 {}
N 80 -220 80 -100 {}
N 220 -220 220 -100 {}
C {lab_pin.sym} -80 -250 2 0 {name=LBMA3 lab=vss}
C {lab_pin.sym} -220 -250 0 0 {name=LBMA5 lab=vss}
C {lab_pin.sym} 80 -250 0 0 {name=LBMA4 lab=vss}
C {lab_pin.sym} 220 -250 2 0 {name=LBMA6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -540 0 0 {name=MA7 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -540 0 0 {name=MA8 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N -220 -600 -220 -570 {}
N -220 -510 -220 -480 {}
N -220 -480 -220 -280 {}
N -260 -540 -280 -540 {}
N -280 -540 -280 -480 {}
N -280 -480 -220 -480 {}
N -280 -540 -280 -630 {}
N -280 -630 160 -630 {}
N 160 -630 160 -540 {}
N 160 -540 180 -540 {}
N 220 -600 220 -570 {}
N 220 -510 220 -400 {}
N 220 -400 220 -280 {}
C {lab_pin.sym} -220 -540 2 0 {name=LBMA7 lab=vdd}
C {lab_pin.sym} 220 -540 2 0 {name=LBMA8 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 350 -370 0 0 {name=CC model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 -370 0 0 {name=MVGC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 -400 350 -400 {}
N 350 -400 450 -400 {}
N 450 -400 550 -400 {}
N 350 -340 350 -100 {}
N 450 -340 450 -100 {}
C {lab_pin.sym} 410 -370 0 0 {name=LGMVGC lab=pd}
C {lab_pin.sym} 450 -370 2 0 {name=LBMVGC lab=vss}
T {bias from rhigh 50u: does not depend on iref, so the loop has no zero-current state} -620 -660 0 0 0.2 0.2 {}
T {tail and its diode at half the old density; pair 24u/0.5u in its own well, so the tail keeps about 55 mV of saturation margin at ss, 1.08 V} -60 -650 0 0 0.2 0.2 {}
C {lab_wire.sym} 0 -470 0 0 {name=LTAIL lab=tail}
T {symmetrical OTA: the pin side drives the pull-up, the vref side the pull-down} -300 -160 0 0 0.2 0.2 {}
T {0.94 pF output pole against the wider pair; mirrors at 1 um put their poles above 300 MHz} 300 -300 0 0 0.2 0.2 {}
T {clamps vg in power-down, so MSER is off} 480 -320 0 0 0.2 0.2 {}
