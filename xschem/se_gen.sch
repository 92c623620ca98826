v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense-enable generator: rml precharge, skewed detector, se gated by se_en} 0 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MPRE l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=p2 lab=pre_b}
C {lab_pin.sym} 220 -270 0 1 {name=p3 lab=rml}
C {lab_pin.sym} 220 -300 0 1 {name=p4 lab=vdd}
T {rml precharge, 0.8u: refills rml and all 15 trim units (about 160 fF)} 0 -440 0 0 0.15 0.15 {}
T {within restore; its drain is fixed rml load} 0 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -320 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -350 0 1 {name=p5 lab=vdd}
C {lab_pin.sym} 780 -320 0 0 {name=p6 lab=rml}
C {lab_pin.sym} 820 -290 0 1 {name=p7 lab=fired}
C {lab_pin.sym} 820 -320 0 1 {name=p8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -220 0 0 {name=MND1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -250 0 1 {name=p9 lab=fired}
C {lab_pin.sym} 780 -220 0 0 {name=p10 lab=rml}
C {lab_pin.sym} 820 -190 0 1 {name=p11 lab=detect}
C {lab_pin.sym} 820 -220 0 1 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -140 0 0 {name=MND2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 1 {name=p13 lab=detect}
C {lab_pin.sym} 780 -140 0 0 {name=p14 lab=rml}
C {lab_pin.sym} 820 -110 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 820 -140 0 1 {name=p16 lab=vss}
T {detector, P 2u / stacked N 0.15u: the stack and the wide PMOS} 600 -460 0 0 0.15 0.15 {}
T {lift the trip to about 0.7 V, as high as a static gate gets here;} 600 -440 0 0 0.15 0.15 {}
T {the gate area is rml load, so it stays small} 600 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -320 0 0 {name=MPGA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -350 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} 1380 -320 0 0 {name=p18 lab=fired}
C {lab_pin.sym} 1420 -290 0 1 {name=p19 lab=se_b}
C {lab_pin.sym} 1420 -320 0 1 {name=p20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -320 0 0 {name=MPGB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -350 0 1 {name=p21 lab=vdd}
C {lab_pin.sym} 1780 -320 0 0 {name=p22 lab=se_en}
C {lab_pin.sym} 1820 -290 0 1 {name=p23 lab=se_b}
C {lab_pin.sym} 1820 -320 0 1 {name=p24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -220 0 0 {name=MNGA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -250 0 1 {name=p25 lab=se_b}
C {lab_pin.sym} 1380 -220 0 0 {name=p26 lab=fired}
C {lab_pin.sym} 1420 -190 0 1 {name=p27 lab=gate}
C {lab_pin.sym} 1420 -220 0 1 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -140 0 0 {name=MNGB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=p29 lab=gate}
C {lab_pin.sym} 1380 -140 0 0 {name=p30 lab=se_en}
C {lab_pin.sym} 1420 -110 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 1420 -140 0 1 {name=p32 lab=vss}
T {enable gate, NAND2, N 2u / P 0.3u: strong pull-down for the} 1200 -460 0 0 0.15 0.15 {}
T {early falling edge on fired; se_en drops se at the clk falling} 1200 -440 0 0 0.15 0.15 {}
T {edge, before precharge} 1200 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -320 0 0 {name=MPO l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -350 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} 2180 -320 0 0 {name=p34 lab=se_b}
C {lab_pin.sym} 2220 -290 0 1 {name=p35 lab=se}
C {lab_pin.sym} 2220 -320 0 1 {name=p36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -220 0 0 {name=MNO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -250 0 1 {name=p37 lab=se}
C {lab_pin.sym} 2180 -220 0 0 {name=p38 lab=se_b}
C {lab_pin.sym} 2220 -190 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 2220 -220 0 1 {name=p40 lab=vss}
T {se driver, P 6u / N 0.3u: 16 latch se pins and 10 fF} 2000 -460 0 0 0.15 0.15 {}
T {of wire, about 45 fF; only the rising edge is timed} 2000 -440 0 0 0.15 0.15 {}
C {iopin.sym} 2800 -320 0 0 {name=p41 lab=rml}
C {ipin.sym} 2800 -290 0 0 {name=p42 lab=pre_b}
C {ipin.sym} 2800 -260 0 0 {name=p43 lab=se_en}
C {opin.sym} 2800 -230 0 0 {name=p44 lab=se}
C {iopin.sym} 2800 -200 0 0 {name=p45 lab=vdd}
C {iopin.sym} 2800 -170 0 0 {name=p46 lab=vss}
