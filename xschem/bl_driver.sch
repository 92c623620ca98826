v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bit-line driver: bl and blb held high, the side opposite the data pulled low while wen is high} 0 -420 0 0 0.3 0.3 {}
T {local data complement} 40 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=q}
C {lab_pin.sym} 120 -170 0 1 {name=l3 lab=qn}
C {lab_pin.sym} 120 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=qn}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=q}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=vss}
T {pull-ups only hold the line high and recharge it in restore} 440 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MAP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l10 lab=q}
C {lab_pin.sym} 520 -170 0 1 {name=l11 lab=blb}
C {lab_pin.sym} 520 -200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MAP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 680 -200 0 0 {name=l14 lab=wen}
C {lab_pin.sym} 720 -170 0 1 {name=l15 lab=blb}
C {lab_pin.sym} 720 -200 0 1 {name=l16 lab=vdd}
T {series pull-down 1.2 um, overpowers the 0.15 um cell pull-up at sf and 1.08 V} 840 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MAN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l17 lab=blb}
C {lab_pin.sym} 880 -200 0 0 {name=l18 lab=q}
C {lab_pin.sym} 920 -170 0 1 {name=l19 lab=a1}
C {lab_pin.sym} 920 -200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MAN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l21 lab=a1}
C {lab_pin.sym} 1080 -200 0 0 {name=l22 lab=wen}
C {lab_pin.sym} 1120 -170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 -200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MBP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1280 -200 0 0 {name=l26 lab=qn}
C {lab_pin.sym} 1320 -170 0 1 {name=l27 lab=bl}
C {lab_pin.sym} 1320 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MBP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1480 -200 0 0 {name=l30 lab=wen}
C {lab_pin.sym} 1520 -170 0 1 {name=l31 lab=bl}
C {lab_pin.sym} 1520 -200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=MBN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l33 lab=bl}
C {lab_pin.sym} 1680 -200 0 0 {name=l34 lab=qn}
C {lab_pin.sym} 1720 -170 0 1 {name=l35 lab=b1}
C {lab_pin.sym} 1720 -200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MBN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l37 lab=b1}
C {lab_pin.sym} 80 0 0 0 {name=l38 lab=wen}
C {lab_pin.sym} 120 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l40 lab=vss}
C {ipin.sym} 2000 -300 0 0 {name=p41 lab=q}
C {ipin.sym} 2000 -270 0 0 {name=p42 lab=wen}
C {iopin.sym} 2000 -240 0 0 {name=p43 lab=bl}
C {iopin.sym} 2000 -210 0 0 {name=p44 lab=blb}
C {iopin.sym} 2000 -180 0 0 {name=p45 lab=vdd}
C {iopin.sym} 2000 -150 0 0 {name=p46 lab=vss}
