v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {search-line driver: input latch bit, sl = q and sen, slb = not q and sen} 0 -420 0 0 0.3 0.3 {}
T {input delay, long gates: holds din past the latch's own clock inverters at every corner} 40 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MDA1P l=0.8u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=l2 lab=din}
C {lab_pin.sym} 120 -170 0 1 {name=l3 lab=dd1}
C {lab_pin.sym} 120 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MDA1N l=0.8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=dd1}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=din}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MDA2P l=0.8u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l10 lab=dd1}
C {lab_pin.sym} 520 -170 0 1 {name=l11 lab=dd}
C {lab_pin.sym} 520 -200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MDA2N l=0.8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l13 lab=dd}
C {lab_pin.sym} 680 -200 0 0 {name=l14 lab=dd1}
C {lab_pin.sym} 720 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 -200 0 1 {name=l16 lab=vss}
T {local clock inverters, minimum length, 2:1 for equal edges} 840 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MCP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 920 -170 0 1 {name=l19 lab=clkb}
C {lab_pin.sym} 920 -200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MCN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l21 lab=clkb}
C {lab_pin.sym} 1080 -200 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1120 -170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 -200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MCP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1280 -200 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} 1320 -170 0 1 {name=l27 lab=clki}
C {lab_pin.sym} 1320 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MCN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l29 lab=clki}
C {lab_pin.sym} 1480 -200 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 1520 -170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1520 -200 0 1 {name=l32 lab=vss}
T {pass gate, open while clk is low} 1640 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=MT1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l33 lab=dd}
C {lab_pin.sym} 1680 -200 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 1720 -170 0 1 {name=l35 lab=m}
C {lab_pin.sym} 1720 -200 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MT1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l37 lab=dd}
C {lab_pin.sym} 80 0 0 0 {name=l38 lab=clki}
C {lab_pin.sym} 120 30 0 1 {name=l39 lab=m}
C {lab_pin.sym} 120 0 0 1 {name=l40 lab=vdd}
T {latch inverter} 240 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l42 lab=m}
C {lab_pin.sym} 320 30 0 1 {name=l43 lab=mb}
C {lab_pin.sym} 320 0 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l45 lab=mb}
C {lab_pin.sym} 480 0 0 0 {name=l46 lab=m}
C {lab_pin.sym} 520 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l48 lab=vss}
T {keeper, weak so the pass gate overrides it} 640 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MF1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l50 lab=mb}
C {lab_pin.sym} 720 30 0 1 {name=l51 lab=mf}
C {lab_pin.sym} 720 0 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MF1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l53 lab=mf}
C {lab_pin.sym} 880 0 0 0 {name=l54 lab=mb}
C {lab_pin.sym} 920 30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MT2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l57 lab=mf}
C {lab_pin.sym} 1080 0 0 0 {name=l58 lab=clki}
C {lab_pin.sym} 1120 30 0 1 {name=l59 lab=m}
C {lab_pin.sym} 1120 0 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MT2P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l61 lab=mf}
C {lab_pin.sym} 1280 0 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 1320 30 0 1 {name=l63 lab=m}
C {lab_pin.sym} 1320 0 0 1 {name=l64 lab=vdd}
T {q, also drives the bit-line driver} 1440 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MI2P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l66 lab=mb}
C {lab_pin.sym} 1520 30 0 1 {name=l67 lab=q}
C {lab_pin.sym} 1520 0 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MI2N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l69 lab=q}
C {lab_pin.sym} 1680 0 0 0 {name=l70 lab=mb}
C {lab_pin.sym} 1720 30 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l72 lab=vss}
T {complement for slb} 40 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MQBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 80 200 0 0 {name=l74 lab=q}
C {lab_pin.sym} 120 230 0 1 {name=l75 lab=qb}
C {lab_pin.sym} 120 200 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MQBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l77 lab=qb}
C {lab_pin.sym} 280 200 0 0 {name=l78 lab=q}
C {lab_pin.sym} 320 230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l80 lab=vss}
T {NAND of q and sen, sized to drive the output stage} 440 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MA1P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 480 200 0 0 {name=l82 lab=q}
C {lab_pin.sym} 520 230 0 1 {name=l83 lab=sln}
C {lab_pin.sym} 520 200 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MA2P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 680 200 0 0 {name=l86 lab=sen}
C {lab_pin.sym} 720 230 0 1 {name=l87 lab=sln}
C {lab_pin.sym} 720 200 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MA1N l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l89 lab=sln}
C {lab_pin.sym} 880 200 0 0 {name=l90 lab=q}
C {lab_pin.sym} 920 230 0 1 {name=l91 lab=a1}
C {lab_pin.sym} 920 200 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MA2N l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l93 lab=a1}
C {lab_pin.sym} 1080 200 0 0 {name=l94 lab=sen}
C {lab_pin.sym} 1120 230 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1120 200 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MB1P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 1320 230 0 1 {name=l99 lab=slbn}
C {lab_pin.sym} 1320 200 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MB2P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l102 lab=sen}
C {lab_pin.sym} 1520 230 0 1 {name=l103 lab=slbn}
C {lab_pin.sym} 1520 200 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=MB1N l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l105 lab=slbn}
C {lab_pin.sym} 1680 200 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 1720 230 0 1 {name=l107 lab=b1}
C {lab_pin.sym} 1720 200 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MB2N l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l109 lab=b1}
C {lab_pin.sym} 80 400 0 0 {name=l110 lab=sen}
C {lab_pin.sym} 120 430 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 120 400 0 1 {name=l112 lab=vss}
T {output stage for about 22 fF (17 cell gates and 60 um of wire), pull-down equal in strength so sl falls fully in restore} 240 330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MOP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l114 lab=sln}
C {lab_pin.sym} 320 430 0 1 {name=l115 lab=sl}
C {lab_pin.sym} 320 400 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MON1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l117 lab=sl}
C {lab_pin.sym} 480 400 0 0 {name=l118 lab=sln}
C {lab_pin.sym} 520 430 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 400 0 0 {name=MOP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 680 400 0 0 {name=l122 lab=slbn}
C {lab_pin.sym} 720 430 0 1 {name=l123 lab=slb}
C {lab_pin.sym} 720 400 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MON2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l125 lab=slb}
C {lab_pin.sym} 880 400 0 0 {name=l126 lab=slbn}
C {lab_pin.sym} 920 430 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l128 lab=vss}
C {ipin.sym} 2000 -300 0 0 {name=p1 lab=din}
C {ipin.sym} 2000 -270 0 0 {name=p2 lab=clk}
C {ipin.sym} 2000 -240 0 0 {name=p3 lab=sen}
C {opin.sym} 2000 -210 0 0 {name=p4 lab=q}
C {opin.sym} 2000 -180 0 0 {name=p5 lab=sl}
C {opin.sym} 2000 -150 0 0 {name=p6 lab=slb}
C {iopin.sym} 2000 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} 2000 -90 0 0 {name=p8 lab=vss}
