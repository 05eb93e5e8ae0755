v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} 10 -20 0 0 0.4 0.4 {}
T {gm: split-tail NMOS pair, Rs between the sources, cascoded to PMOS loads} 500 -60 0 0 0.4 0.4 {}
T {Mp: gm/ID 14 at L 2, 6 uA each, 60% of the load; Mpf: same, 4 uA each, 40%, from the cmfb, three fingers of its Md2 width (Md2 mirrored 12:1 per side pair)} 2160 110 0 0 0.3 0.3 {layer=4}
T {Mpc: PMOS cascodes, gm/ID 18 at L 0.5, 10 uA each} 2160 240 0 0 0.3 0.3 {layer=4}
T {Mnc: NMOS cascodes, gm/ID 22 at L 0.5, 10 uA each, keep gx small} 2160 370 0 0 0.3 0.3 {layer=4}
T {Min: input pair, gm/ID 10 at L 3, 10 uA each, 17 um2 each, Vgs room for the cascode} 2160 500 0 0 0.3 0.3 {layer=4}
T {Mt: tails, gm/ID 18 at L 5, 10 uA each, 234 um2 each for the tail offset term} 2160 640 0 0 0.3 0.3 {layer=4}
T {Rs: 15.2 kOhm in two halves, k = gm Rs/2 = 1.5, Gm 80 uS} 1140 700 0 0 0.3 0.3 {layer=4}
T {Cc: 26 fF MIM across Rs; its lead holds biquad A's Q over the trim code (biquad B's gm_b and gm_g1 take 0.14 pF for their higher Q)} 1140 730 0 0 0.3 0.3 {layer=4}
T {wire load} 2700 -20 0 0 0.4 0.4 {}
T {layout estimates, left out of LVS} 2700 10 0 0 0.3 0.3 {layer=4}
N 660 60 660 90 {lab=vdd}
N 660 150 660 190 {lab=un}
N 780 60 780 90 {lab=vdd}
N 780 150 780 190 {lab=un}
N 900 60 900 90 {lab=vdd}
N 900 150 900 190 {lab=un}
N 1020 60 1020 90 {lab=vdd}
N 1020 150 1020 190 {lab=un}
N 660 190 1020 190 {lab=un}
N 780 190 780 220 {lab=}
N 780 280 780 320 {lab=}
N 900 190 900 220 {lab=}
N 900 280 900 320 {lab=}
N 780 320 780 350 {lab=}
N 780 410 780 450 {lab=}
N 900 320 900 350 {lab=}
N 900 410 900 450 {lab=}
N 780 450 780 480 {lab=}
N 780 540 780 580 {lab=}
N 900 450 900 480 {lab=}
N 900 540 900 580 {lab=}
N 780 580 780 620 {lab=}
N 780 680 780 740 {lab=}
N 900 580 900 620 {lab=}
N 900 680 900 740 {lab=}
N 780 320 900 320 {lab=outn}
N 780 450 900 450 {lab=dn}
N 780 580 900 580 {lab=sp}
N 780 320 560 320 {lab=outn}
N 900 580 1160 580 {lab=sp}
N 1940 60 1940 90 {lab=vdd}
N 1940 150 1940 190 {lab=up}
N 1820 60 1820 90 {lab=vdd}
N 1820 150 1820 190 {lab=up}
N 1700 60 1700 90 {lab=vdd}
N 1700 150 1700 190 {lab=up}
N 1580 60 1580 90 {lab=vdd}
N 1580 150 1580 190 {lab=up}
N 1580 190 1940 190 {lab=up}
N 1820 190 1820 220 {lab=}
N 1820 280 1820 320 {lab=}
N 1700 190 1700 220 {lab=}
N 1700 280 1700 320 {lab=}
N 1820 320 1820 350 {lab=}
N 1820 410 1820 450 {lab=}
N 1700 320 1700 350 {lab=}
N 1700 410 1700 450 {lab=}
N 1820 450 1820 480 {lab=}
N 1820 540 1820 580 {lab=}
N 1700 450 1700 480 {lab=}
N 1700 540 1700 580 {lab=}
N 1820 580 1820 620 {lab=}
N 1820 680 1820 740 {lab=}
N 1700 580 1700 620 {lab=}
N 1700 680 1700 740 {lab=}
N 1700 320 1820 320 {lab=outp}
N 1700 450 1820 450 {lab=dp}
N 1700 580 1820 580 {lab=sn}
N 1820 320 2040 320 {lab=outp}
N 1700 580 1440 580 {lab=sn}
N 660 60 1940 60 {lab=vdd}
N 780 740 1820 740 {lab=vss}
N 1160 580 1160 600 {lab=sp}
N 1440 580 1440 600 {lab=sn}
N 1160 660 1160 680 {lab=rsm}
N 1160 680 1440 680 {lab=rsm}
N 1440 680 1440 660 {lab=rsm}
N 2760 100 2760 120 {lab=outp}
N 2760 180 2760 200 {lab=vss}
N 2910 100 2910 120 {lab=outn}
N 2910 180 2910 200 {lab=vss}
N 3060 100 3060 120 {lab=sp}
N 3060 180 3060 200 {lab=vss}
N 3210 100 3210 120 {lab=sn}
N 3210 180 3210 200 {lab=vss}
C {devices/ipin.sym} 40 40 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 80 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 40 120 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 40 160 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 40 200 0 0 {name=p5 lab=vcmfb}
C {devices/ipin.sym} 40 240 0 0 {name=p6 lab=vbn}
C {devices/ipin.sym} 40 280 0 0 {name=p7 lab=vbnc}
C {devices/ipin.sym} 40 320 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} 40 360 0 0 {name=p9 lab=vbpc}
C {devices/iopin.sym} 40 400 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 40 440 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 120 0 0 {name=Mp_pa w=21.411u l=2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} 660 120 2 0 {name=l2 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 120 0 0 {name=Mp_pb w=21.411u l=2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 120 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 780 120 2 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 120 0 0 {name=Mpf_pa w=14.274u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 120 0 0 {name=l5 lab=vcmfb}
C {devices/lab_pin.sym} 900 120 2 0 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 120 0 0 {name=Mpf_pb w=14.274u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 120 0 0 {name=l7 lab=vcmfb}
C {devices/lab_pin.sym} 1020 120 2 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 1020 190 2 0 {name=l9 lab=un}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 250 0 0 {name=Mpc_pa w=20.418u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 250 0 0 {name=l10 lab=vbpc}
C {devices/lab_pin.sym} 780 250 2 0 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 250 0 0 {name=Mpc_pb w=20.418u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 250 0 0 {name=l12 lab=vbpc}
C {devices/lab_pin.sym} 900 250 2 0 {name=l13 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 380 0 0 {name=Mnc_pa w=11.979u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 380 0 0 {name=l14 lab=vbnc}
C {devices/lab_pin.sym} 780 380 2 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 380 0 0 {name=Mnc_pb w=11.979u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 380 0 0 {name=l16 lab=vbnc}
C {devices/lab_pin.sym} 900 380 2 0 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 510 0 0 {name=Min_pa w=5.415u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 510 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 780 510 2 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 510 0 0 {name=Min_pb w=5.415u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 510 0 0 {name=l20 lab=inp}
C {devices/lab_pin.sym} 900 510 2 0 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 650 0 0 {name=Mt_pa w=46.776u l=5u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 650 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 780 650 2 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 650 0 0 {name=Mt_pb w=46.776u l=5u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 650 0 0 {name=l24 lab=vbn}
C {devices/lab_pin.sym} 900 650 2 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 900 450 2 0 {name=l26 lab=dn}
C {devices/lab_pin.sym} 560 320 0 0 {name=l27 lab=outn}
C {devices/lab_pin.sym} 900 580 2 0 {name=l28 lab=sp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 120 0 1 {name=Mp_na w=21.411u l=2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1980 120 2 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 1940 120 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 120 0 1 {name=Mp_nb w=21.411u l=2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 120 2 0 {name=l31 lab=vbp}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 120 0 1 {name=Mpf_na w=14.274u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 120 2 0 {name=l33 lab=vcmfb}
C {devices/lab_pin.sym} 1700 120 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 120 0 1 {name=Mpf_nb w=14.274u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 2 0 {name=l35 lab=vcmfb}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1580 190 0 0 {name=l37 lab=up}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 250 0 1 {name=Mpc_na w=20.418u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 250 2 0 {name=l38 lab=vbpc}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 250 0 1 {name=Mpc_nb w=20.418u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 250 2 0 {name=l40 lab=vbpc}
C {devices/lab_pin.sym} 1700 250 0 0 {name=l41 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 380 0 1 {name=Mnc_na w=11.979u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 380 2 0 {name=l42 lab=vbnc}
C {devices/lab_pin.sym} 1820 380 0 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 380 0 1 {name=Mnc_nb w=11.979u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 380 2 0 {name=l44 lab=vbnc}
C {devices/lab_pin.sym} 1700 380 0 0 {name=l45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 510 0 1 {name=Min_na w=5.415u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 510 2 0 {name=l46 lab=inn}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 510 0 1 {name=Min_nb w=5.415u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 510 2 0 {name=l48 lab=inn}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 650 0 1 {name=Mt_na w=46.776u l=5u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 650 2 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 1820 650 0 0 {name=l51 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 650 0 1 {name=Mt_nb w=46.776u l=5u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1740 650 2 0 {name=l52 lab=vbn}
C {devices/lab_pin.sym} 1700 650 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l54 lab=dp}
C {devices/lab_pin.sym} 2040 320 2 0 {name=l55 lab=outp}
C {devices/lab_pin.sym} 1700 580 0 0 {name=l56 lab=sn}
C {devices/lab_pin.sym} 660 60 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 780 740 0 0 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 1160 630 0 0 {name=Rs_a w=0.5e-6 l=14.58e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 530 0 0 {name=Cc model=cap_cmim w=4.1e-6 l=4.1e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 500 2 0 {name=l90 lab=sp}
C {devices/lab_pin.sym} 1300 560 2 0 {name=l91 lab=sn}
C {sg13g2_pr/rppd.sym} 1440 630 2 0 {name=Rs_b w=0.5e-6 l=14.58e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 680 2 0 {name=l59 lab=rsm}
C {devices/capa.sym} 2760 150 0 0 {name=Cw1 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 2760 100 2 0 {name=l60 lab=outp}
C {devices/lab_pin.sym} 2760 200 2 0 {name=l61 lab=vss}
C {devices/capa.sym} 2910 150 0 0 {name=Cw2 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 2910 100 2 0 {name=l62 lab=outn}
C {devices/lab_pin.sym} 2910 200 2 0 {name=l63 lab=vss}
C {devices/capa.sym} 3060 150 0 0 {name=Cw3 value=3f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 3060 100 2 0 {name=l64 lab=sp}
C {devices/lab_pin.sym} 3060 200 2 0 {name=l65 lab=vss}
C {devices/capa.sym} 3210 150 0 0 {name=Cw4 value=3f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 3210 100 2 0 {name=l66 lab=sn}
C {devices/lab_pin.sym} 3210 200 2 0 {name=l67 lab=vss}
