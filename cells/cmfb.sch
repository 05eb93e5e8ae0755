v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} 10 -20 0 0 0.4 0.4 {}
T {cmfb: sense resistors to mid, then a gain of 0.7 against vcm into vcmfb} 300 -60 0 0 0.4 0.4 {}
T {sense resistors and bypass} 240 -20 0 0 0.4 0.4 {}
T {Rcm: 2 MOhm per side in two halves, node loss under 3% of Gm} 240 10 0 0 0.3 0.3 {layer=4}
T {Ccm: 0.2 pF each, keeps the sense path flat} 240 40 0 0 0.3 0.3 {layer=4}
T {amplifier, gain about 0.7} 700 -20 0 0 0.4 0.4 {}
T {Md: diode loads, gm/ID 14 at L 2, 1.39 uA each, one finger of the Mpf width} 700 10 0 0 0.3 0.3 {layer=4}
T {Mc: pair, gm/ID 15 at L 1, 1.39 uA each} 700 40 0 0 0.3 0.3 {layer=4}
T {Mct: tail, gm/ID 18 at L 5, 2.77 uA each, vbn density} 700 70 0 0 0.3 0.3 {layer=4}
T {wire load} 1500 -20 0 0 0.4 0.4 {}
T {layout estimates, left out of LVS} 1500 10 0 0 0.3 0.3 {layer=4}
N 300 100 300 120 {lab=outp}
N 300 180 300 220 {lab=rpm}
N 300 280 300 300 {lab=mid}
N 300 300 300 320 {lab=mid}
N 300 380 300 420 {lab=rnm}
N 300 480 300 500 {lab=outn}
N 300 100 450 100 {lab=outp}
N 450 100 450 170 {lab=outp}
N 450 230 450 300 {lab=mid}
N 450 300 450 370 {lab=mid}
N 300 300 450 300 {lab=mid}
N 450 300 560 300 {lab=mid}
N 450 430 450 500 {lab=outn}
N 450 500 300 500 {lab=outn}
N 780 110 780 140 {lab=vdd}
N 740 170 740 230 {lab=d1}
N 740 230 780 230 {lab=d1}
N 780 200 780 230 {lab=d1}
N 920 110 920 140 {lab=vdd}
N 880 170 880 230 {lab=d1}
N 880 230 920 230 {lab=d1}
N 920 200 920 230 {lab=d1}
N 1140 110 1140 140 {lab=vdd}
N 1180 170 1180 230 {lab=vcmfb}
N 1180 230 1140 230 {lab=vcmfb}
N 1140 200 1140 230 {lab=vcmfb}
N 1280 110 1280 140 {lab=vdd}
N 1320 170 1320 230 {lab=vcmfb}
N 1320 230 1280 230 {lab=vcmfb}
N 1280 200 1280 230 {lab=vcmfb}
N 760 110 1300 110 {lab=vdd}
N 780 230 920 230 {lab=d1}
N 1140 230 1280 230 {lab=vcmfb}
N 1280 230 1380 230 {lab=vcmfb}
N 780 230 780 300 {lab=d1}
N 780 360 780 400 {lab=ct}
N 920 230 920 300 {lab=d1}
N 920 360 920 400 {lab=ct}
N 1140 230 1140 300 {lab=vcmfb}
N 1140 360 1140 400 {lab=ct}
N 1280 230 1280 300 {lab=vcmfb}
N 1280 360 1280 400 {lab=ct}
N 780 400 1280 400 {lab=ct}
N 1010 400 1010 440 {lab=ct}
N 1010 500 1010 560 {lab=vss}
N 1050 400 1050 440 {lab=ct}
N 1050 500 1050 560 {lab=vss}
N 760 560 1300 560 {lab=vss}
N 1560 100 1560 120 {lab=mid}
N 1560 180 1560 200 {lab=vss}
N 1710 100 1710 120 {lab=vcmfb}
N 1710 180 1710 200 {lab=vss}
C {devices/ipin.sym} 40 40 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} 40 80 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} 40 120 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} 40 160 0 0 {name=p4 lab=vcmfb}
C {devices/ipin.sym} 40 200 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} 40 240 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 280 0 0 {name=p7 lab=vss}
C {devices/lab_pin.sym} 300 100 0 0 {name=l1 lab=outp}
C {sg13g2_pr/rppd.sym} 300 150 0 0 {name=Rcm_pa w=0.5e-6 l=1969e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=Rcm_pb w=0.5e-6 l=1969e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 350 2 0 {name=Rcm_nb w=0.5e-6 l=1969e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 450 2 0 {name=Rcm_na w=0.5e-6 l=1969e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 180 2 0 {name=l2 lab=rpm}
C {devices/lab_pin.sym} 300 420 2 0 {name=l3 lab=rnm}
C {devices/lab_pin.sym} 300 500 0 0 {name=l4 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 450 200 0 0 {name=Ccm_p model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 450 400 2 0 {name=Ccm_n model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 300 2 0 {name=l5 lab=mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 170 0 0 {name=Md1_a w=4.757u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 170 2 0 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 170 0 0 {name=Md1_b w=4.757u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 170 2 0 {name=l7 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 170 0 1 {name=Md2_b w=4.757u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 170 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 170 0 1 {name=Md2_a w=4.757u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 760 110 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 1380 230 2 0 {name=l11 lab=vcmfb}
C {devices/lab_pin.sym} 920 230 2 0 {name=l12 lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 330 0 0 {name=Mc1_a w=0.778u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 330 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 740 330 0 0 {name=l14 lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 330 0 0 {name=Mc1_b w=0.778u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 330 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 880 330 0 0 {name=l16 lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 330 0 1 {name=Mc2_b w=0.778u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 330 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1180 330 2 0 {name=l18 lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 330 0 1 {name=Mc2_a w=0.778u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 330 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1320 330 2 0 {name=l20 lab=vcm}
C {devices/lab_pin.sym} 1280 400 2 0 {name=l21 lab=ct}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 470 0 0 {name=Mct_a w=12.976u l=5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1010 470 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 970 470 0 0 {name=l23 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1070 470 0 1 {name=Mct_b w=12.976u l=5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1050 470 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1090 470 2 0 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 760 560 0 0 {name=l26 lab=vss}
C {devices/capa.sym} 1560 150 0 0 {name=Cw1 value=3f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1560 100 2 0 {name=l27 lab=mid}
C {devices/lab_pin.sym} 1560 200 2 0 {name=l28 lab=vss}
C {devices/capa.sym} 1710 150 0 0 {name=Cw2 value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1710 100 2 0 {name=l29 lab=vcmfb}
C {devices/lab_pin.sym} 1710 200 2 0 {name=l30 lab=vss}
