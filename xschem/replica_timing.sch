v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica timing block: se_gen and the trim bank, drawn as one part above the core} 0 -420 0 0 0.3 0.3 {}
C {trim_bank.sym} 200 -200 0 0 {name=xtrim}
C {lab_pin.sym} 120 -210 0 0 {name=l1 lab=rml}
C {lab_pin.sym} 120 -190 0 0 {name=l2 lab=trim[3:0]}
C {lab_pin.sym} 280 -210 0 1 {name=l3 lab=vddp}
C {lab_pin.sym} 280 -190 0 1 {name=l4 lab=vss}
C {se_gen.sym} 600 -200 0 0 {name=xse}
C {lab_pin.sym} 520 -220 0 0 {name=l5 lab=rml}
C {lab_pin.sym} 520 -200 0 0 {name=l6 lab=pre_b}
C {lab_pin.sym} 520 -180 0 0 {name=l7 lab=se_en}
C {lab_pin.sym} 680 -220 0 1 {name=l8 lab=se}
C {lab_pin.sym} 680 -200 0 1 {name=l9 lab=vddp}
C {lab_pin.sym} 680 -180 0 1 {name=l10 lab=vss}
T {end dummies: a unit beyond each end of the row with its switch held off, so the outer units} 0 -60 0 0 0.15 0.15 {}
T {have a floating plate on both sides. Each adds a released unit's load to rml.} 0 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 120 40 0 0 {name=CDUM0 model=cap_cmim w=2.42u l=2.42u m=1 spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l11 lab=rml}
C {lab_pin.sym} 120 70 0 1 {name=l12 lab=dummy_plate0}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 160 0 0 {name=MPDUM0 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l13 lab=vddp}
C {lab_pin.sym} 80 160 0 0 {name=l14 lab=vddp}
C {lab_pin.sym} 120 190 0 1 {name=l15 lab=dummy_plate0}
C {lab_pin.sym} 120 160 0 1 {name=l16 lab=vddp}
C {sg13g2_pr/cap_cmim.sym} 320 40 0 0 {name=CDUM1 model=cap_cmim w=2.42u l=2.42u m=1 spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=l17 lab=rml}
C {lab_pin.sym} 320 70 0 1 {name=l18 lab=dummy_plate1}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=MPDUM1 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l19 lab=vddp}
C {lab_pin.sym} 280 160 0 0 {name=l20 lab=vddp}
C {lab_pin.sym} 320 190 0 1 {name=l21 lab=dummy_plate1}
C {lab_pin.sym} 320 160 0 1 {name=l22 lab=vddp}
C {iopin.sym} 900 -300 0 0 {name=p1 lab=rml}
C {ipin.sym} 900 -270 0 0 {name=p2 lab=trim[3:0]}
C {ipin.sym} 900 -240 0 0 {name=p3 lab=pre_b}
C {ipin.sym} 900 -210 0 0 {name=p4 lab=se_en}
C {opin.sym} 900 -180 0 0 {name=p5 lab=se}
C {iopin.sym} 900 -150 0 0 {name=p6 lab=vddp}
C {iopin.sym} 900 -120 0 0 {name=p7 lab=vss}
