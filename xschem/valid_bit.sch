v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {valid bit of one word and its invalid-word pull-down on ml} 0 -420 0 0 0.3 0.3 {}
T {on the unswitched supply, so the bit is kept in sleep; it powers up unknown} 0 -395 0 0 0.15 0.15 {}
T {storage, minimum: v is the valid bit, vb its complement} 40 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MSP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1001 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l1002 lab=v}
C {lab_pin.sym} 120 -170 0 1 {name=l1003 lab=vb}
C {lab_pin.sym} 120 -200 0 1 {name=l1004 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MSN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l1005 lab=vb}
C {lab_pin.sym} 280 -200 0 0 {name=l1006 lab=v}
C {lab_pin.sym} 320 -170 0 1 {name=l1007 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l1008 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MSP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l1009 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l1010 lab=vb}
C {lab_pin.sym} 520 -170 0 1 {name=l1011 lab=v}
C {lab_pin.sym} 520 -200 0 1 {name=l1012 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MSN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l1013 lab=v}
C {lab_pin.sym} 680 -200 0 0 {name=l1014 lab=vb}
C {lab_pin.sym} 720 -170 0 1 {name=l1015 lab=vss}
C {lab_pin.sym} 720 -200 0 1 {name=l1016 lab=vss}
T {set by the word line of a write and cleared by clr, 0.5u each against the 0.15u PMOS at sf and 1.08 V} 840 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MSET l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l1017 lab=vb}
C {lab_pin.sym} 880 -200 0 0 {name=l1018 lab=wl}
C {lab_pin.sym} 920 -170 0 1 {name=l1019 lab=vss}
C {lab_pin.sym} 920 -200 0 1 {name=l1020 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MCLR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l1021 lab=v}
C {lab_pin.sym} 1080 -200 0 0 {name=l1022 lab=clr}
C {lab_pin.sym} 1120 -170 0 1 {name=l1023 lab=vss}
C {lab_pin.sym} 1120 -200 0 1 {name=l1024 lab=vss}
T {invalid word: a seventeenth compare stack on ml, on from sen while vb is high, so the word reads as a miss at capture} 40 -70 0 0 0.15 0.15 {}
T {0.6u each: wider than a cell stack and on one stage before the search lines, so it falls ahead of any one-bit miss} 40 -50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MINV l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1025 lab=ml}
C {lab_pin.sym} 80 0 0 0 {name=l1026 lab=vb}
C {lab_pin.sym} 120 30 0 1 {name=l1027 lab=mid}
C {lab_pin.sym} 120 0 0 1 {name=l1028 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MINS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1029 lab=mid}
C {lab_pin.sym} 280 0 0 0 {name=l1030 lab=sen}
C {lab_pin.sym} 320 30 0 1 {name=l1031 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l1032 lab=vss}
C {iopin.sym} 2000 -300 0 0 {name=p1033 lab=ml}
C {ipin.sym} 2000 -270 0 0 {name=p1034 lab=wl}
C {ipin.sym} 2000 -240 0 0 {name=p1035 lab=clr}
C {ipin.sym} 2000 -210 0 0 {name=p1036 lab=sen}
C {iopin.sym} 2000 -180 0 0 {name=p1037 lab=vdd}
C {iopin.sym} 2000 -150 0 0 {name=p1038 lab=vss}
