v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} 10 -20 0 0 0.4 0.4 {}
T {enable inverter} 240 0 0 0 0.4 0.4 {}
T {minimum size} 240 30 0 0 0.3 0.3 {layer=4}
T {enable switches} 240 290 0 0 0.4 0.4 {}
T {minimum size, pull vbn and vbp off when disabled} 240 320 0 0 0.3 0.3 {layer=4}
T {reference diode} 960 0 0 0 0.4 0.4 {}
T {from iref, gm/ID 18 at L 5, 5 uA each} 960 30 0 0 0.3 0.3 {layer=4}
T {gate line} 960 290 0 0 0.4 0.4 {}
T {Rvbn, 4 squares, about 1.2 kOhm, isolates the diode from the enable switch} 960 320 0 0 0.3 0.3 {layer=4}
T {sink} 960 580 0 0 0.4 0.4 {}
T {copy of Mnr at L 5, 5 uA each, cascoded to the reference VDS} 960 610 0 0 0.3 0.3 {layer=4}
T {load replica} 1980 0 0 0 0.4 0.4 {}
T {gm/ID 14 at L 2, 5 uA each, load density and finger width} 1980 30 0 0 0.3 0.3 {layer=4}
T {cascode drop} 1980 290 0 0 0.4 0.4 {}
T {Rpc 42 kOhm at 5 uA below a copy of Mpc, sets the load VSD} 1980 320 0 0 0.3 0.3 {layer=4}
T {vcm source} 1980 580 0 0 0.4 0.4 {}
T {Mps copies Mpr, Mpsc cascode gm/ID 18 at L 0.5, into vcm} 1980 610 0 0 0.3 0.3 {layer=4}
T {vcm stack} 3300 0 0 0 0.4 0.4 {}
T {Rb puts vcm about 0.2 V above the replica, the tail room} 3300 30 0 0 0.3 0.3 {layer=4}
T {input replica} 3300 430 0 0 0.4 0.4 {}
T {diode at gm/ID 10 and L 3 like Min, 10 uA} 3300 460 0 0 0.3 0.3 {layer=4}
T {vcm decoupling} 3300 720 0 0 0.4 0.4 {}
T {1.8 pF} 3300 750 0 0 0.3 0.3 {layer=4}
T {wire load} 4320 0 0 0 0.4 0.4 {}
T {layout estimates, left out of LVS} 4320 30 0 0 0.3 0.3 {layer=4}
T {reference cascode} 1980 870 0 0 0.4 0.4 {}
T {Mprc copies Mpc at half current and closes the diode, so Mpr sits at the loads' VSD} 1980 900 0 0 0.3 0.3 {layer=4}
T {cascode bias source} 3900 0 0 0 0.4 0.4 {}
T {copy of Mp density, 2.5 uA each} 3900 30 0 0 0.3 0.3 {layer=4}
T {buffer cascode offset} 3900 290 0 0 0.4 0.4 {}
T {Rbc lifts vbbc about 35 mV over vbnc, the buffer's own split} 3900 320 0 0 0.3 0.3 {layer=4}
T {cascode replica} 3900 580 0 0 0.4 0.4 {}
T {diode at gm/ID 22 and L 0.5 like Mnc, 2.5 uA each} 3900 610 0 0 0.3 0.3 {layer=4}
T {input drain level} 3900 870 0 0 0.4 0.4 {}
T {Rnc sets the input pair drains about 0.24 V over their sources} 3900 900 0 0 0.3 0.3 {layer=4}
T {reference cascode diode} 960 870 0 0 0.4 0.4 {}
T {gm/ID 18 at L 1, 5 uA each, sets the sinks' cascode gate} 960 900 0 0 0.3 0.3 {layer=4}
T {sink cascode} 960 1160 0 0 0.4 0.4 {}
T {copy of Mnrc, holds Mn1 at the reference VDS, drains the vbp reference} 960 1190 0 0 0.3 0.3 {layer=4}
T {cascode gate diode} 2580 870 0 0 0.4 0.4 {}
T {copy of Mpc at 5 uA, so vbpc sits one Mpc VSG and Rpc below vdd} 2580 900 0 0 0.3 0.3 {layer=4}
T {cascode gate sink} 2580 1160 0 0 0.4 0.4 {}
T {copy of Mnr, 5 uA} 2580 1190 0 0 0.3 0.3 {layer=4}
N 360 120 360 100 {lab=enb}
N 360 180 360 200 {lab=vss}
N 320 150 300 150 {lab=enable}
N 360 150 450 150 {lab=vss}
N 660 120 660 100 {lab=vdd}
N 660 180 660 200 {lab=enb}
N 620 150 600 150 {lab=enable}
N 660 150 750 150 {lab=vdd}
N 360 410 360 390 {lab=vbn}
N 360 470 360 490 {lab=vss}
N 320 440 300 440 {lab=enb}
N 360 440 450 440 {lab=vss}
N 660 410 660 390 {lab=vdd}
N 660 470 660 490 {lab=vbp}
N 620 440 600 440 {lab=enable}
N 660 440 750 440 {lab=vdd}
N 1080 120 1080 100 {lab=nr}
N 1080 180 1080 200 {lab=vss}
N 1040 150 1020 150 {lab=nr}
N 1080 150 1170 150 {lab=vss}
N 1380 120 1380 100 {lab=nr}
N 1380 180 1380 200 {lab=vss}
N 1340 150 1320 150 {lab=nr}
N 1380 150 1470 150 {lab=vss}
N 1060 410 1060 390 {lab=nr}
N 1060 470 1060 490 {lab=vbn}
N 1080 700 1080 680 {lab=n1}
N 1080 760 1080 780 {lab=vss}
N 1040 730 1020 730 {lab=vbn}
N 1080 730 1170 730 {lab=vss}
N 1380 700 1380 680 {lab=n1}
N 1380 760 1380 780 {lab=vss}
N 1340 730 1320 730 {lab=vbn}
N 1380 730 1470 730 {lab=vss}
N 2100 120 2100 100 {lab=vdd}
N 2100 180 2100 200 {lab=pr}
N 2060 150 2040 150 {lab=vbp}
N 2100 150 2190 150 {lab=vdd}
N 2400 120 2400 100 {lab=vdd}
N 2400 180 2400 200 {lab=pr}
N 2360 150 2340 150 {lab=vbp}
N 2400 150 2490 150 {lab=vdd}
N 2080 410 2080 390 {lab=pb}
N 2080 470 2080 490 {lab=vbpc}
N 2100 700 2100 680 {lab=vdd}
N 2100 760 2100 780 {lab=s2}
N 2060 730 2040 730 {lab=vbp}
N 2100 730 2190 730 {lab=vdd}
N 2400 700 2400 680 {lab=vdd}
N 2400 760 2400 780 {lab=s2}
N 2360 730 2340 730 {lab=vbp}
N 2400 730 2490 730 {lab=vdd}
N 2700 700 2700 680 {lab=s2}
N 2700 760 2700 780 {lab=vbnc}
N 2660 730 2640 730 {lab=vbpc}
N 2700 730 2790 730 {lab=vdd}
N 3000 700 3000 680 {lab=s2}
N 3000 760 3000 780 {lab=vbnc}
N 2960 730 2940 730 {lab=vbpc}
N 3000 730 3090 730 {lab=vdd}
N 3400 260 3400 240 {lab=vcm}
N 3400 320 3400 340 {lab=q}
N 3420 550 3420 530 {lab=q}
N 3420 610 3420 630 {lab=vss}
N 3380 580 3360 580 {lab=q}
N 3420 580 3510 580 {lab=vss}
N 3400 840 3400 820 {lab=vcm}
N 3400 900 3400 920 {lab=vss}
N 4420 120 4420 100 {lab=vbn}
N 4420 180 4420 200 {lab=vss}
N 4720 120 4720 100 {lab=vbp}
N 4720 180 4720 200 {lab=vss}
N 5020 120 5020 100 {lab=vbnc}
N 5020 180 5020 200 {lab=vss}
N 5320 120 5320 100 {lab=vbpc}
N 5320 180 5320 200 {lab=vss}
N 2100 980 2100 960 {lab=pr}
N 2100 1040 2100 1060 {lab=vbp}
N 2060 1010 2040 1010 {lab=vbpc}
N 2100 1010 2190 1010 {lab=vdd}
N 2400 980 2400 960 {lab=pr}
N 2400 1040 2400 1060 {lab=vbp}
N 2360 1010 2340 1010 {lab=vbpc}
N 2400 1010 2490 1010 {lab=vdd}
N 4020 120 4020 100 {lab=vdd}
N 4020 180 4020 200 {lab=vbbc}
N 3980 150 3960 150 {lab=vbp}
N 4020 150 4110 150 {lab=vdd}
N 4320 120 4320 100 {lab=vdd}
N 4320 180 4320 200 {lab=vbbc}
N 4280 150 4260 150 {lab=vbp}
N 4320 150 4410 150 {lab=vdd}
N 4000 410 4000 390 {lab=vbbc}
N 4000 470 4000 490 {lab=vbnc}
N 4020 700 4020 680 {lab=vbnc}
N 4020 760 4020 780 {lab=rn}
N 3980 730 3960 730 {lab=vbnc}
N 4020 730 4110 730 {lab=vss}
N 4320 700 4320 680 {lab=vbnc}
N 4320 760 4320 780 {lab=rn}
N 4280 730 4260 730 {lab=vbnc}
N 4320 730 4410 730 {lab=vss}
N 4000 990 4000 970 {lab=rn}
N 4000 1050 4000 1070 {lab=vss}
N 5620 120 5620 100 {lab=vbbc}
N 5620 180 5620 200 {lab=vss}
N 1080 980 1080 960 {lab=iref}
N 1080 1040 1080 1060 {lab=nr}
N 1040 1010 1020 1010 {lab=iref}
N 1080 1010 1170 1010 {lab=vss}
N 1380 980 1380 960 {lab=iref}
N 1380 1040 1380 1060 {lab=nr}
N 1340 1010 1320 1010 {lab=iref}
N 1380 1010 1470 1010 {lab=vss}
N 1080 1270 1080 1250 {lab=vbp}
N 1080 1330 1080 1350 {lab=n1}
N 1040 1300 1020 1300 {lab=iref}
N 1080 1300 1170 1300 {lab=vss}
N 1380 1270 1380 1250 {lab=vbp}
N 1380 1330 1380 1350 {lab=n1}
N 1340 1300 1320 1300 {lab=iref}
N 1380 1300 1470 1300 {lab=vss}
N 2700 980 2700 960 {lab=vdd}
N 2700 1040 2700 1060 {lab=pb}
N 2660 1010 2640 1010 {lab=pb}
N 2700 1010 2790 1010 {lab=vdd}
N 2700 1270 2700 1250 {lab=vbpc}
N 2700 1330 2700 1350 {lab=vss}
N 2660 1300 2640 1300 {lab=vbn}
N 2700 1300 2790 1300 {lab=vss}
C {devices/ipin.sym} 100 40 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} 100 80 0 0 {name=p2 lab=enable}
C {devices/opin.sym} 40 120 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} 40 160 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} 40 200 0 0 {name=p5 lab=vbnc}
C {devices/opin.sym} 40 240 0 0 {name=p6 lab=vbp}
C {devices/opin.sym} 40 280 0 0 {name=p7 lab=vbpc}
C {devices/iopin.sym} 40 320 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 40 360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 150 0 0 {name=Mi_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 100 2 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 360 200 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 300 150 0 0 {name=l12 lab=enable}
C {devices/lab_pin.sym} 450 150 2 0 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 150 0 0 {name=Mi_p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 100 2 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 660 200 2 0 {name=l15 lab=enb}
C {devices/lab_pin.sym} 600 150 0 0 {name=l16 lab=enable}
C {devices/lab_pin.sym} 750 150 2 0 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 440 0 0 {name=Men w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 390 2 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 360 490 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 300 440 0 0 {name=l20 lab=enb}
C {devices/lab_pin.sym} 450 440 2 0 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 440 0 0 {name=Mep w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 390 2 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 660 490 2 0 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 600 440 0 0 {name=l24 lab=enable}
C {devices/lab_pin.sym} 750 440 2 0 {name=l25 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 150 0 0 {name=Mnr_a w=23.292u l=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 100 2 0 {name=l26 lab=nr}
C {devices/lab_pin.sym} 1080 200 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l28 lab=nr}
C {devices/lab_pin.sym} 1170 150 2 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 150 0 0 {name=Mnr_b w=23.292u l=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 100 2 0 {name=l30 lab=nr}
C {devices/lab_pin.sym} 1380 200 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1320 150 0 0 {name=l32 lab=nr}
C {devices/lab_pin.sym} 1470 150 2 0 {name=l33 lab=vss}
C {sg13g2_pr/rppd.sym} 1060 440 0 0 {name=Rvbn w=0.5e-6 l=2e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 390 2 0 {name=l34 lab=nr}
C {devices/lab_pin.sym} 1060 490 2 0 {name=l35 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 730 0 0 {name=Mn1_a w=23.292u l=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 680 2 0 {name=l36 lab=n1}
C {devices/lab_pin.sym} 1080 780 2 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 1170 730 2 0 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 730 0 0 {name=Mn1_b w=23.292u l=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 680 2 0 {name=l40 lab=n1}
C {devices/lab_pin.sym} 1380 780 2 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 1470 730 2 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 150 0 0 {name=Mpr_a w=17.843u l=2u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 100 2 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 2100 200 2 0 {name=l45 lab=pr}
C {devices/lab_pin.sym} 2040 150 0 0 {name=l46 lab=vbp}
C {devices/lab_pin.sym} 2190 150 2 0 {name=l47 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 150 0 0 {name=Mpr_b w=17.843u l=2u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 100 2 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 2400 200 2 0 {name=l49 lab=pr}
C {devices/lab_pin.sym} 2340 150 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 2490 150 2 0 {name=l51 lab=vdd}
C {sg13g2_pr/rppd.sym} 2080 440 0 0 {name=Rpc w=0.5e-6 l=80.8e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 390 2 0 {name=l52 lab=pb}
C {devices/lab_pin.sym} 2080 490 2 0 {name=l53 lab=vbpc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 730 0 0 {name=Mps_a w=17.843u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 680 2 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 2100 780 2 0 {name=l55 lab=s2}
C {devices/lab_pin.sym} 2040 730 0 0 {name=l56 lab=vbp}
C {devices/lab_pin.sym} 2190 730 2 0 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 730 0 0 {name=Mps_b w=17.843u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 680 2 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2400 780 2 0 {name=l59 lab=s2}
C {devices/lab_pin.sym} 2340 730 0 0 {name=l60 lab=vbp}
C {devices/lab_pin.sym} 2490 730 2 0 {name=l61 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 730 0 0 {name=Mpsc_a w=9.999u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2700 680 2 0 {name=l62 lab=s2}
C {devices/lab_pin.sym} 2700 780 2 0 {name=l63 lab=vcm}
C {devices/lab_pin.sym} 2640 730 0 0 {name=l64 lab=vbpc}
C {devices/lab_pin.sym} 2790 730 2 0 {name=l65 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 730 0 0 {name=Mpsc_b w=9.999u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3000 680 2 0 {name=l66 lab=s2}
C {devices/lab_pin.sym} 3000 780 2 0 {name=l67 lab=vcm}
C {devices/lab_pin.sym} 2940 730 0 0 {name=l68 lab=vbpc}
C {devices/lab_pin.sym} 3090 730 2 0 {name=l69 lab=vdd}
C {sg13g2_pr/rppd.sym} 3400 290 0 0 {name=Rb w=0.5e-6 l=40e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 240 2 0 {name=l72 lab=vcm}
C {devices/lab_pin.sym} 3400 340 2 0 {name=l73 lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 580 0 0 {name=Mrep w=5.398u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 530 2 0 {name=l74 lab=q}
C {devices/lab_pin.sym} 3420 630 2 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 3360 580 0 0 {name=l76 lab=q}
C {devices/lab_pin.sym} 3510 580 2 0 {name=l77 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3400 870 0 0 {name=Cvcm model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 820 2 0 {name=l82 lab=vcm}
C {devices/lab_pin.sym} 3400 920 2 0 {name=l83 lab=vss}
C {devices/capa.sym} 4420 150 0 0 {name=Cw1 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 4420 100 2 0 {name=l84 lab=vbn}
C {devices/lab_pin.sym} 4420 200 2 0 {name=l85 lab=vss}
C {devices/capa.sym} 4720 150 0 0 {name=Cw2 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 4720 100 2 0 {name=l86 lab=vbp}
C {devices/lab_pin.sym} 4720 200 2 0 {name=l87 lab=vss}
C {devices/capa.sym} 5020 150 0 0 {name=Cw3 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 5020 100 2 0 {name=l88 lab=vbnc}
C {devices/lab_pin.sym} 5020 200 2 0 {name=l89 lab=vss}
C {devices/capa.sym} 5320 150 0 0 {name=Cw4 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 5320 100 2 0 {name=l90 lab=vbpc}
C {devices/lab_pin.sym} 5320 200 2 0 {name=l91 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1010 0 0 {name=Mprc_a w=10.209u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 960 2 0 {name=l901 lab=pr}
C {devices/lab_pin.sym} 2100 1060 2 0 {name=l902 lab=vbp}
C {devices/lab_pin.sym} 2040 1010 0 0 {name=l903 lab=vbpc}
C {devices/lab_pin.sym} 2190 1010 2 0 {name=l904 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 1010 0 0 {name=Mprc_b w=10.209u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2400 960 2 0 {name=l905 lab=pr}
C {devices/lab_pin.sym} 2400 1060 2 0 {name=l906 lab=vbp}
C {devices/lab_pin.sym} 2340 1010 0 0 {name=l907 lab=vbpc}
C {devices/lab_pin.sym} 2490 1010 2 0 {name=l908 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 150 0 0 {name=Mpn_a w=8.921u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 100 2 0 {name=l909 lab=vdd}
C {devices/lab_pin.sym} 4020 200 2 0 {name=l910 lab=vbbc}
C {devices/lab_pin.sym} 3960 150 0 0 {name=l911 lab=vbp}
C {devices/lab_pin.sym} 4110 150 2 0 {name=l912 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 150 0 0 {name=Mpn_b w=8.921u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 100 2 0 {name=l913 lab=vdd}
C {devices/lab_pin.sym} 4320 200 2 0 {name=l914 lab=vbbc}
C {devices/lab_pin.sym} 4260 150 0 0 {name=l915 lab=vbp}
C {devices/lab_pin.sym} 4410 150 2 0 {name=l916 lab=vdd}
C {sg13g2_pr/rppd.sym} 4000 440 0 0 {name=Rbc w=0.5e-6 l=14e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 390 2 0 {name=l917 lab=vbbc}
C {devices/lab_pin.sym} 4000 490 2 0 {name=l918 lab=vbnc}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 730 0 0 {name=Mncr_a w=2.946u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 680 2 0 {name=l919 lab=vbnc}
C {devices/lab_pin.sym} 4020 780 2 0 {name=l920 lab=rn}
C {devices/lab_pin.sym} 3960 730 0 0 {name=l921 lab=vbnc}
C {devices/lab_pin.sym} 4110 730 2 0 {name=l922 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 730 0 0 {name=Mncr_b w=2.946u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4320 680 2 0 {name=l923 lab=vbnc}
C {devices/lab_pin.sym} 4320 780 2 0 {name=l924 lab=rn}
C {devices/lab_pin.sym} 4260 730 0 0 {name=l925 lab=vbnc}
C {devices/lab_pin.sym} 4410 730 2 0 {name=l926 lab=vss}
C {sg13g2_pr/rppd.sym} 4000 1020 0 0 {name=Rnc w=0.5e-6 l=182e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 970 2 0 {name=l927 lab=rn}
C {devices/lab_pin.sym} 4000 1070 2 0 {name=l928 lab=vss}
C {devices/opin.sym} 40 400 0 0 {name=p10 lab=vbbc}
C {devices/capa.sym} 5620 150 0 0 {name=Cw5 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 5620 100 2 0 {name=l929 lab=vbbc}
C {devices/lab_pin.sym} 5620 200 2 0 {name=l930 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1010 0 0 {name=Mnrc_a w=4.96u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 960 2 0 {name=l901 lab=iref}
C {devices/lab_pin.sym} 1080 1060 2 0 {name=l902 lab=nr}
C {devices/lab_pin.sym} 1020 1010 0 0 {name=l903 lab=iref}
C {devices/lab_pin.sym} 1170 1010 2 0 {name=l904 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1010 0 0 {name=Mnrc_b w=4.96u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 960 2 0 {name=l905 lab=iref}
C {devices/lab_pin.sym} 1380 1060 2 0 {name=l906 lab=nr}
C {devices/lab_pin.sym} 1320 1010 0 0 {name=l907 lab=iref}
C {devices/lab_pin.sym} 1470 1010 2 0 {name=l908 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1300 0 0 {name=Mn1c_a w=4.96u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 1250 2 0 {name=l909 lab=vbp}
C {devices/lab_pin.sym} 1080 1350 2 0 {name=l910 lab=n1}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l911 lab=iref}
C {devices/lab_pin.sym} 1170 1300 2 0 {name=l912 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1300 0 0 {name=Mn1c_b w=4.96u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 1250 2 0 {name=l913 lab=vbp}
C {devices/lab_pin.sym} 1380 1350 2 0 {name=l914 lab=n1}
C {devices/lab_pin.sym} 1320 1300 0 0 {name=l915 lab=iref}
C {devices/lab_pin.sym} 1470 1300 2 0 {name=l916 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 1010 0 0 {name=Mpb w=10.209u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2700 960 2 0 {name=l951 lab=vdd}
C {devices/lab_pin.sym} 2700 1060 2 0 {name=l952 lab=pb}
C {devices/lab_pin.sym} 2640 1010 0 0 {name=l953 lab=pb}
C {devices/lab_pin.sym} 2790 1010 2 0 {name=l954 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 1300 0 0 {name=Mn2 w=23.292u l=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2700 1250 2 0 {name=l955 lab=vbpc}
C {devices/lab_pin.sym} 2700 1350 2 0 {name=l956 lab=vss}
C {devices/lab_pin.sym} 2640 1300 0 0 {name=l957 lab=vbn}
C {devices/lab_pin.sym} 2790 1300 2 0 {name=l958 lab=vss}
