v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense-enable generator: rml precharge, detector like the latch input, se gated by se_en} 0 -420 0 0 0.3 0.3 {}
T {rml precharge, 0.8u: refills rml and the 15 trim units within restore} 40 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPRE l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=pre_b}
C {lab_pin.sym} 120 -170 0 1 {name=l3 lab=rml}
C {lab_pin.sym} 120 -200 0 1 {name=l4 lab=vdd}
T {detector, the sense latch's input inverter copied (P 1.2u / N 0.3u), so both trip at the same fraction of vdd over supply and temperature} 240 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MPD l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l6 lab=rml}
C {lab_pin.sym} 520 -170 0 1 {name=l7 lab=fired}
C {lab_pin.sym} 520 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l9 lab=fired}
C {lab_pin.sym} 680 -200 0 0 {name=l10 lab=rml}
C {lab_pin.sym} 720 -170 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 720 -200 0 1 {name=l12 lab=vss}
T {enable NAND2, N 0.8u / P 0.3u: a light load on the detector, so it tracks the latch input inverter; se_en drops se at the clk fall} 840 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MPGA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1080 -200 0 0 {name=l14 lab=fired}
C {lab_pin.sym} 1120 -170 0 1 {name=l15 lab=se_b}
C {lab_pin.sym} 1120 -200 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MPGB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1280 -200 0 0 {name=l18 lab=se_en}
C {lab_pin.sym} 1320 -170 0 1 {name=l19 lab=se_b}
C {lab_pin.sym} 1320 -200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MNGA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l21 lab=se_b}
C {lab_pin.sym} 1480 -200 0 0 {name=l22 lab=fired}
C {lab_pin.sym} 1520 -170 0 1 {name=l23 lab=gate}
C {lab_pin.sym} 1520 -200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=MNGB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l25 lab=gate}
C {lab_pin.sym} 1680 -200 0 0 {name=l26 lab=se_en}
C {lab_pin.sym} 1720 -170 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1720 -200 0 1 {name=l28 lab=vss}
T {se driver, P 6u / N 1u: 16 latch se pins and the wire, about 60 fF; the pull-down and the se_en PMOS of the NAND (0.8u) drop se well before precharge at ss} 40 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPO l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l30 lab=se_b}
C {lab_pin.sym} 120 30 0 1 {name=l31 lab=se}
C {lab_pin.sym} 120 0 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l33 lab=se}
C {lab_pin.sym} 280 0 0 0 {name=l34 lab=se_b}
C {lab_pin.sym} 320 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l36 lab=vss}
C {iopin.sym} 2000 -300 0 0 {name=p1 lab=rml}
C {ipin.sym} 2000 -270 0 0 {name=p2 lab=pre_b}
C {ipin.sym} 2000 -240 0 0 {name=p3 lab=se_en}
C {opin.sym} 2000 -210 0 0 {name=p4 lab=se}
C {iopin.sym} 2000 -180 0 0 {name=p5 lab=vdd}
C {iopin.sym} 2000 -150 0 0 {name=p6 lab=vss}
