v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 420 -370 0 1 {name=PINP lab=inp}
C {ipin.sym} -20 -370 0 0 {name=PINM lab=inm}
C {opin.sym} 1000 -330 0 0 {name=POUT lab=out}
C {ipin.sym} 120 -460 0 0 {name=PVBP lab=vbp}
C {ipin.sym} -500 -600 0 0 {name=PPD lab=pd}
C {ipin.sym} -500 -580 0 0 {name=PPDB lab=pdb}
C {iopin.sym} -350 -520 0 1 {name=PVDD lab=vdd}
C {iopin.sym} -350 -80 0 1 {name=PVSS lab=vss}
N -350 -520 -200 -520 {}
N -200 -520 200 -520 {}
N 200 -520 560 -520 {}
N 560 -520 780 -520 {}
N 780 -520 920 -520 {}
N -350 -80 -200 -80 {}
N -200 -80 60 -80 {}
N 60 -80 340 -80 {}
N 340 -80 560 -80 {}
N 560 -80 780 -80 {}
N 780 -80 920 -80 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -460 0 0 {name=MT l=0.5u w=24u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 160 -460 120 -460 {}
N 200 -520 200 -490 {}
N 200 -430 200 -400 {}
N 60 -400 90 -400 {}
N 90 -400 200 -400 {}
N 200 -400 310 -400 {}
N 310 -400 340 -400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -370 0 0 {name=M2 l=0.25u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -370 0 1 {name=M1 l=0.25u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -370 -20 -370 {}
N 380 -370 420 -370 {}
N 60 -370 90 -370 {}
N 90 -370 90 -400 {}
N 340 -370 310 -370 {}
N 310 -370 310 -400 {}
C {sg13g2_pr/rhigh.sym} 60 -220 0 0 {name=R2 w=0.5e-6 l=9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 340 -220 0 0 {name=R1 w=0.5e-6 l=9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 60 -340 60 -280 {}
N 60 -280 60 -250 {}
N 60 -190 60 -80 {}
N 340 -340 340 -280 {}
N 340 -280 340 -250 {}
N 340 -190 340 -80 {}
C {lab_wire.sym} 60 -280 0 0 {name=LD2 lab=d2}
C {lab_wire.sym} 340 -280 0 0 {name=LD1 lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -200 0 1 {name=M7 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -460 0 1 {name=M8 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 60 -280 -120 -280 {}
N -120 -280 -120 -200 {}
N -120 -200 -160 -200 {}
N -200 -170 -200 -80 {}
N -200 -520 -200 -490 {}
N -200 -430 -200 -330 {}
N -200 -330 -200 -230 {}
N -160 -460 -120 -460 {}
N -120 -460 -120 -330 {}
N -120 -330 -200 -330 {}
N -120 -460 -120 -505 {}
N -120 -505 500 -505 {}
N 500 -505 500 -460 {}
N 500 -460 520 -460 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -380 0 0 {name=MC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -300 -350 -300 -330 {}
N -300 -330 -200 -330 {}
C {lab_pin.sym} -300 -410 2 0 {name=LSMC2 lab=vdd}
C {lab_pin.sym} -340 -380 0 0 {name=LGMC2 lab=pdb}
C {lab_pin.sym} -300 -380 2 0 {name=LBMC2 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -460 0 0 {name=M6 l=0.26u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -200 0 0 {name=M5 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 340 -280 480 -280 {}
N 480 -280 480 -200 {}
N 480 -200 520 -200 {}
N 560 -520 560 -490 {}
N 560 -170 560 -80 {}
N 560 -430 560 -330 {}
N 560 -330 560 -230 {}
C {lab_wire.sym} 560 -330 0 0 {name=LX lab=x}
C {lab_pin.sym} -200 -200 0 0 {name=LBM7 lab=vss}
C {lab_pin.sym} -200 -460 0 0 {name=LBM8 lab=vdd}
C {lab_pin.sym} 560 -460 2 0 {name=LBM6 lab=vdd}
C {lab_pin.sym} 560 -200 2 0 {name=LBM5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -280 0 0 {name=MC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 560 -330 640 -330 {}
N 640 -330 640 -310 {}
C {lab_pin.sym} 600 -280 0 0 {name=LGMC1 lab=pd}
C {lab_pin.sym} 640 -250 2 0 {name=LSMC1 lab=vss}
C {lab_pin.sym} 640 -280 2 0 {name=LBMC1 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -420 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -240 0 0 {name=MI1N l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 640 -330 720 -330 {}
N 740 -420 720 -420 {}
N 720 -420 720 -330 {}
N 720 -330 720 -240 {}
N 720 -240 740 -240 {}
N 780 -520 780 -450 {}
N 780 -210 780 -80 {}
N 780 -390 780 -330 {}
N 780 -330 780 -270 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -420 0 0 {name=MI2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -240 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 780 -330 860 -330 {}
N 880 -420 860 -420 {}
N 860 -420 860 -330 {}
N 860 -330 860 -240 {}
N 860 -240 880 -240 {}
N 920 -520 920 -450 {}
N 920 -210 920 -80 {}
N 920 -390 920 -330 {}
N 920 -330 920 -270 {}
N 920 -330 1000 -330 {}
C {lab_pin.sym} 780 -420 2 0 {name=LBI1P lab=vdd}
C {lab_pin.sym} 780 -240 2 0 {name=LBI1N lab=vss}
C {lab_pin.sym} 920 -420 2 0 {name=LBI2P lab=vdd}
C {lab_pin.sym} 920 -240 2 0 {name=LBI2N lab=vss}
C {lab_pin.sym} 200 -460 2 0 {name=LBMT lab=vdd}
T {tail from vbp, about 48 uA} 220 -470 0 0 0.2 0.2 {}
T {pair 10u/0.25u with resistor loads: no mirror pole in the first stage} 100 -330 0 0 0.2 0.2 {}
T {rhigh 9u, about 29 kOhm: first-stage gain near 6, both outputs at vss in power-down} 100 -160 0 0 0.2 0.2 {}
T {second stage: x rises when inp passes inm} 580 -140 0 0 0.2 0.2 {}
T {first inverter trips low (NMOS 2u against PMOS 1u), so it answers before x has swung half way} 700 -180 0 0 0.2 0.2 {}
T {clamps hold x low and m high in power-down, the not-fired levels} -330 -320 0 0 0.2 0.2 {}
