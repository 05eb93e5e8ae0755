v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} 10 -20 0 0 0.4 0.4 {}
T {capbank_a: per node a fixed cap to vss and a switched cap to its plate; the switch grounds the plate in the 1 MHz range} 300 -60 0 0 0.4 0.4 {}
T {range inverter} 240 -20 0 0 0.4 0.4 {}
T {Mi: minimum size, drives rngb to the switches} 240 10 0 0 0.3 0.3 {layer=4}
T {node xp} 660 -20 0 0 0.4 0.4 {}
T {Cf: 6 units of 20 um x 20 um plus trim, with C2/C1 set for Q 0.541 in each range; the switched unit so that the range ratio tracks;} 660 420 0 0 0.3 0.3 {layer=4}
T {   with the drawn wiring of biquad_a it sets the 4 MHz total (trims from its extraction)} 660 450 0 0 0.3 0.3 {layer=4}
T {Cs, Ct: 28 units of 20 um x 20 um plus trim, about 3x the node total at 4 MHz, trimmed for Q in the 1 MHz range} 660 480 0 0 0.3 0.3 {layer=4}
T {Ms, Mk: Ron Cs pole far above 8 fc, keeper on vbn, weak inversion, so it adds under 0.5% of Gm at 4 MHz} 660 510 0 0 0.3 0.3 {layer=4}
T {node xn} 1660 -20 0 0 0.4 0.4 {}
T {Cf: 6 units of 20 um x 20 um plus trim, with C2/C1 set for Q 0.541 in each range; the switched unit so that the range ratio tracks;} 1660 420 0 0 0.3 0.3 {layer=4}
T {   with the drawn wiring of biquad_a it sets the 4 MHz total (trims from its extraction)} 1660 450 0 0 0.3 0.3 {layer=4}
T {Cs, Ct: 28 units of 20 um x 20 um plus trim, about 3x the node total at 4 MHz, trimmed for Q in the 1 MHz range} 1660 480 0 0 0.3 0.3 {layer=4}
T {Ms, Mk: Ron Cs pole far above 8 fc, keeper on vbn, weak inversion, so it adds under 0.5% of Gm at 4 MHz} 1660 510 0 0 0.3 0.3 {layer=4}
T {node yp} 2660 -20 0 0 0.4 0.4 {}
T {Cf: 0.45 pF; with the drawn wiring of biquad_a it sets the 4 MHz total (trims from its extraction)} 2660 420 0 0 0.3 0.3 {layer=4}
T {Cs, Ct: 8 units of 20 um x 20 um plus trim, 3x the node total at 4 MHz} 2660 450 0 0 0.3 0.3 {layer=4}
T {Ms, Mk: Ron Cs pole far above 8 fc, keeper on vbn, weak inversion, so it adds under 0.5% of Gm at 4 MHz} 2660 480 0 0 0.3 0.3 {layer=4}
T {node yn} 3660 -20 0 0 0.4 0.4 {}
T {Cf: 0.45 pF; with the drawn wiring of biquad_a it sets the 4 MHz total (trims from its extraction)} 3660 420 0 0 0.3 0.3 {layer=4}
T {Cs, Ct: 8 units of 20 um x 20 um plus trim, 3x the node total at 4 MHz} 3660 450 0 0 0.3 0.3 {layer=4}
T {Ms, Mk: Ron Cs pole far above 8 fc, keeper on vbn, weak inversion, so it adds under 0.5% of Gm at 4 MHz} 3660 480 0 0 0.3 0.3 {layer=4}
N 320 60 320 80 {lab=vdd}
N 320 140 320 160 {lab=rngb}
N 320 160 320 180 {lab=rngb}
N 320 240 320 260 {lab=vss}
N 700 100 1000 100 {lab=xp}
N 700 100 700 120 {lab=xp}
N 700 180 700 200 {lab=vss}
N 550 100 550 120 {lab=xp}
N 550 180 550 200 {lab=vss}
N 550 100 700 100 {lab=xp}
N 850 100 850 120 {lab=xp}
N 850 180 850 240 {lab=pxp}
N 1000 100 1000 120 {lab=xp}
N 1000 180 1000 240 {lab=pxp}
N 850 240 1000 240 {lab=pxp}
N 850 240 850 270 {lab=pxp}
N 850 330 850 350 {lab=vss}
N 1000 240 1000 270 {lab=pxp}
N 1000 330 1000 350 {lab=vss}
N 1700 100 2000 100 {lab=xn}
N 1700 100 1700 120 {lab=xn}
N 1700 180 1700 200 {lab=vss}
N 1550 100 1550 120 {lab=xn}
N 1550 180 1550 200 {lab=vss}
N 1550 100 1700 100 {lab=xn}
N 1850 100 1850 120 {lab=xn}
N 1850 180 1850 240 {lab=pxn}
N 2000 100 2000 120 {lab=xn}
N 2000 180 2000 240 {lab=pxn}
N 1850 240 2000 240 {lab=pxn}
N 1850 240 1850 270 {lab=pxn}
N 1850 330 1850 350 {lab=vss}
N 2000 240 2000 270 {lab=pxn}
N 2000 330 2000 350 {lab=vss}
N 2700 100 3000 100 {lab=yp}
N 2700 100 2700 120 {lab=yp}
N 2700 180 2700 200 {lab=vss}
N 2850 100 2850 120 {lab=yp}
N 2850 180 2850 240 {lab=pyp}
N 3000 100 3000 120 {lab=yp}
N 3000 180 3000 240 {lab=pyp}
N 2850 240 3000 240 {lab=pyp}
N 2850 240 2850 270 {lab=pyp}
N 2850 330 2850 350 {lab=vss}
N 3000 240 3000 270 {lab=pyp}
N 3000 330 3000 350 {lab=vss}
N 3700 100 4000 100 {lab=yn}
N 3700 100 3700 120 {lab=yn}
N 3700 180 3700 200 {lab=vss}
N 3850 100 3850 120 {lab=yn}
N 3850 180 3850 240 {lab=pyn}
N 4000 100 4000 120 {lab=yn}
N 4000 180 4000 240 {lab=pyn}
N 3850 240 4000 240 {lab=pyn}
N 3850 240 3850 270 {lab=pyn}
N 3850 330 3850 350 {lab=vss}
N 4000 240 4000 270 {lab=pyn}
N 4000 330 4000 350 {lab=vss}
C {devices/iopin.sym} 40 40 0 0 {name=p1 lab=xp}
C {devices/iopin.sym} 40 80 0 0 {name=p2 lab=xn}
C {devices/iopin.sym} 40 120 0 0 {name=p3 lab=yp}
C {devices/iopin.sym} 40 160 0 0 {name=p4 lab=yn}
C {devices/ipin.sym} 40 200 0 0 {name=p5 lab=range}
C {devices/ipin.sym} 40 240 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} 40 280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 40 320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 110 0 0 {name=Mi_p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 110 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 110 0 0 {name=l2 lab=range}
C {devices/lab_pin.sym} 320 60 0 0 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 210 0 0 {name=Mi_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 210 2 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 280 210 0 0 {name=l5 lab=range}
C {devices/lab_pin.sym} 320 260 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 320 160 2 0 {name=l7 lab=rngb}
C {devices/lab_pin.sym} 700 100 0 0 {name=l8 lab=xp}
C {sg13g2_pr/cap_cmim.sym} 700 150 0 0 {name=Cfxp[5:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 200 0 0 {name=l9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 550 150 0 0 {name=Ctfxp model=cap_cmim w=16.94e-6 l=16.94e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 200 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 850 150 0 0 {name=Csxp[27:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 150 0 0 {name=Ctxp model=cap_cmim w=18.73e-6 l=18.73e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 240 2 0 {name=l11 lab=pxp}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 300 0 0 {name=Msxp w=10u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 850 350 2 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 810 300 0 0 {name=l13 lab=rngb}
C {devices/lab_pin.sym} 850 300 2 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 300 0 0 {name=Mkxp w=0.15u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 350 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 960 300 0 0 {name=l16 lab=vbn}
C {devices/lab_pin.sym} 1000 300 2 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1700 100 0 0 {name=l18 lab=xn}
C {sg13g2_pr/cap_cmim.sym} 1700 150 0 0 {name=Cfxn[5:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l19 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1550 150 0 0 {name=Ctfxn model=cap_cmim w=16.94e-6 l=16.94e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1550 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1850 150 0 0 {name=Csxn[27:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 150 0 0 {name=Ctxn model=cap_cmim w=18.73e-6 l=18.73e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 240 2 0 {name=l21 lab=pxn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1830 300 0 0 {name=Msxn w=10u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1850 350 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1810 300 0 0 {name=l23 lab=rngb}
C {devices/lab_pin.sym} 1850 300 2 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 300 0 0 {name=Mkxn w=0.15u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 350 2 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 2000 300 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2700 100 0 0 {name=l28 lab=yp}
C {sg13g2_pr/cap_cmim.sym} 2700 150 0 0 {name=Cfyp model=cap_cmim w=17.24e-6 l=17.24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 200 0 0 {name=l29 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2850 150 0 0 {name=Csyp[7:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3000 150 0 0 {name=Ctyp model=cap_cmim w=18.35e-6 l=18.35e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 240 2 0 {name=l30 lab=pyp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2830 300 0 0 {name=Msyp w=10u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2850 350 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2810 300 0 0 {name=l32 lab=rngb}
C {devices/lab_pin.sym} 2850 300 2 0 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 300 0 0 {name=Mkyp w=0.15u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3000 350 2 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2960 300 0 0 {name=l35 lab=vbn}
C {devices/lab_pin.sym} 3000 300 2 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 3700 100 0 0 {name=l37 lab=yn}
C {sg13g2_pr/cap_cmim.sym} 3700 150 0 0 {name=Cfyn model=cap_cmim w=17.24e-6 l=17.24e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 200 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3850 150 0 0 {name=Csyn[7:0] model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4000 150 0 0 {name=Ctyn model=cap_cmim w=18.35e-6 l=18.35e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 240 2 0 {name=l39 lab=pyn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3830 300 0 0 {name=Msyn w=10u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3850 350 2 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 3810 300 0 0 {name=l41 lab=rngb}
C {devices/lab_pin.sym} 3850 300 2 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 300 0 0 {name=Mkyn w=0.15u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4000 350 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 3960 300 0 0 {name=l44 lab=vbn}
C {devices/lab_pin.sym} 4000 300 2 0 {name=l45 lab=vss}
