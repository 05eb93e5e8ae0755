v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} 10 -20 0 0 0.4 0.4 {}
T {input pair} 240 0 0 0 0.4 0.4 {}
T {gm/ID 10 at L 3, 10 uA each, 17 um2 each, Vgs room for the cascode} 240 30 0 0 0.3 0.3 {layer=4}
T {degeneration} 240 290 0 0 0.4 0.4 {}
T {Rs 15.2 kOhm in two halves, k = gm Rs/2 = 1.5, Gm 80 uS} 240 320 0 0 0.3 0.3 {layer=4}
T {tails} 240 720 0 0 0.4 0.4 {}
T {gm/ID 18 at L 5, 10 uA each, 234 um2 each for the tail offset term} 240 750 0 0 0.3 0.3 {layer=4}
T {fixed loads} 1560 0 0 0 0.4 0.4 {}
T {gm/ID 14 at L 2, 6 uA each, 60% of the load} 1560 30 0 0 0.3 0.3 {layer=4}
T {cmfb loads} 1560 290 0 0 0.4 0.4 {}
T {gm/ID 14 at L 2, 4 uA each, 40% of the load, cmfb Md2 mirrored 8:3} 1560 320 0 0 0.3 0.3 {layer=4}
T {pmos cascodes} 1560 580 0 0 0.4 0.4 {}
T {gm/ID 18 at L 0.5, 10 uA each} 1560 610 0 0 0.3 0.3 {layer=4}
T {nmos cascodes} 1560 870 0 0 0.4 0.4 {}
T {gm/ID 22 at L 0.5, 10 uA each, keeps gx small} 1560 900 0 0 0.3 0.3 {layer=4}
T {wire load} 2880 0 0 0 0.4 0.4 {}
T {layout estimates, left out of LVS} 2880 30 0 0 0.3 0.3 {layer=4}
N 360 120 360 100 {lab=dn}
N 360 180 360 200 {lab=sp}
N 320 150 300 150 {lab=inp}
N 360 150 450 150 {lab=vss}
N 660 120 660 100 {lab=dn}
N 660 180 660 200 {lab=sp}
N 620 150 600 150 {lab=inp}
N 660 150 750 150 {lab=vss}
N 960 120 960 100 {lab=dp}
N 960 180 960 200 {lab=sn}
N 920 150 900 150 {lab=inn}
N 960 150 1050 150 {lab=vss}
N 1260 120 1260 100 {lab=dp}
N 1260 180 1260 200 {lab=sn}
N 1220 150 1200 150 {lab=inn}
N 1260 150 1350 150 {lab=vss}
N 340 410 340 390 {lab=sp}
N 340 470 340 490 {lab=rsm}
N 340 550 340 530 {lab=rsm}
N 340 610 340 630 {lab=sn}
N 360 840 360 820 {lab=sp}
N 360 900 360 920 {lab=vss}
N 320 870 300 870 {lab=vbn}
N 360 870 450 870 {lab=vss}
N 660 840 660 820 {lab=sp}
N 660 900 660 920 {lab=vss}
N 620 870 600 870 {lab=vbn}
N 660 870 750 870 {lab=vss}
N 960 840 960 820 {lab=sn}
N 960 900 960 920 {lab=vss}
N 920 870 900 870 {lab=vbn}
N 960 870 1050 870 {lab=vss}
N 1260 840 1260 820 {lab=sn}
N 1260 900 1260 920 {lab=vss}
N 1220 870 1200 870 {lab=vbn}
N 1260 870 1350 870 {lab=vss}
N 1680 120 1680 100 {lab=vdd}
N 1680 180 1680 200 {lab=un}
N 1640 150 1620 150 {lab=vbp}
N 1680 150 1770 150 {lab=vdd}
N 1980 120 1980 100 {lab=vdd}
N 1980 180 1980 200 {lab=un}
N 1940 150 1920 150 {lab=vbp}
N 1980 150 2070 150 {lab=vdd}
N 2280 120 2280 100 {lab=vdd}
N 2280 180 2280 200 {lab=up}
N 2240 150 2220 150 {lab=vbp}
N 2280 150 2370 150 {lab=vdd}
N 2580 120 2580 100 {lab=vdd}
N 2580 180 2580 200 {lab=up}
N 2540 150 2520 150 {lab=vbp}
N 2580 150 2670 150 {lab=vdd}
N 1680 410 1680 390 {lab=vdd}
N 1680 470 1680 490 {lab=un}
N 1640 440 1620 440 {lab=vcmfb}
N 1680 440 1770 440 {lab=vdd}
N 1980 410 1980 390 {lab=vdd}
N 1980 470 1980 490 {lab=un}
N 1940 440 1920 440 {lab=vcmfb}
N 1980 440 2070 440 {lab=vdd}
N 2280 410 2280 390 {lab=vdd}
N 2280 470 2280 490 {lab=up}
N 2240 440 2220 440 {lab=vcmfb}
N 2280 440 2370 440 {lab=vdd}
N 2580 410 2580 390 {lab=vdd}
N 2580 470 2580 490 {lab=up}
N 2540 440 2520 440 {lab=vcmfb}
N 2580 440 2670 440 {lab=vdd}
N 1680 700 1680 680 {lab=un}
N 1680 760 1680 780 {lab=outn}
N 1640 730 1620 730 {lab=vbpc}
N 1680 730 1770 730 {lab=vdd}
N 1980 700 1980 680 {lab=un}
N 1980 760 1980 780 {lab=outn}
N 1940 730 1920 730 {lab=vbpc}
N 1980 730 2070 730 {lab=vdd}
N 2280 700 2280 680 {lab=up}
N 2280 760 2280 780 {lab=outp}
N 2240 730 2220 730 {lab=vbpc}
N 2280 730 2370 730 {lab=vdd}
N 2580 700 2580 680 {lab=up}
N 2580 760 2580 780 {lab=outp}
N 2540 730 2520 730 {lab=vbpc}
N 2580 730 2670 730 {lab=vdd}
N 1680 990 1680 970 {lab=outn}
N 1680 1050 1680 1070 {lab=dn}
N 1640 1020 1620 1020 {lab=vbnc}
N 1680 1020 1770 1020 {lab=vss}
N 1980 990 1980 970 {lab=outn}
N 1980 1050 1980 1070 {lab=dn}
N 1940 1020 1920 1020 {lab=vbnc}
N 1980 1020 2070 1020 {lab=vss}
N 2280 990 2280 970 {lab=outp}
N 2280 1050 2280 1070 {lab=dp}
N 2240 1020 2220 1020 {lab=vbnc}
N 2280 1020 2370 1020 {lab=vss}
N 2580 990 2580 970 {lab=outp}
N 2580 1050 2580 1070 {lab=dp}
N 2540 1020 2520 1020 {lab=vbnc}
N 2580 1020 2670 1020 {lab=vss}
N 2980 120 2980 100 {lab=outp}
N 2980 180 2980 200 {lab=vss}
N 3280 120 3280 100 {lab=outn}
N 3280 180 3280 200 {lab=vss}
N 3580 120 3580 100 {lab=sp}
N 3580 180 3580 200 {lab=vss}
N 3880 120 3880 100 {lab=sn}
N 3880 180 3880 200 {lab=vss}
C {devices/ipin.sym} 100 40 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 100 80 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 40 120 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 40 160 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 100 200 0 0 {name=p5 lab=vcmfb}
C {devices/ipin.sym} 100 240 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} 100 280 0 0 {name=p7 lab=vbnc}
C {devices/ipin.sym} 100 320 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} 100 360 0 0 {name=p9 lab=vbpc}
C {devices/iopin.sym} 40 400 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 40 440 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 150 0 0 {name=Min_pa w=5.415u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 100 2 0 {name=l12 lab=dn}
C {devices/lab_pin.sym} 360 200 2 0 {name=l13 lab=sp}
C {devices/lab_pin.sym} 300 150 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 450 150 2 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 150 0 0 {name=Min_pb w=5.415u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 100 2 0 {name=l16 lab=dn}
C {devices/lab_pin.sym} 660 200 2 0 {name=l17 lab=sp}
C {devices/lab_pin.sym} 600 150 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 750 150 2 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 150 0 0 {name=Min_na w=5.415u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 100 2 0 {name=l20 lab=dp}
C {devices/lab_pin.sym} 960 200 2 0 {name=l21 lab=sn}
C {devices/lab_pin.sym} 900 150 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 1050 150 2 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 150 0 0 {name=Min_nb w=5.415u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 100 2 0 {name=l24 lab=dp}
C {devices/lab_pin.sym} 1260 200 2 0 {name=l25 lab=sn}
C {devices/lab_pin.sym} 1200 150 0 0 {name=l26 lab=inn}
C {devices/lab_pin.sym} 1350 150 2 0 {name=l27 lab=vss}
C {sg13g2_pr/rppd.sym} 340 440 0 0 {name=Rs_a w=0.5e-6 l=14.58e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 390 2 0 {name=l28 lab=sp}
C {devices/lab_pin.sym} 340 490 2 0 {name=l29 lab=rsm}
C {sg13g2_pr/rppd.sym} 340 580 0 0 {name=Rs_b w=0.5e-6 l=14.58e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 530 2 0 {name=l30 lab=rsm}
C {devices/lab_pin.sym} 340 630 2 0 {name=l31 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 870 0 0 {name=Mt_pa w=46.776u l=5u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 820 2 0 {name=l32 lab=sp}
C {devices/lab_pin.sym} 360 920 2 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 300 870 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 450 870 2 0 {name=l35 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 870 0 0 {name=Mt_pb w=46.776u l=5u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 820 2 0 {name=l36 lab=sp}
C {devices/lab_pin.sym} 660 920 2 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 600 870 0 0 {name=l38 lab=vbn}
C {devices/lab_pin.sym} 750 870 2 0 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 870 0 0 {name=Mt_na w=46.776u l=5u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 820 2 0 {name=l40 lab=sn}
C {devices/lab_pin.sym} 960 920 2 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 900 870 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 1050 870 2 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 870 0 0 {name=Mt_nb w=46.776u l=5u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 820 2 0 {name=l44 lab=sn}
C {devices/lab_pin.sym} 1260 920 2 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 1350 870 2 0 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 150 0 0 {name=Mp_pa w=21.411u l=2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 100 2 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1680 200 2 0 {name=l49 lab=un}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 1770 150 2 0 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 150 0 0 {name=Mp_pb w=21.411u l=2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 100 2 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1980 200 2 0 {name=l53 lab=un}
C {devices/lab_pin.sym} 1920 150 0 0 {name=l54 lab=vbp}
C {devices/lab_pin.sym} 2070 150 2 0 {name=l55 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 150 0 0 {name=Mp_na w=21.411u l=2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 100 2 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 2280 200 2 0 {name=l57 lab=up}
C {devices/lab_pin.sym} 2220 150 0 0 {name=l58 lab=vbp}
C {devices/lab_pin.sym} 2370 150 2 0 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 150 0 0 {name=Mp_nb w=21.411u l=2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 100 2 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 2580 200 2 0 {name=l61 lab=up}
C {devices/lab_pin.sym} 2520 150 0 0 {name=l62 lab=vbp}
C {devices/lab_pin.sym} 2670 150 2 0 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 440 0 0 {name=Mpf_pa w=14.274u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 390 2 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1680 490 2 0 {name=l65 lab=un}
C {devices/lab_pin.sym} 1620 440 0 0 {name=l66 lab=vcmfb}
C {devices/lab_pin.sym} 1770 440 2 0 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 440 0 0 {name=Mpf_pb w=14.274u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 390 2 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1980 490 2 0 {name=l69 lab=un}
C {devices/lab_pin.sym} 1920 440 0 0 {name=l70 lab=vcmfb}
C {devices/lab_pin.sym} 2070 440 2 0 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 440 0 0 {name=Mpf_na w=14.274u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 390 2 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 2280 490 2 0 {name=l73 lab=up}
C {devices/lab_pin.sym} 2220 440 0 0 {name=l74 lab=vcmfb}
C {devices/lab_pin.sym} 2370 440 2 0 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 440 0 0 {name=Mpf_nb w=14.274u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 390 2 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 2580 490 2 0 {name=l77 lab=up}
C {devices/lab_pin.sym} 2520 440 0 0 {name=l78 lab=vcmfb}
C {devices/lab_pin.sym} 2670 440 2 0 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 730 0 0 {name=Mpc_pa w=20.418u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 680 2 0 {name=l80 lab=un}
C {devices/lab_pin.sym} 1680 780 2 0 {name=l81 lab=outn}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l82 lab=vbpc}
C {devices/lab_pin.sym} 1770 730 2 0 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 730 0 0 {name=Mpc_pb w=20.418u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 680 2 0 {name=l84 lab=un}
C {devices/lab_pin.sym} 1980 780 2 0 {name=l85 lab=outn}
C {devices/lab_pin.sym} 1920 730 0 0 {name=l86 lab=vbpc}
C {devices/lab_pin.sym} 2070 730 2 0 {name=l87 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 730 0 0 {name=Mpc_na w=20.418u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 680 2 0 {name=l88 lab=up}
C {devices/lab_pin.sym} 2280 780 2 0 {name=l89 lab=outp}
C {devices/lab_pin.sym} 2220 730 0 0 {name=l90 lab=vbpc}
C {devices/lab_pin.sym} 2370 730 2 0 {name=l91 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 730 0 0 {name=Mpc_nb w=20.418u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 680 2 0 {name=l92 lab=up}
C {devices/lab_pin.sym} 2580 780 2 0 {name=l93 lab=outp}
C {devices/lab_pin.sym} 2520 730 0 0 {name=l94 lab=vbpc}
C {devices/lab_pin.sym} 2670 730 2 0 {name=l95 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1020 0 0 {name=Mnc_pa w=11.979u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1680 970 2 0 {name=l96 lab=outn}
C {devices/lab_pin.sym} 1680 1070 2 0 {name=l97 lab=dn}
C {devices/lab_pin.sym} 1620 1020 0 0 {name=l98 lab=vbnc}
C {devices/lab_pin.sym} 1770 1020 2 0 {name=l99 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1020 0 0 {name=Mnc_pb w=11.979u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 970 2 0 {name=l100 lab=outn}
C {devices/lab_pin.sym} 1980 1070 2 0 {name=l101 lab=dn}
C {devices/lab_pin.sym} 1920 1020 0 0 {name=l102 lab=vbnc}
C {devices/lab_pin.sym} 2070 1020 2 0 {name=l103 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1020 0 0 {name=Mnc_na w=11.979u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 970 2 0 {name=l104 lab=outp}
C {devices/lab_pin.sym} 2280 1070 2 0 {name=l105 lab=dp}
C {devices/lab_pin.sym} 2220 1020 0 0 {name=l106 lab=vbnc}
C {devices/lab_pin.sym} 2370 1020 2 0 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1020 0 0 {name=Mnc_nb w=11.979u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 970 2 0 {name=l108 lab=outp}
C {devices/lab_pin.sym} 2580 1070 2 0 {name=l109 lab=dp}
C {devices/lab_pin.sym} 2520 1020 0 0 {name=l110 lab=vbnc}
C {devices/lab_pin.sym} 2670 1020 2 0 {name=l111 lab=vss}
C {devices/capa.sym} 2980 150 0 0 {name=Cw1 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 2980 100 2 0 {name=l112 lab=outp}
C {devices/lab_pin.sym} 2980 200 2 0 {name=l113 lab=vss}
C {devices/capa.sym} 3280 150 0 0 {name=Cw2 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 3280 100 2 0 {name=l114 lab=outn}
C {devices/lab_pin.sym} 3280 200 2 0 {name=l115 lab=vss}
C {devices/capa.sym} 3580 150 0 0 {name=Cw3 value=3f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 3580 100 2 0 {name=l116 lab=sp}
C {devices/lab_pin.sym} 3580 200 2 0 {name=l117 lab=vss}
C {devices/capa.sym} 3880 150 0 0 {name=Cw4 value=3f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 3880 100 2 0 {name=l118 lab=sn}
C {devices/lab_pin.sym} 3880 200 2 0 {name=l119 lab=vss}
