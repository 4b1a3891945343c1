v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 140 270 0 0 {name=PS lab=s}
C {ipin.sym} 140 2070 0 0 {name=PR lab=r}
C {ipin.sym} 60 1370 0 0 {name=PPD lab=pd}
C {opin.sym} 1220 1700 0 0 {name=PQ lab=q}
C {opin.sym} 2620 2360 0 0 {name=PGA lab=g_a}
C {opin.sym} 1260 2360 0 0 {name=PRA lab=r_a}
C {opin.sym} 2620 560 0 0 {name=PGB lab=g_b}
C {opin.sym} 1260 560 0 0 {name=PRB lab=r_b}
C {opin.sym} 2860 2200 0 0 {name=PGAB lab=gab}
C {opin.sym} 2860 400 0 0 {name=PGBB lab=gbb}
C {iopin.sym} 440 1000 0 1 {name=PVDD lab=vdd}
C {iopin.sym} 440 1640 0 1 {name=PVSS lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2070 0 0 {name=MIRP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2270 0 0 {name=MIRN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1870 0 0 {name=MRAP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1870 0 1 {name=MRAP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1970 0 0 {name=MRAP3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2070 0 0 {name=MRAP4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 2070 0 1 {name=MRAP5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2270 0 0 {name=MRAN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2370 0 0 {name=MRAN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2270 0 0 {name=MRAN4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 2370 0 1 {name=MRAN5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2270 0 0 {name=MRAN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1180 2270 0 0 {name=CWRA model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 2070 0 0 {name=MRAIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2270 0 0 {name=MRAIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1970 0 0 {name=MGAP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1970 0 0 {name=MGAP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1870 0 0 {name=MGAP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1970 0 1 {name=MGAP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1870 0 1 {name=MGAP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2270 0 1 {name=MGAN1 l=0.13u w=7.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 2270 0 0 {name=MGAN4 l=0.13u w=7.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2370 0 1 {name=MGAN5 l=0.13u w=7.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 2470 0 0 {name=MGAN2 l=0.13u w=7.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 2570 0 0 {name=MGAN3 l=0.13u w=7.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2560 2270 0 0 {name=CWGA model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 2070 0 0 {name=MGAIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 2270 0 0 {name=MGAIN l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 270 0 0 {name=MISP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 470 0 0 {name=MISN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 70 0 0 {name=MRBP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 70 0 1 {name=MRBP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 170 0 0 {name=MRBP3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 270 0 0 {name=MRBP4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 270 0 1 {name=MRBP5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 470 0 0 {name=MRBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 570 0 0 {name=MRBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 470 0 0 {name=MRBN4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 570 0 1 {name=MRBN5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 470 0 0 {name=MRBN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1180 470 0 0 {name=CWRB model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 270 0 0 {name=MRBIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 470 0 0 {name=MRBIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 170 0 0 {name=MGBP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 170 0 0 {name=MGBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 70 0 0 {name=MGBP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 170 0 1 {name=MGBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 70 0 1 {name=MGBP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 470 0 1 {name=MGBN1 l=0.13u w=7.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 470 0 0 {name=MGBN4 l=0.13u w=7.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 570 0 1 {name=MGBN5 l=0.13u w=7.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 670 0 0 {name=MGBN2 l=0.13u w=7.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 770 0 0 {name=MGBN3 l=0.13u w=7.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2560 470 0 0 {name=CWGB model=cparasitic C=6f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 270 0 0 {name=MGBIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 470 0 0 {name=MGBIN l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1270 0 0 {name=MIPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1470 0 0 {name=MIPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1070 0 0 {name=MQP3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1170 0 0 {name=MQP2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1270 0 0 {name=MQP1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1470 0 0 {name=MQN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1470 0 0 {name=MQN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1470 0 0 {name=MQN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1070 0 0 {name=MQBP3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1170 0 0 {name=MQBP2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1270 0 0 {name=MQBP1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1470 0 0 {name=MQBN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1470 0 0 {name=MQBN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1470 0 0 {name=MQBN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1270 0 0 {name=MDQP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1470 0 0 {name=MDQN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1040 1470 0 0 {name=CWQ model=cparasitic C=3f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1820 1470 0 0 {name=CWQB model=cparasitic C=3f spiceprefix=X}
N 440 1800 580 1800 {}
N 580 1800 800 1800 {}
N 800 1800 1420 1800 {}
N 1420 1800 1660 1800 {}
N 1660 1800 1900 1800 {}
N 1900 1800 2140 1800 {}
N 2140 1800 2380 1800 {}
N 2380 1800 2780 1800 {}
N 440 2630 580 2630 {}
N 580 2630 800 2630 {}
N 800 2630 1060 2630 {}
N 1060 2630 1180 2630 {}
N 1180 2630 1420 2630 {}
N 1420 2630 2140 2630 {}
N 2140 2630 2560 2630 {}
N 2560 2630 2780 2630 {}
N 180 2070 140 2070 {}
N 140 2070 140 2270 {}
N 140 2270 180 2270 {}
N 220 2100 220 2180 {}
N 220 2180 220 2240 {}
N 220 2040 220 1800 {}
N 220 2300 220 2630 {}
N 220 2180 860 2180 {}
N 860 2180 2440 2180 {}
N 580 1840 580 1800 {}
N 800 1840 800 1800 {}
N 580 1900 580 1920 {}
N 580 1920 580 1940 {}
N 800 1900 800 1920 {}
N 800 1920 580 1920 {}
N 580 2000 580 2020 {}
N 580 2020 580 2040 {}
N 800 2040 800 2020 {}
N 800 2020 580 2020 {}
N 580 2100 580 2120 {}
N 580 2120 580 2200 {}
N 580 2200 580 2240 {}
N 800 2100 800 2120 {}
N 800 2120 580 2120 {}
N 580 2200 800 2200 {}
N 800 2200 1060 2200 {}
N 1060 2200 1180 2200 {}
N 1180 2200 1260 2200 {}
N 1260 2200 1340 2200 {}
N 800 2240 800 2200 {}
N 1060 2240 1060 2200 {}
N 580 2300 580 2340 {}
N 800 2300 800 2340 {}
N 580 2400 580 2630 {}
N 800 2400 800 2630 {}
N 1060 2300 1060 2630 {}
N 540 1870 480 1870 {}
N 480 1870 480 2140 {}
N 480 2140 480 2270 {}
N 480 2270 540 2270 {}
N 380 2140 480 2140 {}
N 480 2140 2200 2140 {}
N 840 1870 880 1870 {}
N 880 1870 880 2160 {}
N 540 2370 460 2370 {}
N 460 2370 460 2160 {}
N 340 2160 460 2160 {}
N 460 2160 880 2160 {}
N 880 2160 1820 2160 {}
N 840 2070 860 2070 {}
N 860 2070 860 2180 {}
N 860 2180 860 2370 {}
N 860 2370 840 2370 {}
N 1180 2240 1180 2200 {}
N 1180 2300 1180 2630 {}
N 1260 2200 1260 2360 {}
N 1380 2070 1340 2070 {}
N 1340 2070 1340 2200 {}
N 1340 2200 1340 2270 {}
N 1340 2270 1380 2270 {}
N 1420 2100 1420 2120 {}
N 1420 2120 1420 2240 {}
N 1420 2040 1420 1800 {}
N 1420 2300 1420 2630 {}
N 1420 2120 1580 2120 {}
N 1660 1940 1660 1800 {}
N 1900 1940 1900 1800 {}
N 2140 1840 2140 1800 {}
N 2380 1840 2380 1800 {}
N 2140 1900 2140 1920 {}
N 2140 1920 2140 1940 {}
N 2380 1900 2380 1920 {}
N 2380 1920 2140 1920 {}
N 1660 2000 1660 2020 {}
N 1660 2020 1900 2020 {}
N 1900 2020 2140 2020 {}
N 1900 2000 1900 2020 {}
N 2140 2000 2140 2020 {}
N 2140 2020 2140 2200 {}
N 2140 2200 2140 2240 {}
N 2140 2200 2380 2200 {}
N 2380 2200 2560 2200 {}
N 2560 2200 2620 2200 {}
N 2620 2200 2700 2200 {}
N 2380 2240 2380 2200 {}
N 2380 2300 2380 2340 {}
N 2140 2300 2140 2420 {}
N 2140 2420 2140 2440 {}
N 2380 2400 2380 2420 {}
N 2380 2420 2140 2420 {}
N 2140 2500 2140 2540 {}
N 2140 2600 2140 2630 {}
N 1580 2120 1580 1970 {}
N 1580 1970 1620 1970 {}
N 1580 2120 1580 2470 {}
N 1580 2470 2100 2470 {}
N 1860 1970 1820 1970 {}
N 1820 1970 1820 2160 {}
N 1820 2160 1820 2570 {}
N 1820 2570 2100 2570 {}
N 2180 1970 2200 1970 {}
N 2200 1970 2200 2140 {}
N 2200 2140 2200 2270 {}
N 2200 2270 2180 2270 {}
N 2420 1870 2440 1870 {}
N 2440 1870 2440 2180 {}
N 2440 2180 2440 2370 {}
N 2440 2370 2420 2370 {}
N 2560 2240 2560 2200 {}
N 2560 2300 2560 2630 {}
N 2620 2200 2620 2360 {}
N 2740 2070 2700 2070 {}
N 2700 2070 2700 2200 {}
N 2700 2200 2700 2270 {}
N 2700 2270 2740 2270 {}
N 2780 2100 2780 2200 {}
N 2780 2200 2780 2240 {}
N 2780 2040 2780 1800 {}
N 2780 2300 2780 2630 {}
N 2780 2200 2860 2200 {}
N 440 0 580 0 {}
N 580 0 800 0 {}
N 800 0 1420 0 {}
N 1420 0 1660 0 {}
N 1660 0 1900 0 {}
N 1900 0 2140 0 {}
N 2140 0 2380 0 {}
N 2380 0 2780 0 {}
N 440 830 580 830 {}
N 580 830 800 830 {}
N 800 830 1060 830 {}
N 1060 830 1180 830 {}
N 1180 830 1420 830 {}
N 1420 830 2140 830 {}
N 2140 830 2560 830 {}
N 2560 830 2780 830 {}
N 180 270 140 270 {}
N 140 270 140 470 {}
N 140 470 180 470 {}
N 220 300 220 340 {}
N 220 340 220 440 {}
N 220 240 220 0 {}
N 220 500 220 830 {}
N 220 340 860 340 {}
N 860 340 2440 340 {}
N 580 40 580 0 {}
N 800 40 800 0 {}
N 580 100 580 120 {}
N 580 120 580 140 {}
N 800 100 800 120 {}
N 800 120 580 120 {}
N 580 200 580 220 {}
N 580 220 580 240 {}
N 800 240 800 220 {}
N 800 220 580 220 {}
N 580 300 580 320 {}
N 580 320 580 400 {}
N 580 400 580 440 {}
N 800 300 800 320 {}
N 800 320 580 320 {}
N 580 400 800 400 {}
N 800 400 1060 400 {}
N 1060 400 1180 400 {}
N 1180 400 1260 400 {}
N 1260 400 1340 400 {}
N 800 440 800 400 {}
N 1060 440 1060 400 {}
N 580 500 580 540 {}
N 800 500 800 540 {}
N 580 600 580 830 {}
N 800 600 800 830 {}
N 1060 500 1060 830 {}
N 540 70 480 70 {}
N 480 70 480 380 {}
N 480 380 480 470 {}
N 480 470 540 470 {}
N 380 380 480 380 {}
N 480 380 2200 380 {}
N 840 70 880 70 {}
N 880 70 880 360 {}
N 540 570 460 570 {}
N 460 570 460 360 {}
N 340 360 460 360 {}
N 460 360 880 360 {}
N 880 360 1820 360 {}
N 840 270 860 270 {}
N 860 270 860 340 {}
N 860 340 860 570 {}
N 860 570 840 570 {}
N 1180 440 1180 400 {}
N 1180 500 1180 830 {}
N 1260 400 1260 560 {}
N 1380 270 1340 270 {}
N 1340 270 1340 400 {}
N 1340 400 1340 470 {}
N 1340 470 1380 470 {}
N 1420 300 1420 320 {}
N 1420 320 1420 440 {}
N 1420 240 1420 0 {}
N 1420 500 1420 830 {}
N 1420 320 1580 320 {}
N 1660 140 1660 0 {}
N 1900 140 1900 0 {}
N 2140 40 2140 0 {}
N 2380 40 2380 0 {}
N 2140 100 2140 120 {}
N 2140 120 2140 140 {}
N 2380 100 2380 120 {}
N 2380 120 2140 120 {}
N 1660 200 1660 220 {}
N 1660 220 1900 220 {}
N 1900 220 2140 220 {}
N 1900 200 1900 220 {}
N 2140 200 2140 220 {}
N 2140 220 2140 400 {}
N 2140 400 2140 440 {}
N 2140 400 2380 400 {}
N 2380 400 2560 400 {}
N 2560 400 2620 400 {}
N 2620 400 2700 400 {}
N 2380 440 2380 400 {}
N 2380 500 2380 540 {}
N 2140 500 2140 620 {}
N 2140 620 2140 640 {}
N 2380 600 2380 620 {}
N 2380 620 2140 620 {}
N 2140 700 2140 740 {}
N 2140 800 2140 830 {}
N 1580 320 1580 170 {}
N 1580 170 1620 170 {}
N 1580 320 1580 670 {}
N 1580 670 2100 670 {}
N 1860 170 1820 170 {}
N 1820 170 1820 360 {}
N 1820 360 1820 770 {}
N 1820 770 2100 770 {}
N 2180 170 2200 170 {}
N 2200 170 2200 380 {}
N 2200 380 2200 470 {}
N 2200 470 2180 470 {}
N 2420 70 2440 70 {}
N 2440 70 2440 340 {}
N 2440 340 2440 570 {}
N 2440 570 2420 570 {}
N 2560 440 2560 400 {}
N 2560 500 2560 830 {}
N 2620 400 2620 560 {}
N 2740 270 2700 270 {}
N 2700 270 2700 400 {}
N 2700 400 2700 470 {}
N 2700 470 2740 470 {}
N 2780 300 2780 400 {}
N 2780 400 2780 440 {}
N 2780 240 2780 0 {}
N 2780 500 2780 830 {}
N 2780 400 2860 400 {}
N 440 1000 720 1000 {}
N 720 1000 1520 1000 {}
N 1520 1000 2120 1000 {}
N 440 1640 520 1640 {}
N 520 1640 720 1640 {}
N 720 1640 920 1640 {}
N 920 1640 1040 1640 {}
N 1040 1640 1320 1640 {}
N 1320 1640 1520 1640 {}
N 1520 1640 1720 1640 {}
N 1720 1640 1820 1640 {}
N 1820 1640 2120 1640 {}
N 180 1270 140 1270 {}
N 140 1270 140 1370 {}
N 140 1370 140 1470 {}
N 140 1470 180 1470 {}
N 220 1300 220 1370 {}
N 220 1370 220 1440 {}
N 220 1240 220 1000 {}
N 220 1500 220 1640 {}
N 60 1370 140 1370 {}
N 220 1370 340 1370 {}
N 340 360 340 1370 {}
N 340 1370 340 2160 {}
N 720 1040 720 1000 {}
N 720 1100 720 1140 {}
N 720 1200 720 1240 {}
N 720 1300 720 1400 {}
N 720 1400 720 1440 {}
N 520 1440 520 1400 {}
N 520 1400 720 1400 {}
N 720 1400 920 1400 {}
N 920 1400 1040 1400 {}
N 1040 1400 1140 1400 {}
N 1140 1400 1260 1400 {}
N 920 1440 920 1400 {}
N 520 1500 520 1640 {}
N 720 1500 720 1640 {}
N 920 1500 920 1640 {}
N 680 1270 460 1270 {}
N 460 1270 460 1360 {}
N 460 1360 460 1470 {}
N 460 1470 480 1470 {}
N 1520 1040 1520 1000 {}
N 1520 1100 1520 1140 {}
N 1520 1200 1520 1240 {}
N 1520 1300 1520 1360 {}
N 1520 1360 1520 1400 {}
N 1520 1400 1520 1440 {}
N 1320 1440 1320 1400 {}
N 1320 1400 1520 1400 {}
N 1520 1400 1720 1400 {}
N 1720 1400 1820 1400 {}
N 1820 1400 1940 1400 {}
N 1940 1400 2040 1400 {}
N 1720 1440 1720 1400 {}
N 1320 1500 1320 1640 {}
N 1520 1500 1520 1640 {}
N 1720 1500 1720 1640 {}
N 1480 1270 1260 1270 {}
N 1260 1270 1260 1400 {}
N 1260 1400 1260 1470 {}
N 1260 1470 1280 1470 {}
N 1520 1360 460 1360 {}
N 2080 1270 2040 1270 {}
N 2040 1270 2040 1400 {}
N 2040 1400 2040 1470 {}
N 2040 1470 2080 1470 {}
N 2120 1300 2120 1440 {}
N 2120 1240 2120 1000 {}
N 2120 1500 2120 1640 {}
N 1040 1440 1040 1400 {}
N 1040 1500 1040 1640 {}
N 1820 1440 1820 1400 {}
N 1820 1500 1820 1640 {}
N 1140 1400 1140 1700 {}
N 1140 1700 380 1700 {}
N 380 1700 380 2140 {}
N 1140 1700 1220 1700 {}
N 1940 1400 1940 940 {}
N 1940 940 380 940 {}
N 380 940 380 380 {}
C {lab_pin.sym} 440 1800 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 440 2630 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 220 2070 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} 220 2270 2 0 {name=l4 lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 2630 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 580 1870 2 0 {name=l7 lab=vdd}
C {lab_pin.sym} 580 1970 2 0 {name=l8 lab=vdd}
C {lab_pin.sym} 580 2070 2 0 {name=l9 lab=vdd}
C {lab_pin.sym} 800 1870 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 800 2070 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 580 2270 2 0 {name=l12 lab=vss}
C {lab_pin.sym} 580 2370 2 0 {name=l13 lab=vss}
C {lab_pin.sym} 800 2270 2 0 {name=l14 lab=vss}
C {lab_pin.sym} 1060 2270 2 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 2370 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 540 1970 0 0 {name=l17 lab=gab}
C {lab_pin.sym} 1020 2270 0 0 {name=l18 lab=gab}
C {lab_pin.sym} 540 2070 0 0 {name=l19 lab=s}
C {lab_pin.sym} 760 2270 0 0 {name=l20 lab=s}
C {lab_pin.sym} 1420 2070 2 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1420 2270 2 0 {name=l22 lab=vss}
C {lab_pin.sym} 1660 1970 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1900 1970 2 0 {name=l24 lab=vdd}
C {lab_pin.sym} 2140 1870 2 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2140 1970 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 2380 1870 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2380 2270 2 0 {name=l28 lab=vss}
C {lab_pin.sym} 2140 2470 2 0 {name=l29 lab=vss}
C {lab_pin.sym} 2140 2570 2 0 {name=l30 lab=vss}
C {lab_pin.sym} 2140 2270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2380 2370 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 2100 1870 0 0 {name=l33 lab=s}
C {lab_pin.sym} 2340 2270 0 0 {name=l34 lab=s}
C {lab_pin.sym} 2780 2070 2 0 {name=l35 lab=vdd}
C {lab_pin.sym} 2780 2270 2 0 {name=l36 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 440 830 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 220 270 2 0 {name=l39 lab=vdd}
C {lab_pin.sym} 220 470 2 0 {name=l40 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 220 830 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 580 70 2 0 {name=l43 lab=vdd}
C {lab_pin.sym} 580 170 2 0 {name=l44 lab=vdd}
C {lab_pin.sym} 580 270 2 0 {name=l45 lab=vdd}
C {lab_pin.sym} 800 70 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 800 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 580 470 2 0 {name=l48 lab=vss}
C {lab_pin.sym} 580 570 2 0 {name=l49 lab=vss}
C {lab_pin.sym} 800 470 2 0 {name=l50 lab=vss}
C {lab_pin.sym} 1060 470 2 0 {name=l51 lab=vss}
C {lab_pin.sym} 800 570 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 540 170 0 0 {name=l53 lab=gbb}
C {lab_pin.sym} 1020 470 0 0 {name=l54 lab=gbb}
C {lab_pin.sym} 540 270 0 0 {name=l55 lab=r}
C {lab_pin.sym} 760 470 0 0 {name=l56 lab=r}
C {lab_pin.sym} 1420 270 2 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1420 470 2 0 {name=l58 lab=vss}
C {lab_pin.sym} 1660 170 2 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1900 170 2 0 {name=l60 lab=vdd}
C {lab_pin.sym} 2140 70 2 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2140 170 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 2380 70 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2380 470 2 0 {name=l64 lab=vss}
C {lab_pin.sym} 2140 670 2 0 {name=l65 lab=vss}
C {lab_pin.sym} 2140 770 2 0 {name=l66 lab=vss}
C {lab_pin.sym} 2140 470 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2380 570 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 2100 70 0 0 {name=l69 lab=r}
C {lab_pin.sym} 2340 470 0 0 {name=l70 lab=r}
C {lab_pin.sym} 2780 270 2 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2780 470 2 0 {name=l72 lab=vss}
C {lab_pin.sym} 220 1270 2 0 {name=l73 lab=vdd}
C {lab_pin.sym} 220 1470 2 0 {name=l74 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 220 1640 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 720 1070 2 0 {name=l77 lab=vdd}
C {lab_pin.sym} 720 1170 2 0 {name=l78 lab=vdd}
C {lab_pin.sym} 720 1270 2 0 {name=l79 lab=vdd}
C {lab_pin.sym} 520 1470 2 0 {name=l80 lab=vss}
C {lab_pin.sym} 720 1470 2 0 {name=l81 lab=vss}
C {lab_pin.sym} 920 1470 2 0 {name=l82 lab=vss}
C {lab_pin.sym} 680 1070 0 0 {name=l83 lab=pd}
C {lab_pin.sym} 880 1470 0 0 {name=l84 lab=pd}
C {lab_pin.sym} 680 1170 0 0 {name=l85 lab=r}
C {lab_pin.sym} 680 1470 0 0 {name=l86 lab=r}
C {lab_pin.sym} 1520 1070 2 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1520 1170 2 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1520 1270 2 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1320 1470 2 0 {name=l90 lab=vss}
C {lab_pin.sym} 1520 1470 2 0 {name=l91 lab=vss}
C {lab_pin.sym} 1720 1470 2 0 {name=l92 lab=vss}
C {lab_pin.sym} 1480 1070 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1680 1470 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1480 1170 0 0 {name=l95 lab=s}
C {lab_pin.sym} 1480 1470 0 0 {name=l96 lab=s}
C {lab_pin.sym} 2120 1270 2 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2120 1470 2 0 {name=l98 lab=vss}
T {PHASES OF RAMP B} 140 -250 0 0 0.3 0.3 {}
T {the same gates with QB, R and SN, so both half periods see equal delays} 140 -200 0 0 0.2 0.2 {}
T {r_b = NOT(QB.PDB + GBB + R.SN)} 560 -150 0 0 0.2 0.2 {}
T {g_b = NOT[(QB + R.SN) . RBB . PDB]} 1640 -150 0 0 0.2 0.2 {}
T {LATCH} 480 1020 0 0 0.3 0.3 {}
T {static, minimum} 40 1150 0 0 0.2 0.2 {}
T {Q = NOR(R, QB, PD): pd forces Q low;
the late input (QB) sits next to
the output in both stacks} 800 1020 0 0 0.2 0.2 {}
T {three in series, sized for
the Q rise on the period path} 800 1150 0 0 0.2 0.2 {}
T {one quarter of the
stack width, balances
rise and fall} 540 1540 0 0 0.2 0.2 {}
T {latch nets, about
20 um each} 1840 1540 0 0 0.2 0.2 {}
T {QB = NOR(S, Q, 0): the third input is
tied off, so both halves carry the same load} 1580 1020 0 0 0.2 0.2 {}
T {dummy load on QB, equal to the clk_raw
buffer input on Q, keeps the duty cycle even} 1580 1150 0 0 0.2 0.2 {}
T {rn and sn only gate
the early reset release,
off the period path} 60 1820 0 0 0.2 0.2 {}
T {three levels; the reset set
is off the period path} 920 1820 0 0 0.2 0.2 {}
T {pull-ups open the switch
once Q is low and the
early start has ended} 2480 1820 0 0 0.2 0.2 {}
T {three in series, 7.5u each: the switch
conducts only once g_a is below about
0.2 V, so g_a must get there within a
fraction of the 200 ps charge window
(3u left 68 ps at ss_cold, code 0)} 2200 2450 0 0 0.2 0.2 {}
T {drives the dummies of the charge
switches; its weak 1u PMOS lets the
dummy's kick land after the switch
has closed, which lifts the charge
ratio of the whole oscillator} 2860 2240 0 0 0.2 0.2 {}
T {PHASES OF RAMP A} 140 2680 0 0 0.3 0.3 {}
T {r_a = NOT(Q.PDB + GAB + S.RN): set only once g_a is high, released as soon as S fires (ramp b at vref) or at pd release} 560 2730 0 0 0.2 0.2 {}
T {S.RN branch drops r_a fast, which starts the release ahead of the Q edge} 560 2770 0 0 0.2 0.2 {}
T {phase lines to the timing stage, about 40 um each} 560 2810 0 0 0.2 0.2 {}
T {g_a = NOT[(Q + S.RN) . RAB . PDB]: S starts ramp a one gate after comparator b fires, without waiting for Q,
and never while R is also high; the switch still closes only after r_a has fallen} 1640 2770 0 0 0.2 0.2 {}
T {EARLY START OF EACH RAMP} 1640 2850 0 0 0.3 0.3 {}
T {S.RN in parallel with Q in the pull-down, and its dual in series with Q in the pull-up} 1640 2900 0 0 0.2 0.2 {}
