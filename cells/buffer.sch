v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} 10 -20 0 0 0.4 0.4 {}
T {buffer: two unity-gain followers, each a cascoded pair into a PMOS mirror} 300 -60 0 0 0.4 0.4 {}
T {Mbl, Mbo: PMOS mirror, gm/ID 15 at L 0.5, 23 uA each, low VSG leaves the cascodes room at 1.08 V} 1900 100 0 0 0.3 0.3 {layer=4}
T {Mbc, Mbg: NMOS cascodes, gm/ID 20 at L 0.5, 23 uA each, own gate line vbc, loop gain over 33 dB} 1900 130 0 0 0.3 0.3 {layer=4}
T {Mbi, Mbf: input and feedback, gm/ID 18 at L 2, 23 uA each, 40 MHz closed loop into 2.3 pF at 85 C} 1900 160 0 0 0.3 0.3 {layer=4}
T {Mbt: tails, gm/ID 18 at L 5, 46 uA each, same density as vbn} 1900 190 0 0 0.3 0.3 {layer=4}
T {Cop, Con: 0.3 pF each, set the common-mode loop crossover near 120 MHz} 1900 220 0 0 0.3 0.3 {layer=4}
T {Mi, Mso, Msm: minimum size; with enable low they put outp and outn at vss, mp and mn at vdd} 1900 250 0 0 0.3 0.3 {layer=4}
T {wire load} 3000 -20 0 0 0.4 0.4 {}
T {layout estimates, left out of LVS} 3000 10 0 0 0.3 0.3 {layer=4}
N 280 60 280 80 {lab=vdd}
N 280 140 280 160 {lab=mp}
N 240 110 240 160 {lab=mp}
N 240 160 280 160 {lab=mp}
N 400 60 400 80 {lab=vdd}
N 400 140 400 160 {lab=mp}
N 360 110 360 160 {lab=mp}
N 360 160 400 160 {lab=mp}
N 280 60 400 60 {lab=vdd}
N 280 160 280 180 {lab=mp}
N 280 240 280 260 {lab=cp}
N 400 160 400 180 {lab=mp}
N 400 240 400 260 {lab=cp}
N 280 160 400 160 {lab=mp}
N 280 260 280 280 {lab=cp}
N 280 340 280 360 {lab=tp}
N 400 260 400 280 {lab=cp}
N 400 340 400 360 {lab=tp}
N 280 260 400 260 {lab=cp}
N 280 360 400 360 {lab=tp}
N 580 60 580 80 {lab=vdd}
N 580 140 580 160 {lab=outp}
N 700 60 700 80 {lab=vdd}
N 700 140 700 160 {lab=outp}
N 580 60 700 60 {lab=vdd}
N 580 160 580 180 {lab=outp}
N 580 240 580 260 {lab=fp}
N 700 160 700 180 {lab=outp}
N 700 240 700 260 {lab=fp}
N 580 160 700 160 {lab=outp}
N 580 260 580 280 {lab=fp}
N 580 340 580 360 {lab=tp}
N 700 260 700 280 {lab=fp}
N 700 340 700 360 {lab=tp}
N 580 260 700 260 {lab=fp}
N 580 360 700 360 {lab=tp}
N 430 460 430 480 {lab=tp}
N 430 540 430 560 {lab=vss}
N 550 460 550 480 {lab=tp}
N 550 540 550 560 {lab=vss}
N 430 460 550 460 {lab=tp}
N 430 560 550 560 {lab=vss}
N 860 270 860 160 {lab=outp}
N 860 330 860 360 {lab=vss}
N 1720 60 1720 80 {lab=vdd}
N 1720 140 1720 160 {lab=mn}
N 1760 110 1760 160 {lab=mn}
N 1760 160 1720 160 {lab=mn}
N 1600 60 1600 80 {lab=vdd}
N 1600 140 1600 160 {lab=mn}
N 1640 110 1640 160 {lab=mn}
N 1640 160 1600 160 {lab=mn}
N 1600 60 1720 60 {lab=vdd}
N 1720 160 1720 180 {lab=mn}
N 1720 240 1720 260 {lab=cn}
N 1600 160 1600 180 {lab=mn}
N 1600 240 1600 260 {lab=cn}
N 1600 160 1720 160 {lab=mn}
N 1720 260 1720 280 {lab=cn}
N 1720 340 1720 360 {lab=tn}
N 1600 260 1600 280 {lab=cn}
N 1600 340 1600 360 {lab=tn}
N 1600 260 1720 260 {lab=cn}
N 1600 360 1720 360 {lab=tn}
N 1420 60 1420 80 {lab=vdd}
N 1420 140 1420 160 {lab=outn}
N 1300 60 1300 80 {lab=vdd}
N 1300 140 1300 160 {lab=outn}
N 1300 60 1420 60 {lab=vdd}
N 1420 160 1420 180 {lab=outn}
N 1420 240 1420 260 {lab=fn}
N 1300 160 1300 180 {lab=outn}
N 1300 240 1300 260 {lab=fn}
N 1300 160 1420 160 {lab=outn}
N 1420 260 1420 280 {lab=fn}
N 1420 340 1420 360 {lab=tn}
N 1300 260 1300 280 {lab=fn}
N 1300 340 1300 360 {lab=tn}
N 1300 260 1420 260 {lab=fn}
N 1300 360 1420 360 {lab=tn}
N 1570 460 1570 480 {lab=tn}
N 1570 540 1570 560 {lab=vss}
N 1450 460 1450 480 {lab=tn}
N 1450 540 1450 560 {lab=vss}
N 1450 460 1570 460 {lab=tn}
N 1450 560 1570 560 {lab=vss}
N 1140 270 1140 160 {lab=outn}
N 1140 330 1140 360 {lab=vss}
N 3060 100 3060 120 {lab=outp}
N 3060 180 3060 200 {lab=vss}
N 3210 100 3210 120 {lab=outn}
N 3210 180 3210 200 {lab=vss}
C {devices/ipin.sym} 40 40 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 80 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 40 120 0 0 {name=p3 lab=fbp}
C {devices/ipin.sym} 40 160 0 0 {name=p4 lab=fbn}
C {devices/opin.sym} 40 200 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 40 240 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} 40 280 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} 40 320 0 0 {name=p8 lab=vbc}
C {devices/iopin.sym} 40 360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 40 400 0 0 {name=p10 lab=vss}
C {devices/ipin.sym} 40 440 0 0 {name=p11 lab=enable}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 110 0 0 {name=Mbl_pa w=25.48u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 110 2 0 {name=l1 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 110 0 0 {name=Mbl_pb w=25.48u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 110 2 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 280 60 0 0 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 210 0 0 {name=Mbc_pa w=18.54u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 210 2 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 240 210 0 0 {name=l5 lab=vbc}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 210 0 0 {name=Mbc_pb w=18.54u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 210 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 360 210 0 0 {name=l7 lab=vbc}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 310 0 0 {name=Mbi_pa w=43.53u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 310 2 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 240 310 0 0 {name=l9 lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 310 0 0 {name=Mbi_pb w=43.53u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 310 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 360 310 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 280 360 0 0 {name=l12 lab=tp}
C {devices/lab_pin.sym} 400 160 2 0 {name=l13 lab=mp}
C {devices/lab_pin.sym} 400 260 2 0 {name=l14 lab=cp}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 110 0 0 {name=Mbo_pa w=25.48u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 110 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 540 110 0 0 {name=l16 lab=mp}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 110 0 0 {name=Mbo_pb w=25.48u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 110 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 660 110 0 0 {name=l18 lab=mp}
C {devices/lab_pin.sym} 580 60 0 0 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 210 0 0 {name=Mbg_pa w=18.54u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 210 2 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 540 210 0 0 {name=l21 lab=vbc}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 210 0 0 {name=Mbg_pb w=18.54u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 210 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 660 210 0 0 {name=l23 lab=vbc}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 310 0 0 {name=Mbf_pa w=43.53u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 310 2 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 540 310 0 0 {name=l25 lab=fbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 310 0 0 {name=Mbf_pb w=43.53u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 310 2 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 660 310 0 0 {name=l27 lab=fbp}
C {devices/lab_pin.sym} 580 360 0 0 {name=l28 lab=tp}
C {devices/lab_pin.sym} 700 160 2 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} 700 260 2 0 {name=l30 lab=fp}
C {sg13g2_pr/sg13_lv_nmos.sym} 410 510 0 0 {name=Mbt_pa w=214.3u l=5u ng=41 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 430 510 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 390 510 0 0 {name=l32 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 510 0 0 {name=Mbt_pb w=214.3u l=5u ng=41 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 550 510 2 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 510 510 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 430 460 0 0 {name=l35 lab=tp}
C {devices/lab_pin.sym} 430 560 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 860 300 0 0 {name=Cop model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 160 2 0 {name=l37 lab=outp}
C {devices/lab_pin.sym} 860 360 2 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 110 0 1 {name=Mbl_na w=25.48u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 110 0 0 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 110 0 1 {name=Mbl_nb w=25.48u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 110 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1720 60 2 0 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 210 0 1 {name=Mbc_na w=18.54u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 210 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1760 210 2 0 {name=l43 lab=vbc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 210 0 1 {name=Mbc_nb w=18.54u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 210 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1640 210 2 0 {name=l45 lab=vbc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 310 0 1 {name=Mbi_na w=43.53u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 310 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1760 310 2 0 {name=l47 lab=inn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 310 0 1 {name=Mbi_nb w=43.53u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1600 310 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1640 310 2 0 {name=l49 lab=inn}
C {devices/lab_pin.sym} 1720 360 2 0 {name=l50 lab=tn}
C {devices/lab_pin.sym} 1600 160 0 0 {name=l51 lab=mn}
C {devices/lab_pin.sym} 1600 260 0 0 {name=l52 lab=cn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 110 0 1 {name=Mbo_na w=25.48u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 110 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1460 110 2 0 {name=l54 lab=mn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 110 0 1 {name=Mbo_nb w=25.48u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 110 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1340 110 2 0 {name=l56 lab=mn}
C {devices/lab_pin.sym} 1420 60 2 0 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 210 0 1 {name=Mbg_na w=18.54u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 210 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1460 210 2 0 {name=l59 lab=vbc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 210 0 1 {name=Mbg_nb w=18.54u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 210 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1340 210 2 0 {name=l61 lab=vbc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 310 0 1 {name=Mbf_na w=43.53u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 310 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1460 310 2 0 {name=l63 lab=fbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 310 0 1 {name=Mbf_nb w=43.53u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 310 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 1340 310 2 0 {name=l65 lab=fbn}
C {devices/lab_pin.sym} 1420 360 2 0 {name=l66 lab=tn}
C {devices/lab_pin.sym} 1300 160 0 0 {name=l67 lab=outn}
C {devices/lab_pin.sym} 1300 260 0 0 {name=l68 lab=fn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 510 0 1 {name=Mbt_na w=214.3u l=5u ng=41 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1570 510 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1610 510 2 0 {name=l70 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 510 0 1 {name=Mbt_nb w=214.3u l=5u ng=41 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1450 510 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1490 510 2 0 {name=l72 lab=vbn}
C {devices/lab_pin.sym} 1570 460 2 0 {name=l73 lab=tn}
C {devices/lab_pin.sym} 1570 560 2 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 300 0 0 {name=Con model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 160 0 0 {name=l75 lab=outn}
C {devices/lab_pin.sym} 1140 360 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 3060 150 0 0 {name=Cw1 value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 3060 100 2 0 {name=l77 lab=outp}
C {devices/lab_pin.sym} 3060 200 2 0 {name=l78 lab=vss}
C {devices/capa.sym} 3210 150 0 0 {name=Cw2 value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 3210 100 2 0 {name=l79 lab=outn}
C {devices/lab_pin.sym} 3210 200 2 0 {name=l80 lab=vss}
T {enable} 260 640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 710 0 0 {name=Mi_p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 680 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 280 710 0 0 {name=l102 lab=enable}
C {devices/lab_pin.sym} 320 710 2 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 320 740 2 0 {name=l104 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 810 0 0 {name=Mi_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 780 0 0 {name=l105 lab=enb}
C {devices/lab_pin.sym} 280 810 0 0 {name=l106 lab=enable}
C {devices/lab_pin.sym} 320 810 2 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 320 840 2 0 {name=l108 lab=vss}
T {clamps} 560 640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 710 0 0 {name=Mso_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 680 0 0 {name=l109 lab=outp}
C {devices/lab_pin.sym} 580 710 0 0 {name=l110 lab=enb}
C {devices/lab_pin.sym} 620 710 2 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 620 740 2 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 840 0 0 {name=Mso_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 810 0 0 {name=l113 lab=outn}
C {devices/lab_pin.sym} 580 840 0 0 {name=l114 lab=enb}
C {devices/lab_pin.sym} 620 840 2 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 620 870 2 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 710 0 0 {name=Msm_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 680 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 780 710 0 0 {name=l118 lab=enable}
C {devices/lab_pin.sym} 820 710 2 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 820 740 2 0 {name=l120 lab=mp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 840 0 0 {name=Msm_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 810 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 780 840 0 0 {name=l122 lab=enable}
C {devices/lab_pin.sym} 820 840 2 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 820 870 2 0 {name=l124 lab=mn}
