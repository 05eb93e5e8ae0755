v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} 10 -20 0 0 0.4 0.4 {}
T {pmos mirror (outp)} 240 0 0 0 0.4 0.4 {}
T {gm/ID 15 at L 0.5, 23 uA each, low VSG leaves the cascodes room at 1.08 V} 240 30 0 0 0.3 0.3 {layer=4}
T {nmos cascodes (outp)} 240 290 0 0 0.4 0.4 {}
T {gm/ID 20 at L 0.5, 23 uA each, own gate line vbc, loop gain over 33 dB} 240 320 0 0 0.3 0.3 {layer=4}
T {input and feedback (outp)} 240 580 0 0 0.4 0.4 {}
T {gm/ID 18 at L 2, 23 uA each, 40 MHz closed loop into 2.3 pF at 85 C} 240 610 0 0 0.3 0.3 {layer=4}
T {tails (outp)} 240 870 0 0 0.4 0.4 {}
T {gm/ID 18 at L 5, 46 uA each, same density as vbn} 240 900 0 0 0.3 0.3 {layer=4}
T {pmos mirror (outn)} 1560 0 0 0 0.4 0.4 {}
T {gm/ID 15 at L 0.5, 23 uA each, low VSG leaves the cascodes room at 1.08 V} 1560 30 0 0 0.3 0.3 {layer=4}
T {nmos cascodes (outn)} 1560 290 0 0 0.4 0.4 {}
T {gm/ID 20 at L 0.5, 23 uA each, own gate line vbc, loop gain over 33 dB} 1560 320 0 0 0.3 0.3 {layer=4}
T {input and feedback (outn)} 1560 580 0 0 0.4 0.4 {}
T {gm/ID 18 at L 2, 23 uA each, 40 MHz closed loop into 2.3 pF at 85 C} 1560 610 0 0 0.3 0.3 {layer=4}
T {tails (outn)} 1560 870 0 0 0.4 0.4 {}
T {gm/ID 18 at L 5, 46 uA each, same density as vbn} 1560 900 0 0 0.3 0.3 {layer=4}
T {output caps} 2880 300 0 0 0.4 0.4 {}
T {0.3 pF each, sets the common-mode loop crossover near 120 MHz} 2880 330 0 0 0.3 0.3 {layer=4}
T {wire load} 2880 0 0 0 0.4 0.4 {}
T {layout estimates, left out of LVS} 2880 30 0 0 0.3 0.3 {layer=4}
N 360 120 360 100 {lab=vdd}
N 360 180 360 200 {lab=mp}
N 320 150 300 150 {lab=mp}
N 360 150 450 150 {lab=vdd}
N 660 120 660 100 {lab=vdd}
N 660 180 660 200 {lab=mp}
N 620 150 600 150 {lab=mp}
N 660 150 750 150 {lab=vdd}
N 960 120 960 100 {lab=vdd}
N 960 180 960 200 {lab=outp}
N 920 150 900 150 {lab=mp}
N 960 150 1050 150 {lab=vdd}
N 1260 120 1260 100 {lab=vdd}
N 1260 180 1260 200 {lab=outp}
N 1220 150 1200 150 {lab=mp}
N 1260 150 1350 150 {lab=vdd}
N 360 410 360 390 {lab=mp}
N 360 470 360 490 {lab=cp}
N 320 440 300 440 {lab=vbc}
N 360 440 450 440 {lab=vss}
N 660 410 660 390 {lab=mp}
N 660 470 660 490 {lab=cp}
N 620 440 600 440 {lab=vbc}
N 660 440 750 440 {lab=vss}
N 960 410 960 390 {lab=outp}
N 960 470 960 490 {lab=fp}
N 920 440 900 440 {lab=vbc}
N 960 440 1050 440 {lab=vss}
N 1260 410 1260 390 {lab=outp}
N 1260 470 1260 490 {lab=fp}
N 1220 440 1200 440 {lab=vbc}
N 1260 440 1350 440 {lab=vss}
N 360 700 360 680 {lab=cp}
N 360 760 360 780 {lab=tp}
N 320 730 300 730 {lab=inp}
N 360 730 450 730 {lab=vss}
N 660 700 660 680 {lab=cp}
N 660 760 660 780 {lab=tp}
N 620 730 600 730 {lab=inp}
N 660 730 750 730 {lab=vss}
N 960 700 960 680 {lab=fp}
N 960 760 960 780 {lab=tp}
N 920 730 900 730 {lab=outp}
N 960 730 1050 730 {lab=vss}
N 1260 700 1260 680 {lab=fp}
N 1260 760 1260 780 {lab=tp}
N 1220 730 1200 730 {lab=outp}
N 1260 730 1350 730 {lab=vss}
N 360 990 360 970 {lab=tp}
N 360 1050 360 1070 {lab=vss}
N 320 1020 300 1020 {lab=vbn}
N 360 1020 450 1020 {lab=vss}
N 660 990 660 970 {lab=tp}
N 660 1050 660 1070 {lab=vss}
N 620 1020 600 1020 {lab=vbn}
N 660 1020 750 1020 {lab=vss}
N 1680 120 1680 100 {lab=vdd}
N 1680 180 1680 200 {lab=mn}
N 1640 150 1620 150 {lab=mn}
N 1680 150 1770 150 {lab=vdd}
N 1980 120 1980 100 {lab=vdd}
N 1980 180 1980 200 {lab=mn}
N 1940 150 1920 150 {lab=mn}
N 1980 150 2070 150 {lab=vdd}
N 2280 120 2280 100 {lab=vdd}
N 2280 180 2280 200 {lab=outn}
N 2240 150 2220 150 {lab=mn}
N 2280 150 2370 150 {lab=vdd}
N 2580 120 2580 100 {lab=vdd}
N 2580 180 2580 200 {lab=outn}
N 2540 150 2520 150 {lab=mn}
N 2580 150 2670 150 {lab=vdd}
N 1680 410 1680 390 {lab=mn}
N 1680 470 1680 490 {lab=cn}
N 1640 440 1620 440 {lab=vbc}
N 1680 440 1770 440 {lab=vss}
N 1980 410 1980 390 {lab=mn}
N 1980 470 1980 490 {lab=cn}
N 1940 440 1920 440 {lab=vbc}
N 1980 440 2070 440 {lab=vss}
N 2280 410 2280 390 {lab=outn}
N 2280 470 2280 490 {lab=fn}
N 2240 440 2220 440 {lab=vbc}
N 2280 440 2370 440 {lab=vss}
N 2580 410 2580 390 {lab=outn}
N 2580 470 2580 490 {lab=fn}
N 2540 440 2520 440 {lab=vbc}
N 2580 440 2670 440 {lab=vss}
N 1680 700 1680 680 {lab=cn}
N 1680 760 1680 780 {lab=tn}
N 1640 730 1620 730 {lab=inn}
N 1680 730 1770 730 {lab=vss}
N 1980 700 1980 680 {lab=cn}
N 1980 760 1980 780 {lab=tn}
N 1940 730 1920 730 {lab=inn}
N 1980 730 2070 730 {lab=vss}
N 2280 700 2280 680 {lab=fn}
N 2280 760 2280 780 {lab=tn}
N 2240 730 2220 730 {lab=outn}
N 2280 730 2370 730 {lab=vss}
N 2580 700 2580 680 {lab=fn}
N 2580 760 2580 780 {lab=tn}
N 2540 730 2520 730 {lab=outn}
N 2580 730 2670 730 {lab=vss}
N 1680 990 1680 970 {lab=tn}
N 1680 1050 1680 1070 {lab=vss}
N 1640 1020 1620 1020 {lab=vbn}
N 1680 1020 1770 1020 {lab=vss}
N 1980 990 1980 970 {lab=tn}
N 1980 1050 1980 1070 {lab=vss}
N 1940 1020 1920 1020 {lab=vbn}
N 1980 1020 2070 1020 {lab=vss}
N 2980 120 2980 100 {lab=outp}
N 2980 180 2980 200 {lab=vss}
N 3280 120 3280 100 {lab=outn}
N 3280 180 3280 200 {lab=vss}
N 2980 420 2980 400 {lab=outp}
N 2980 480 2980 500 {lab=vss}
N 3280 420 3280 400 {lab=outn}
N 3280 480 3280 500 {lab=vss}
C {devices/ipin.sym} 100 40 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 100 80 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 100 120 0 0 {name=p9 lab=fbp}
C {devices/ipin.sym} 100 160 0 0 {name=p10 lab=fbn}
C {devices/opin.sym} 40 200 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 40 240 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 100 280 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} 100 320 0 0 {name=p6 lab=vbc}
C {devices/iopin.sym} 40 360 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 40 400 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 150 0 0 {name=Mbl_pa w=25.48u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 360 100 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 360 200 2 0 {name=l10 lab=mp}
C {devices/lab_pin.sym} 300 150 0 0 {name=l11 lab=mp}
C {devices/lab_pin.sym} 450 150 2 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 150 0 0 {name=Mbl_pb w=25.48u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 100 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 660 200 2 0 {name=l14 lab=mp}
C {devices/lab_pin.sym} 600 150 0 0 {name=l15 lab=mp}
C {devices/lab_pin.sym} 750 150 2 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 150 0 0 {name=Mbo_pa w=25.48u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 100 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 960 200 2 0 {name=l18 lab=outp}
C {devices/lab_pin.sym} 900 150 0 0 {name=l19 lab=mp}
C {devices/lab_pin.sym} 1050 150 2 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 150 0 0 {name=Mbo_pb w=25.48u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 100 2 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1260 200 2 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} 1200 150 0 0 {name=l23 lab=mp}
C {devices/lab_pin.sym} 1350 150 2 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 440 0 0 {name=Mbc_pa w=18.54u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 390 2 0 {name=l25 lab=mp}
C {devices/lab_pin.sym} 360 490 2 0 {name=l26 lab=cp}
C {devices/lab_pin.sym} 300 440 0 0 {name=l27 lab=vbc}
C {devices/lab_pin.sym} 450 440 2 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=Mbc_pb w=18.54u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 390 2 0 {name=l29 lab=mp}
C {devices/lab_pin.sym} 660 490 2 0 {name=l30 lab=cp}
C {devices/lab_pin.sym} 600 440 0 0 {name=l31 lab=vbc}
C {devices/lab_pin.sym} 750 440 2 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 440 0 0 {name=Mbg_pa w=18.54u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 390 2 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} 960 490 2 0 {name=l34 lab=fp}
C {devices/lab_pin.sym} 900 440 0 0 {name=l35 lab=vbc}
C {devices/lab_pin.sym} 1050 440 2 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 440 0 0 {name=Mbg_pb w=18.54u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 390 2 0 {name=l37 lab=outp}
C {devices/lab_pin.sym} 1260 490 2 0 {name=l38 lab=fp}
C {devices/lab_pin.sym} 1200 440 0 0 {name=l39 lab=vbc}
C {devices/lab_pin.sym} 1350 440 2 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 730 0 0 {name=Mbi_pa w=43.53u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 680 2 0 {name=l41 lab=cp}
C {devices/lab_pin.sym} 360 780 2 0 {name=l42 lab=tp}
C {devices/lab_pin.sym} 300 730 0 0 {name=l43 lab=inp}
C {devices/lab_pin.sym} 450 730 2 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 730 0 0 {name=Mbi_pb w=43.53u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 680 2 0 {name=l45 lab=cp}
C {devices/lab_pin.sym} 660 780 2 0 {name=l46 lab=tp}
C {devices/lab_pin.sym} 600 730 0 0 {name=l47 lab=inp}
C {devices/lab_pin.sym} 750 730 2 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 730 0 0 {name=Mbf_pa w=43.53u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 680 2 0 {name=l49 lab=fp}
C {devices/lab_pin.sym} 960 780 2 0 {name=l50 lab=tp}
C {devices/lab_pin.sym} 900 730 0 0 {name=l51 lab=fbp}
C {devices/lab_pin.sym} 1050 730 2 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 730 0 0 {name=Mbf_pb w=43.53u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 680 2 0 {name=l53 lab=fp}
C {devices/lab_pin.sym} 1260 780 2 0 {name=l54 lab=tp}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l55 lab=fbp}
C {devices/lab_pin.sym} 1350 730 2 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1020 0 0 {name=Mbt_pa w=214.3u l=5u ng=41 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 970 2 0 {name=l57 lab=tp}
C {devices/lab_pin.sym} 360 1070 2 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 300 1020 0 0 {name=l59 lab=vbn}
C {devices/lab_pin.sym} 450 1020 2 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1020 0 0 {name=Mbt_pb w=214.3u l=5u ng=41 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 970 2 0 {name=l61 lab=tp}
C {devices/lab_pin.sym} 660 1070 2 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 600 1020 0 0 {name=l63 lab=vbn}
C {devices/lab_pin.sym} 750 1020 2 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 150 0 0 {name=Mbl_na w=25.48u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 100 2 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1680 200 2 0 {name=l66 lab=mn}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l67 lab=mn}
C {devices/lab_pin.sym} 1770 150 2 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 150 0 0 {name=Mbl_nb w=25.48u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 100 2 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1980 200 2 0 {name=l70 lab=mn}
C {devices/lab_pin.sym} 1920 150 0 0 {name=l71 lab=mn}
C {devices/lab_pin.sym} 2070 150 2 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 150 0 0 {name=Mbo_na w=25.48u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 100 2 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2280 200 2 0 {name=l74 lab=outn}
C {devices/lab_pin.sym} 2220 150 0 0 {name=l75 lab=mn}
C {devices/lab_pin.sym} 2370 150 2 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 150 0 0 {name=Mbo_nb w=25.48u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 100 2 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2580 200 2 0 {name=l78 lab=outn}
C {devices/lab_pin.sym} 2520 150 0 0 {name=l79 lab=mn}
C {devices/lab_pin.sym} 2670 150 2 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 440 0 0 {name=Mbc_na w=18.54u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 390 2 0 {name=l81 lab=mn}
C {devices/lab_pin.sym} 1680 490 2 0 {name=l82 lab=cn}
C {devices/lab_pin.sym} 1620 440 0 0 {name=l83 lab=vbc}
C {devices/lab_pin.sym} 1770 440 2 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 440 0 0 {name=Mbc_nb w=18.54u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 390 2 0 {name=l85 lab=mn}
C {devices/lab_pin.sym} 1980 490 2 0 {name=l86 lab=cn}
C {devices/lab_pin.sym} 1920 440 0 0 {name=l87 lab=vbc}
C {devices/lab_pin.sym} 2070 440 2 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 440 0 0 {name=Mbg_na w=18.54u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 390 2 0 {name=l89 lab=outn}
C {devices/lab_pin.sym} 2280 490 2 0 {name=l90 lab=fn}
C {devices/lab_pin.sym} 2220 440 0 0 {name=l91 lab=vbc}
C {devices/lab_pin.sym} 2370 440 2 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 440 0 0 {name=Mbg_nb w=18.54u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 390 2 0 {name=l93 lab=outn}
C {devices/lab_pin.sym} 2580 490 2 0 {name=l94 lab=fn}
C {devices/lab_pin.sym} 2520 440 0 0 {name=l95 lab=vbc}
C {devices/lab_pin.sym} 2670 440 2 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 730 0 0 {name=Mbi_na w=43.53u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 680 2 0 {name=l97 lab=cn}
C {devices/lab_pin.sym} 1680 780 2 0 {name=l98 lab=tn}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l99 lab=inn}
C {devices/lab_pin.sym} 1770 730 2 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 730 0 0 {name=Mbi_nb w=43.53u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 680 2 0 {name=l101 lab=cn}
C {devices/lab_pin.sym} 1980 780 2 0 {name=l102 lab=tn}
C {devices/lab_pin.sym} 1920 730 0 0 {name=l103 lab=inn}
C {devices/lab_pin.sym} 2070 730 2 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 730 0 0 {name=Mbf_na w=43.53u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 680 2 0 {name=l105 lab=fn}
C {devices/lab_pin.sym} 2280 780 2 0 {name=l106 lab=tn}
C {devices/lab_pin.sym} 2220 730 0 0 {name=l107 lab=fbn}
C {devices/lab_pin.sym} 2370 730 2 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 730 0 0 {name=Mbf_nb w=43.53u l=2u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 680 2 0 {name=l109 lab=fn}
C {devices/lab_pin.sym} 2580 780 2 0 {name=l110 lab=tn}
C {devices/lab_pin.sym} 2520 730 0 0 {name=l111 lab=fbn}
C {devices/lab_pin.sym} 2670 730 2 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1020 0 0 {name=Mbt_na w=214.3u l=5u ng=41 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 970 2 0 {name=l113 lab=tn}
C {devices/lab_pin.sym} 1680 1070 2 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1620 1020 0 0 {name=l115 lab=vbn}
C {devices/lab_pin.sym} 1770 1020 2 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1020 0 0 {name=Mbt_nb w=214.3u l=5u ng=41 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 970 2 0 {name=l117 lab=tn}
C {devices/lab_pin.sym} 1980 1070 2 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1920 1020 0 0 {name=l119 lab=vbn}
C {devices/lab_pin.sym} 2070 1020 2 0 {name=l120 lab=vss}
C {devices/capa.sym} 2980 150 0 0 {name=Cw1 value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 2980 100 2 0 {name=l121 lab=outp}
C {devices/lab_pin.sym} 2980 200 2 0 {name=l122 lab=vss}
C {devices/capa.sym} 3280 150 0 0 {name=Cw2 value=10f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 3280 100 2 0 {name=l123 lab=outn}
C {devices/lab_pin.sym} 3280 200 2 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2980 450 0 0 {name=Cop model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2980 400 2 0 {name=l125 lab=outp}
C {devices/lab_pin.sym} 2980 500 2 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3280 450 0 0 {name=Con model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3280 400 2 0 {name=l127 lab=outn}
C {devices/lab_pin.sym} 3280 500 2 0 {name=l128 lab=vss}
