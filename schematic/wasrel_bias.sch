v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -230 0 0 {name=PIREF lab=iref}
C {ipin.sym} -200 -360 0 0 {name=PVG lab=vg}
C {opin.sym} -200 -620 0 1 {name=PVBP lab=vbp}
C {opin.sym} 680 -420 0 0 {name=PVBPC lab=vbpc}
C {ipin.sym} 680 -480 0 0 {name=PPD lab=pd}
C {opin.sym} 900 -420 0 0 {name=PPDB lab=pdb}
C {iopin.sym} -200 -600 0 1 {name=PVDD lab=vdd}
C {iopin.sym} -200 -200 0 1 {name=PVSS lab=vss}
N -200 -600 0 -600 {}
N 0 -600 300 -600 {}
N 300 -600 500 -600 {}
N 500 -600 800 -600 {}
N -200 -200 0 -200 {}
N 0 -200 100 -200 {}
N 100 -200 300 -200 {}
N 300 -200 420 -200 {}
N 420 -200 500 -200 {}
N 500 -200 600 -200 {}
N 600 -200 800 -200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -540 0 0 {name=MREF l=1u w=10u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -460 0 1 {name=MREFC l=0.3u w=10u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -360 0 0 {name=MSER l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -600 0 -570 {}
N 0 -510 0 -490 {}
N 0 -430 0 -410 {}
N 0 -410 0 -390 {}
N -40 -540 -80 -540 {}
N -80 -620 -80 -540 {}
N -80 -540 -80 -430 {}
N -80 -430 -80 -410 {}
N -80 -410 0 -410 {}
N -200 -620 -80 -620 {}
N -80 -620 240 -620 {}
N 240 -620 240 -540 {}
N 240 -540 260 -540 {}
N -40 -360 -200 -360 {}
N 0 -330 0 -300 {}
N 0 -300 0 -230 {}
N 0 -300 100 -300 {}
C {lab_pin.sym} 0 -540 2 0 {name=LBMREF lab=vdd}
C {lab_pin.sym} 0 -460 0 0 {name=LBMREFC lab=vdd}
C {lab_pin.sym} 0 -360 2 0 {name=LBMSER lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -270 0 0 {name=MCLP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 100 -240 100 -200 {}
C {lab_pin.sym} 60 -270 0 0 {name=LGMCLP lab=pd}
C {lab_pin.sym} 100 -270 2 0 {name=LBMCLP lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -480 0 0 {name=MPUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -120 -450 -120 -430 {}
N -120 -430 -80 -430 {}
C {lab_pin.sym} -120 -510 2 0 {name=LSMPUP lab=vdd}
C {lab_pin.sym} -160 -480 0 0 {name=LGMPUP lab=pdb}
C {lab_pin.sym} -120 -480 2 0 {name=LBMPUP lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -540 0 0 {name=MCPY l=1u w=5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -360 0 0 {name=MNDI l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 -600 300 -570 {}
N 300 -510 300 -450 {}
N 300 -450 300 -400 {}
N 300 -400 300 -390 {}
N 300 -330 300 -200 {}
N 260 -360 240 -360 {}
N 240 -360 240 -400 {}
N 240 -400 300 -400 {}
N 300 -450 420 -450 {}
N 420 -450 420 -360 {}
N 420 -360 460 -360 {}
N 420 -360 420 -300 {}
C {lab_pin.sym} 300 -540 2 0 {name=LBMCPY lab=vdd}
C {lab_pin.sym} 300 -360 2 0 {name=LBMNDI lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -270 0 0 {name=MNCL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -240 420 -200 {}
C {lab_pin.sym} 380 -270 0 0 {name=LGMNCL lab=pd}
C {lab_pin.sym} 420 -270 2 0 {name=LBMNCL lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -560 0 0 {name=MCBS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -480 0 0 {name=MCB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -360 0 0 {name=MNSK l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -600 500 -590 {}
N 500 -530 500 -510 {}
N 500 -450 500 -420 {}
N 500 -420 500 -390 {}
N 500 -330 500 -200 {}
N 460 -480 440 -480 {}
N 440 -480 440 -420 {}
N 440 -420 500 -420 {}
N 500 -420 600 -420 {}
N 600 -420 680 -420 {}
N 600 -420 600 -390 {}
N 440 -420 40 -420 {}
N 40 -420 40 -460 {}
C {lab_pin.sym} 460 -560 0 0 {name=LGMCBS lab=pd}
C {lab_pin.sym} 500 -560 2 0 {name=LBMCBS lab=vdd}
C {lab_pin.sym} 500 -480 2 0 {name=LBMCB lab=vdd}
C {lab_pin.sym} 500 -360 2 0 {name=LBMNSK lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -360 0 0 {name=MPDC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 -330 600 -200 {}
C {lab_pin.sym} 560 -360 0 0 {name=LGMPDC lab=pd}
C {lab_pin.sym} 600 -360 2 0 {name=LBMPDC lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -540 0 0 {name=MPDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -300 0 0 {name=MPDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 -600 800 -570 {}
N 800 -510 800 -420 {}
N 800 -420 800 -330 {}
N 800 -270 800 -200 {}
N 800 -420 900 -420 {}
N 760 -540 740 -540 {}
N 740 -540 740 -480 {}
N 740 -480 740 -300 {}
N 740 -300 760 -300 {}
N 680 -480 740 -480 {}
C {lab_pin.sym} 800 -540 2 0 {name=LBMPDP lab=vdd}
C {lab_pin.sym} 800 -300 2 0 {name=LBMPDN lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 -400 0 0 {name=CWVBP model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 0 {name=LTCWVBP lab=vbp}
C {lab_pin.sym} 1000 -370 0 0 {name=LBCWVBP lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -400 0 0 {name=CWVBPC model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 0 {name=LTCWVBPC lab=vbpc}
C {lab_pin.sym} 1100 -370 0 0 {name=LBCWVBPC lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -400 0 0 {name=CWIREF model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=LTCWIREF lab=iref}
C {lab_pin.sym} 1200 -370 0 0 {name=LBCWIREF lab=vss}
T {reference branch cascoded like every output branch, so MREF works at the bases' Vsd} 20 -640 0 0 0.2 0.2 {}
T {follower on the pin: its gate vg comes from wasrel_pinamp, which holds iref at vref} -200 -330 0 0 0.2 0.2 {}
T {replica branch: a copy of iref into MCB, a PMOS diode of one unit at 1u/1u, sets vbpc so the bases keep their saturation voltage plus about 40 mV at every corner} 260 -660 0 0 0.2 0.2 {}
T {in power-down vbpc is held at vss and MCB's source is opened, so the reference branch restarts as a plain diode} 460 -640 0 0 0.2 0.2 {}
T {pin clamp: the SoC's sink draws from vss in power-down} 120 -240 0 0 0.2 0.2 {}
T {estimated wire loads} 1000 -480 0 0 0.2 0.2 {}
