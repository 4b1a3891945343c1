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
C {opin.sym} 1600 -580 0 0 {name=PHOLD lab=hold}
C {opin.sym} 1760 -400 0 0 {name=PHOLDB lab=holdb}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -560 0 0 {name=MCBS l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -480 0 0 {name=MCB l=1u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -360 0 0 {name=MNSK l=1u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/cap_cmim.sym} 640 -300 0 0 {name=CBPC model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 640 -330 0 0 {name=LTCBPC lab=vbpc}
C {lab_pin.sym} 640 -270 0 0 {name=LBCBPC lab=vdd}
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
T {replica branch: twice the MNDI current into MCB, two 1u/1u PMOS diode fingers, sets vbpc so the bases keep their saturation voltage plus about 40 mV at every corner} 260 -660 0 0 0.2 0.2 {}
T {the MIM holds vbpc to vdd through a supply step (45% of the step at 100 MHz without it, 15% with it); twice the replica current keeps its settling after release as fast as before} 260 -690 0 0 0.2 0.2 {}
T {in power-down vbpc is held at vss and MCB's source is opened, so the reference branch restarts as a plain diode} 460 -640 0 0 0.2 0.2 {}
T {pin clamp: the SoC's sink draws from vss in power-down} 120 -240 0 0 0.2 0.2 {}
T {estimated wire loads} 1000 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -540 0 0 {name=MTI l=1u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -540 0 0 {name=LGMTI lab=vbp}
C {lab_pin.sym} 1340 -570 2 0 {name=LSMTI lab=vdd}
C {lab_pin.sym} 1340 -540 2 0 {name=LBMTI lab=vdd}
N 1340 -510 1340 -400 {}
N 1340 -400 1520 -400 {}
C {lab_wire.sym} 1380 -400 0 0 {name=LTIN lab=tin}
C {sg13g2_pr/cap_cmim.sym} 1340 -370 0 0 {name=CT model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1340 -340 0 0 {name=LBCT lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -370 0 0 {name=MTR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -370 0 0 {name=LGMTR lab=pd}
C {lab_pin.sym} 1440 -370 2 0 {name=LBMTR lab=vss}
C {lab_pin.sym} 1440 -340 2 0 {name=LSMTR lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -480 0 0 {name=MTF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -480 0 0 {name=LGMTF lab=hold}
C {lab_pin.sym} 1440 -510 2 0 {name=LSMTF lab=vdd}
C {lab_pin.sym} 1440 -480 2 0 {name=LBMTF lab=vdd}
N 1440 -450 1440 -400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -480 0 0 {name=MH1P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -320 0 0 {name=MH1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1520 -480 1520 -320 {}
N 1560 -450 1560 -350 {}
N 1560 -400 1640 -400 {}
N 1600 -580 1600 -400 {}
C {lab_pin.sym} 1560 -510 2 0 {name=LSMH1P lab=vdd}
C {lab_pin.sym} 1560 -480 2 0 {name=LBMH1P lab=vdd}
C {lab_pin.sym} 1560 -290 2 0 {name=LSMH1N lab=vss}
C {lab_pin.sym} 1560 -320 2 0 {name=LBMH1N lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -480 0 0 {name=MH2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -320 0 0 {name=MH2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1640 -480 1640 -320 {}
N 1680 -450 1680 -350 {}
N 1680 -400 1760 -400 {}
C {lab_pin.sym} 1680 -510 2 0 {name=LSMH2P lab=vdd}
C {lab_pin.sym} 1680 -480 2 0 {name=LBMH2P lab=vdd}
C {lab_pin.sym} 1680 -290 2 0 {name=LSMH2N lab=vss}
C {lab_pin.sym} 1680 -320 2 0 {name=LBMH2N lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1850 -400 0 0 {name=CWHOLD model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1850 -430 0 0 {name=LTCWHOLD lab=hold}
C {lab_pin.sym} 1850 -370 0 0 {name=LBCWHOLD lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1950 -400 0 0 {name=CWHOLDB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1950 -430 0 0 {name=LTCWHOLDB lab=holdb}
C {lab_pin.sym} 1950 -370 0 0 {name=LBCWHOLDB lab=vss}
T {start hold: 1 uA from vbp fills CT, so the ramps and comparators are released about 70 ns after the mirror current has started} 1300 -660 0 0 0.2 0.2 {}
T {MTF snaps tin to vdd once hold falls, so the slow ramp crosses the first inverter only once} 1300 -630 0 0 0.2 0.2 {}
