v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} 10 -20 0 0 0.4 0.4 {}
T {range inverter} 240 0 0 0 0.4 0.4 {}
T {minimum size, drives rngb to the switches} 240 30 0 0 0.3 0.3 {layer=4}
T {node xp fixed} 960 0 0 0 0.4 0.4 {}
T {4.42 pF, sets the 4 MHz total with the drawn wiring of biquad_a (trims from its extraction)} 960 30 0 0 0.3 0.3 {layer=4}
T {7 units of 20 um x 20 um plus trim, the switched unit so that the range ratio tracks} 960 60 0 0 0.3 0.3 {layer=4}
T {node xp switched} 960 290 0 0 0.4 0.4 {}
T {28 units of 20 um x 20 um plus trim, 3x the node total at 4 MHz} 960 320 0 0 0.3 0.3 {layer=4}
T {node xp switch} 960 580 0 0 0.4 0.4 {}
T {Ron Cs pole far above 8 fc, keeper on vbn, weak inversion, so it adds under 0.5% of Gm at 4 MHz} 960 610 0 0 0.3 0.3 {layer=4}
T {node xn fixed} 1680 0 0 0 0.4 0.4 {}
T {4.42 pF, sets the 4 MHz total with the drawn wiring of biquad_a (trims from its extraction)} 1680 30 0 0 0.3 0.3 {layer=4}
T {7 units of 20 um x 20 um plus trim, the switched unit so that the range ratio tracks} 1680 60 0 0 0.3 0.3 {layer=4}
T {node xn switched} 1680 290 0 0 0.4 0.4 {}
T {28 units of 20 um x 20 um plus trim, 3x the node total at 4 MHz} 1680 320 0 0 0.3 0.3 {layer=4}
T {node xn switch} 1680 580 0 0 0.4 0.4 {}
T {Ron Cs pole far above 8 fc, keeper on vbn, weak inversion, so it adds under 0.5% of Gm at 4 MHz} 1680 610 0 0 0.3 0.3 {layer=4}
T {node yp fixed} 2400 0 0 0 0.4 0.4 {}
T {0.23 pF, sets the 4 MHz total with the drawn wiring of biquad_a (trims from its extraction)} 2400 30 0 0 0.3 0.3 {layer=4}
T {node yp switched} 2400 290 0 0 0.4 0.4 {}
T {8 units of 20 um x 20 um plus trim, 3x the node total at 4 MHz} 2400 320 0 0 0.3 0.3 {layer=4}
T {node yp switch} 2400 580 0 0 0.4 0.4 {}
T {Ron Cs pole far above 8 fc, keeper on vbn, weak inversion, so it adds under 0.5% of Gm at 4 MHz} 2400 610 0 0 0.3 0.3 {layer=4}
T {node yn fixed} 3120 0 0 0 0.4 0.4 {}
T {0.23 pF, sets the 4 MHz total with the drawn wiring of biquad_a (trims from its extraction)} 3120 30 0 0 0.3 0.3 {layer=4}
T {node yn switched} 3120 290 0 0 0.4 0.4 {}
T {8 units of 20 um x 20 um plus trim, 3x the node total at 4 MHz} 3120 320 0 0 0.3 0.3 {layer=4}
T {node yn switch} 3120 580 0 0 0.4 0.4 {}
T {Ron Cs pole far above 8 fc, keeper on vbn, weak inversion, so it adds under 0.5% of Gm at 4 MHz} 3120 610 0 0 0.3 0.3 {layer=4}
N 360 120 360 100 {lab=rngb}
N 360 180 360 200 {lab=vss}
N 320 150 300 150 {lab=range}
N 360 150 450 150 {lab=vss}
N 660 120 660 100 {lab=vdd}
N 660 180 660 200 {lab=rngb}
N 620 150 600 150 {lab=range}
N 660 150 750 150 {lab=vdd}
N 1060 120 1060 100 {lab=xp}
N 1060 180 1060 200 {lab=vss}
N 1360 120 1360 100 {lab=xp}
N 1360 180 1360 200 {lab=vss}
N 1060 410 1060 390 {lab=xp}
N 1060 470 1060 490 {lab=pxp}
N 1360 410 1360 390 {lab=xp}
N 1360 470 1360 490 {lab=pxp}
N 1080 700 1080 680 {lab=pxp}
N 1080 760 1080 780 {lab=vss}
N 1040 730 1020 730 {lab=rngb}
N 1080 730 1170 730 {lab=vss}
N 1380 700 1380 680 {lab=pxp}
N 1380 760 1380 780 {lab=vss}
N 1340 730 1320 730 {lab=vbn}
N 1380 730 1470 730 {lab=vss}
N 1780 120 1780 100 {lab=xn}
N 1780 180 1780 200 {lab=vss}
N 2080 120 2080 100 {lab=xn}
N 2080 180 2080 200 {lab=vss}
N 1780 410 1780 390 {lab=xn}
N 1780 470 1780 490 {lab=pxn}
N 2080 410 2080 390 {lab=xn}
N 2080 470 2080 490 {lab=pxn}
N 1800 700 1800 680 {lab=pxn}
N 1800 760 1800 780 {lab=vss}
N 1760 730 1740 730 {lab=rngb}
N 1800 730 1890 730 {lab=vss}
N 2100 700 2100 680 {lab=pxn}
N 2100 760 2100 780 {lab=vss}
N 2060 730 2040 730 {lab=vbn}
N 2100 730 2190 730 {lab=vss}
N 2500 120 2500 100 {lab=yp}
N 2500 180 2500 200 {lab=vss}
N 2500 410 2500 390 {lab=yp}
N 2500 470 2500 490 {lab=pyp}
N 2800 410 2800 390 {lab=yp}
N 2800 470 2800 490 {lab=pyp}
N 2520 700 2520 680 {lab=pyp}
N 2520 760 2520 780 {lab=vss}
N 2480 730 2460 730 {lab=rngb}
N 2520 730 2610 730 {lab=vss}
N 2820 700 2820 680 {lab=pyp}
N 2820 760 2820 780 {lab=vss}
N 2780 730 2760 730 {lab=vbn}
N 2820 730 2910 730 {lab=vss}
N 3220 120 3220 100 {lab=yn}
N 3220 180 3220 200 {lab=vss}
N 3220 410 3220 390 {lab=yn}
N 3220 470 3220 490 {lab=pyn}
N 3520 410 3520 390 {lab=yn}
N 3520 470 3520 490 {lab=pyn}
N 3240 700 3240 680 {lab=pyn}
N 3240 760 3240 780 {lab=vss}
N 3200 730 3180 730 {lab=rngb}
N 3240 730 3330 730 {lab=vss}
N 3540 700 3540 680 {lab=pyn}
N 3540 760 3540 780 {lab=vss}
N 3500 730 3480 730 {lab=vbn}
N 3540 730 3630 730 {lab=vss}
C {devices/iopin.sym} 40 40 0 0 {name=p1 lab=xp}
C {devices/iopin.sym} 40 80 0 0 {name=p2 lab=xn}
C {devices/iopin.sym} 40 120 0 0 {name=p3 lab=yp}
C {devices/iopin.sym} 40 160 0 0 {name=p4 lab=yn}
C {devices/ipin.sym} 100 200 0 0 {name=p5 lab=range}
C {devices/ipin.sym} 100 240 0 0 {name=p8 lab=vbn}
C {devices/iopin.sym} 40 280 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 320 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 150 0 0 {name=Mi_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 100 2 0 {name=l8 lab=rngb}
C {devices/lab_pin.sym} 360 200 2 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 300 150 0 0 {name=l10 lab=range}
C {devices/lab_pin.sym} 450 150 2 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 150 0 0 {name=Mi_p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 100 2 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 660 200 2 0 {name=l13 lab=rngb}
C {devices/lab_pin.sym} 600 150 0 0 {name=l14 lab=range}
C {devices/lab_pin.sym} 750 150 2 0 {name=l15 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1060 150 0 0 {name=Cfxp[6:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1360 150 0 0 {name=Ctfxp model=cap_cmim w=8.54e-6 l=8.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 100 2 0 {name=l72 lab=xp}
C {devices/lab_pin.sym} 1360 200 2 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1060 100 2 0 {name=l16 lab=xp}
C {devices/lab_pin.sym} 1060 200 2 0 {name=l17 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1060 440 0 0 {name=Csxp[27:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 390 2 0 {name=l18 lab=xp}
C {devices/lab_pin.sym} 1060 490 2 0 {name=l19 lab=pxp}
C {sg13g2_pr/cap_cmim.sym} 1360 440 0 0 {name=Ctxp model=cap_cmim w=11.92e-6 l=11.92e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 390 2 0 {name=l20 lab=xp}
C {devices/lab_pin.sym} 1360 490 2 0 {name=l21 lab=pxp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 730 0 0 {name=Msxp w=10u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 680 2 0 {name=l22 lab=pxp}
C {devices/lab_pin.sym} 1080 780 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l24 lab=rngb}
C {devices/lab_pin.sym} 1170 730 2 0 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 730 0 0 {name=Mkxp w=0.15u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 680 2 0 {name=l26 lab=pxp}
C {devices/lab_pin.sym} 1380 780 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l28 lab=vbn}
C {devices/lab_pin.sym} 1470 730 2 0 {name=l29 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1780 150 0 0 {name=Cfxn[6:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2080 150 0 0 {name=Ctfxn model=cap_cmim w=8.54e-6 l=8.54e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 100 2 0 {name=l74 lab=xn}
C {devices/lab_pin.sym} 2080 200 2 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1780 100 2 0 {name=l30 lab=xn}
C {devices/lab_pin.sym} 1780 200 2 0 {name=l31 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1780 440 0 0 {name=Csxn[27:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 390 2 0 {name=l32 lab=xn}
C {devices/lab_pin.sym} 1780 490 2 0 {name=l33 lab=pxn}
C {sg13g2_pr/cap_cmim.sym} 2080 440 0 0 {name=Ctxn model=cap_cmim w=11.92e-6 l=11.92e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 390 2 0 {name=l34 lab=xn}
C {devices/lab_pin.sym} 2080 490 2 0 {name=l35 lab=pxn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 730 0 0 {name=Msxn w=10u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1800 680 2 0 {name=l36 lab=pxn}
C {devices/lab_pin.sym} 1800 780 2 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1740 730 0 0 {name=l38 lab=rngb}
C {devices/lab_pin.sym} 1890 730 2 0 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 730 0 0 {name=Mkxn w=0.15u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 680 2 0 {name=l40 lab=pxn}
C {devices/lab_pin.sym} 2100 780 2 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 2040 730 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 2190 730 2 0 {name=l43 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2500 150 0 0 {name=Cfyp model=cap_cmim w=12.05e-6 l=12.05e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 100 2 0 {name=l44 lab=yp}
C {devices/lab_pin.sym} 2500 200 2 0 {name=l45 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2500 440 0 0 {name=Csyp[7:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 390 2 0 {name=l46 lab=yp}
C {devices/lab_pin.sym} 2500 490 2 0 {name=l47 lab=pyp}
C {sg13g2_pr/cap_cmim.sym} 2800 440 0 0 {name=Ctyp model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 390 2 0 {name=l48 lab=yp}
C {devices/lab_pin.sym} 2800 490 2 0 {name=l49 lab=pyp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 730 0 0 {name=Msyp w=10u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2520 680 2 0 {name=l50 lab=pyp}
C {devices/lab_pin.sym} 2520 780 2 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 2460 730 0 0 {name=l52 lab=rngb}
C {devices/lab_pin.sym} 2610 730 2 0 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 730 0 0 {name=Mkyp w=0.15u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 680 2 0 {name=l54 lab=pyp}
C {devices/lab_pin.sym} 2820 780 2 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2760 730 0 0 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 2910 730 2 0 {name=l57 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3220 150 0 0 {name=Cfyn model=cap_cmim w=12.05e-6 l=12.05e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3220 100 2 0 {name=l58 lab=yn}
C {devices/lab_pin.sym} 3220 200 2 0 {name=l59 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3220 440 0 0 {name=Csyn[7:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3220 390 2 0 {name=l60 lab=yn}
C {devices/lab_pin.sym} 3220 490 2 0 {name=l61 lab=pyn}
C {sg13g2_pr/cap_cmim.sym} 3520 440 0 0 {name=Ctyn model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3520 390 2 0 {name=l62 lab=yn}
C {devices/lab_pin.sym} 3520 490 2 0 {name=l63 lab=pyn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3220 730 0 0 {name=Msyn w=10u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3240 680 2 0 {name=l64 lab=pyn}
C {devices/lab_pin.sym} 3240 780 2 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 3180 730 0 0 {name=l66 lab=rngb}
C {devices/lab_pin.sym} 3330 730 2 0 {name=l67 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3520 730 0 0 {name=Mkyn w=0.15u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3540 680 2 0 {name=l68 lab=pyn}
C {devices/lab_pin.sym} 3540 780 2 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 3480 730 0 0 {name=l70 lab=vbn}
C {devices/lab_pin.sym} 3630 730 2 0 {name=l71 lab=vss}
