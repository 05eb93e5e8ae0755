v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} 10 -20 0 0 0.4 0.4 {}
T {bias: gate lines and vcm from iref, every branch from vdd to vss} 300 -60 0 0 0.4 0.4 {}
T {enable} 260 -20 0 0 0.4 0.4 {}
T {Mi, Men, Mep, Mc*: minimum size; with enable low they put vbn, vbnc, vbbc, vcm and tail at vss, vbp and vbpc at vdd} 260 700 0 0 0.3 0.3 {layer=4}
T {reference} 520 -20 0 0 0.4 0.4 {}
T {Mnrc: gm/ID 18 at L 1, 5 uA each, sets the sinks' cascode gate} 520 10 0 0 0.3 0.3 {layer=4}
T {Mnr: from iref, gm/ID 18 at L 5, 5 uA each} 520 40 0 0 0.3 0.3 {layer=4}
T {Rvbn: 4 squares, about 1.2 kOhm, isolates the diode from the enable switch} 900 280 0 0 0.3 0.3 {layer=4}
T {load reference} 1060 -20 0 0 0.4 0.4 {}
T {Mpr: gm/ID 14 at L 2, 5 uA each, load density and finger width} 1060 10 0 0 0.3 0.3 {layer=4}
T {Mprc: copies Mpc at half current and closes the diode, so Mpr sits at the loads' VSD} 1060 40 0 0 0.3 0.3 {layer=4}
T {Mn1c: copy of Mnrc, holds Mn1 at the reference VDS; Mn1: copy of Mnr, 5 uA each} 1060 70 0 0 0.3 0.3 {layer=4}
T {cascode gate} 1600 -20 0 0 0.4 0.4 {}
T {Mpb: copy of Mpc at 5 uA; Rpc 42 kOhm: vbpc sits one Mpc VSG and Rpc below vdd} 1600 10 0 0 0.3 0.3 {layer=4}
T {Mn2: copy of Mnr, 5 uA} 1600 40 0 0 0.3 0.3 {layer=4}
T {vcm} 2020 -20 0 0 0.4 0.4 {}
T {Mps: copies Mpr finger for finger; Mpsc: cascode gm/ID 18 at L 0.5} 2020 10 0 0 0.3 0.3 {layer=4}
T {Rb: vcm about 0.2 V above the replica, the tail room; Mrep: diode at gm/ID 10 and L 3 like Min, 10 uA} 2020 40 0 0 0.3 0.3 {layer=4}
T {Cvcm: 1.8 pF decoupling} 2020 70 0 0 0.3 0.3 {layer=4}
T {cascode lines} 2660 -20 0 0 0.4 0.4 {}
T {Mpn: copy of Mp density at Mpr finger width, 2 and 3 uA} 2660 10 0 0 0.3 0.3 {layer=4}
T {Mncr: diodes at gm/ID 22 and L 0.5 like Mnc, 2.5 uA each; Rnc sets the input drains about 0.24 V over their sources} 2660 40 0 0 0.3 0.3 {layer=4}
T {buffer cascode line} 2960 560 0 0 0.4 0.4 {}
T {vbbc sits one Mbc VGS and Rbs over a copy of the buffer's tail node, so the buffer's cascode sources follow its input VGS} 2960 590 0 0 0.3 0.3 {layer=4}
T {Mpv: copy of Mpn_b, 3 uA; Mbcr: diode at gm/ID 20 and L 0.5 like Mbc, 3 uA} 2960 620 0 0 0.3 0.3 {layer=4}
T {Rbs: 180 squares, 0.14 V at 3 uA, sets the buffer's input drains over their tail} 2960 650 0 0 0.3 0.3 {layer=4}
T {Mbir: from vcm at gm/ID 18 and L 2 like Mbi, 2 uA; Mn3: copy of Mn2, 5 uA} 2960 680 0 0 0.3 0.3 {layer=4}
T {wire load} 3300 -20 0 0 0.4 0.4 {}
T {layout estimates, left out of LVS} 3300 10 0 0 0.3 0.3 {layer=4}
N 320 60 320 80 {lab=vdd}
N 320 140 320 160 {lab=enb}
N 320 160 320 180 {lab=enb}
N 320 240 320 260 {lab=vss}
N 320 300 320 320 {lab=vbn}
N 320 380 320 400 {lab=vss}
N 320 460 320 480 {lab=vdd}
N 320 540 320 560 {lab=vbp}
N 580 160 580 180 {lab=iref}
N 580 240 580 260 {lab=nr}
N 540 210 540 160 {lab=iref}
N 540 160 580 160 {lab=iref}
N 700 160 700 180 {lab=iref}
N 700 240 700 260 {lab=nr}
N 660 210 660 160 {lab=iref}
N 660 160 700 160 {lab=iref}
N 580 160 700 160 {lab=iref}
N 580 260 580 280 {lab=nr}
N 580 340 580 360 {lab=vss}
N 540 310 540 260 {lab=nr}
N 540 260 580 260 {lab=nr}
N 700 260 700 280 {lab=nr}
N 700 340 700 360 {lab=vss}
N 660 310 660 260 {lab=nr}
N 660 260 700 260 {lab=nr}
N 580 260 700 260 {lab=nr}
N 580 360 700 360 {lab=vss}
N 700 260 880 260 {lab=nr}
N 880 260 880 270 {lab=nr}
N 880 330 880 360 {lab=vbn}
N 1120 160 1120 180 {lab=vdd}
N 1120 240 1120 260 {lab=pr}
N 1240 160 1240 180 {lab=vdd}
N 1240 240 1240 260 {lab=pr}
N 1120 160 1240 160 {lab=vdd}
N 1120 260 1120 280 {lab=pr}
N 1120 340 1120 360 {lab=vbp}
N 1240 260 1240 280 {lab=pr}
N 1240 340 1240 360 {lab=vbp}
N 1120 260 1240 260 {lab=pr}
N 1120 360 1120 380 {lab=vbp}
N 1120 440 1120 460 {lab=n1}
N 1240 360 1240 380 {lab=vbp}
N 1240 440 1240 460 {lab=n1}
N 1120 360 1240 360 {lab=vbp}
N 1120 460 1120 480 {lab=n1}
N 1120 540 1120 560 {lab=vss}
N 1240 460 1240 480 {lab=n1}
N 1240 540 1240 560 {lab=vss}
N 1120 460 1240 460 {lab=n1}
N 1120 560 1240 560 {lab=vss}
N 1660 160 1660 180 {lab=vdd}
N 1660 240 1660 260 {lab=pb}
N 1620 210 1620 260 {lab=pb}
N 1620 260 1660 260 {lab=pb}
N 1660 260 1660 280 {lab=pb}
N 1660 340 1660 360 {lab=vbpc}
N 1660 360 1660 380 {lab=vbpc}
N 1660 440 1660 460 {lab=vss}
N 2080 160 2080 180 {lab=vdd}
N 2080 240 2080 260 {lab=s2}
N 2200 160 2200 180 {lab=vdd}
N 2200 240 2200 260 {lab=s2}
N 2080 160 2200 160 {lab=vdd}
N 2080 260 2080 280 {lab=s2}
N 2080 340 2080 360 {lab=vcm}
N 2200 260 2200 280 {lab=s2}
N 2200 340 2200 360 {lab=vcm}
N 2080 260 2200 260 {lab=s2}
N 2080 360 2080 380 {lab=vcm}
N 2080 440 2080 460 {lab=q}
N 2080 360 2200 360 {lab=vcm}
N 2080 460 2080 480 {lab=q}
N 2080 540 2080 560 {lab=vss}
N 2040 510 2040 460 {lab=q}
N 2040 460 2080 460 {lab=q}
N 2200 360 2360 360 {lab=vcm}
N 2360 360 2360 490 {lab=vcm}
N 2360 550 2360 580 {lab=vss}
N 2720 160 2720 180 {lab=vdd}
N 2720 240 2720 260 {lab=vbnc}
N 2840 160 2840 180 {lab=vdd}
N 2840 240 2840 260 {lab=vbnc}
N 2720 160 2840 160 {lab=vdd}
N 2720 260 2720 340 {lab=vbnc}
N 2720 340 2720 360 {lab=vbnc}
N 2720 260 2840 260 {lab=vbnc}
N 2720 360 2720 380 {lab=vbnc}
N 2720 440 2720 460 {lab=rn}
N 2680 410 2680 360 {lab=vbnc}
N 2680 360 2720 360 {lab=vbnc}
N 2840 360 2840 380 {lab=vbnc}
N 2840 440 2840 460 {lab=rn}
N 2800 410 2800 360 {lab=vbnc}
N 2800 360 2840 360 {lab=vbnc}
N 2720 360 2840 360 {lab=vbnc}
N 2720 460 2720 480 {lab=rn}
N 2720 540 2720 560 {lab=vss}
N 2720 460 2840 460 {lab=rn}
N 3360 100 3360 120 {lab=vbn}
N 3360 180 3360 200 {lab=vss}
N 3510 100 3510 120 {lab=vbp}
N 3510 180 3510 200 {lab=vss}
N 3660 100 3660 120 {lab=vbnc}
N 3660 180 3660 200 {lab=vss}
N 3810 100 3810 120 {lab=vbpc}
N 3810 180 3810 200 {lab=vss}
N 3960 100 3960 120 {lab=vbbc}
N 3960 180 3960 200 {lab=vss}
C {devices/ipin.sym} 40 40 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} 40 80 0 0 {name=p2 lab=enable}
C {devices/opin.sym} 40 120 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} 40 160 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} 40 200 0 0 {name=p5 lab=vbnc}
C {devices/opin.sym} 40 240 0 0 {name=p6 lab=vbp}
C {devices/opin.sym} 40 280 0 0 {name=p7 lab=vbpc}
C {devices/iopin.sym} 40 320 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 40 360 0 0 {name=p9 lab=vss}
C {devices/opin.sym} 40 400 0 0 {name=p10 lab=vbbc}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 110 0 0 {name=Mi_p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 110 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 280 110 0 0 {name=l2 lab=enable}
C {devices/lab_pin.sym} 320 60 0 0 {name=l3 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 210 0 0 {name=Mi_n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 210 2 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 280 210 0 0 {name=l5 lab=enable}
C {devices/lab_pin.sym} 320 260 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 320 160 2 0 {name=l7 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=Men w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 350 2 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 280 350 0 0 {name=l9 lab=enb}
C {devices/lab_pin.sym} 320 300 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 320 400 0 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 510 0 0 {name=Mep w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 510 2 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 280 510 0 0 {name=l13 lab=enable}
C {devices/lab_pin.sym} 320 460 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 320 560 0 0 {name=l15 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 210 0 0 {name=Mnrc_a w=4.96u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 210 2 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 210 0 0 {name=Mnrc_b w=4.96u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 210 2 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 580 160 0 0 {name=l18 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 310 0 0 {name=Mnr_a w=23.292u l=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 310 2 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 310 0 0 {name=Mnr_b w=23.292u l=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 700 310 2 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 580 360 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 700 260 2 0 {name=l22 lab=nr}
C {sg13g2_pr/rppd.sym} 880 300 0 0 {name=Rvbn w=0.5e-6 l=2e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 360 2 0 {name=l23 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 210 0 0 {name=Mpr_a w=17.843u l=2u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 210 2 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1080 210 0 0 {name=l25 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 210 0 0 {name=Mpr_b w=17.843u l=2u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 210 2 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1200 210 0 0 {name=l27 lab=vbp}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 310 0 0 {name=Mprc_a w=10.209u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 310 2 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1080 310 0 0 {name=l30 lab=vbpc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 310 0 0 {name=Mprc_b w=10.209u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 310 2 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1200 310 0 0 {name=l32 lab=vbpc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 410 0 0 {name=Mn1c_a w=4.96u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 410 2 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1080 410 0 0 {name=l34 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 410 0 0 {name=Mn1c_b w=4.96u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 410 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1200 410 0 0 {name=l36 lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 510 0 0 {name=Mn1_a w=23.292u l=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 510 2 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l38 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 510 0 0 {name=Mn1_b w=23.292u l=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1240 510 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l40 lab=vbn}
C {devices/lab_pin.sym} 1120 560 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1240 260 2 0 {name=l42 lab=pr}
C {devices/lab_pin.sym} 1240 360 2 0 {name=l43 lab=vbp}
C {devices/lab_pin.sym} 1240 460 2 0 {name=l44 lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 210 0 0 {name=Mpb w=10.209u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 210 2 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1660 160 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/rppd.sym} 1660 310 0 0 {name=Rpc w=0.5e-6 l=80.8e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 410 0 0 {name=Mn2 w=23.292u l=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1660 410 2 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1620 410 0 0 {name=l48 lab=vbn}
C {devices/lab_pin.sym} 1660 460 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1660 260 2 0 {name=l50 lab=pb}
C {devices/lab_pin.sym} 1660 360 2 0 {name=l51 lab=vbpc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 210 0 0 {name=Mps_a w=17.843u l=2u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 210 2 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 2040 210 0 0 {name=l53 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 210 0 0 {name=Mps_b w=17.843u l=2u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 210 2 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 2160 210 0 0 {name=l55 lab=vbp}
C {devices/lab_pin.sym} 2080 160 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 310 0 0 {name=Mpsc_a w=9.999u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 310 2 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2040 310 0 0 {name=l58 lab=vbpc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 310 0 0 {name=Mpsc_b w=9.999u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2200 310 2 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2160 310 0 0 {name=l60 lab=vbpc}
C {sg13g2_pr/rppd.sym} 2080 410 0 0 {name=Rb w=0.5e-6 l=40e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 510 0 0 {name=Mrep w=5.398u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2080 510 2 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2080 560 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2200 260 2 0 {name=l63 lab=s2}
C {devices/lab_pin.sym} 2200 360 2 0 {name=l64 lab=vcm}
C {devices/lab_pin.sym} 2080 460 2 0 {name=l65 lab=q}
C {sg13g2_pr/cap_cmim.sym} 2360 520 0 0 {name=Cvcm model=cap_cmim w=35e-6 l=35e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 580 2 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 210 0 0 {name=Mpn_a w=7.137u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 210 2 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2680 210 0 0 {name=l68 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 210 0 0 {name=Mpn_b w=10.706u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2840 210 2 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2800 210 0 0 {name=l70 lab=vbp}
C {devices/lab_pin.sym} 2720 160 0 0 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 410 0 0 {name=Mncr_a w=2.946u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2720 410 2 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 410 0 0 {name=Mncr_b w=2.946u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2840 410 2 0 {name=l73 lab=vss}
C {sg13g2_pr/rppd.sym} 2720 510 0 0 {name=Rnc w=0.5e-6 l=182e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2720 560 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 2840 260 2 0 {name=l75 lab=vbnc}
C {devices/lab_pin.sym} 2840 360 2 0 {name=l76 lab=vbnc}
C {devices/lab_pin.sym} 2840 460 2 0 {name=l77 lab=rn}
C {devices/capa.sym} 3360 150 0 0 {name=Cw1 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 3360 100 2 0 {name=l78 lab=vbn}
C {devices/lab_pin.sym} 3360 200 2 0 {name=l79 lab=vss}
C {devices/capa.sym} 3510 150 0 0 {name=Cw2 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 3510 100 2 0 {name=l80 lab=vbp}
C {devices/lab_pin.sym} 3510 200 2 0 {name=l81 lab=vss}
C {devices/capa.sym} 3660 150 0 0 {name=Cw3 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 3660 100 2 0 {name=l82 lab=vbnc}
C {devices/lab_pin.sym} 3660 200 2 0 {name=l83 lab=vss}
C {devices/capa.sym} 3810 150 0 0 {name=Cw4 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 3810 100 2 0 {name=l84 lab=vbpc}
C {devices/lab_pin.sym} 3810 200 2 0 {name=l85 lab=vss}
C {devices/capa.sym} 3960 150 0 0 {name=Cw5 value=20f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 3960 100 2 0 {name=l86 lab=vbbc}
C {devices/lab_pin.sym} 3960 200 2 0 {name=l87 lab=vss}
T {clamps} 260 740 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 820 0 0 {name=Mcn w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 790 0 0 {name=l201 lab=vbnc}
C {devices/lab_pin.sym} 280 820 0 0 {name=l202 lab=enb}
C {devices/lab_pin.sym} 320 820 2 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 320 850 2 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 950 0 0 {name=Mcb w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 920 0 0 {name=l205 lab=vbbc}
C {devices/lab_pin.sym} 280 950 0 0 {name=l206 lab=enb}
C {devices/lab_pin.sym} 320 950 2 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 320 980 2 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1080 0 0 {name=Mcv w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1050 0 0 {name=l209 lab=vcm}
C {devices/lab_pin.sym} 280 1080 0 0 {name=l210 lab=enb}
C {devices/lab_pin.sym} 320 1080 2 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 320 1110 2 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1210 0 0 {name=Mcp w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 280 1210 0 0 {name=l214 lab=enable}
C {devices/lab_pin.sym} 320 1210 2 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 320 1240 2 0 {name=l216 lab=vbpc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 810 0 0 {name=Mpv w=10.706u l=2u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3000 780 0 0 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 2960 810 0 0 {name=l302 lab=vbp}
C {devices/lab_pin.sym} 3000 810 2 0 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 3000 840 2 0 {name=l304 lab=vbbc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 910 0 0 {name=Mbcr w=2.391u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3000 880 2 0 {name=l305 lab=vbbc}
C {devices/lab_pin.sym} 2960 910 0 0 {name=l306 lab=vbbc}
C {devices/lab_pin.sym} 3000 910 2 0 {name=l307 lab=vss}
C {devices/lab_pin.sym} 3000 940 2 0 {name=l308 lab=drop}
C {sg13g2_pr/rppd.sym} 3000 1010 0 0 {name=Rbs w=0.5e-6 l=90e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 980 2 0 {name=l309 lab=drop}
C {devices/lab_pin.sym} 3000 1040 2 0 {name=l310 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 1110 0 0 {name=Mn3 w=23.292u l=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3000 1080 2 0 {name=l311 lab=tail}
C {devices/lab_pin.sym} 2960 1110 0 0 {name=l312 lab=vbn}
C {devices/lab_pin.sym} 3000 1110 2 0 {name=l313 lab=vss}
C {devices/lab_pin.sym} 3000 1140 2 0 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 1010 0 0 {name=Mbir w=3.75u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3200 980 2 0 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 3160 1010 0 0 {name=l316 lab=vcm}
C {devices/lab_pin.sym} 3200 1010 2 0 {name=l317 lab=vss}
C {devices/lab_pin.sym} 3200 1040 2 0 {name=l318 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1340 0 0 {name=Mct w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1310 0 0 {name=l217 lab=tail}
C {devices/lab_pin.sym} 280 1340 0 0 {name=l218 lab=enb}
C {devices/lab_pin.sym} 320 1340 2 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 320 1370 2 0 {name=l220 lab=vss}
