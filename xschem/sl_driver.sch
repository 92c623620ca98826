v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {search-line driver: input latch bits for din and mask, sl = q and sen, slb = not q and sen, both low when masked} 0 -420 0 0 0.3 0.3 {}
T {input delay, long gates, then two short inverters: holds din past the latch's own clock inverters at every corner} 40 -270 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MDA2P l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l10 lab=dd1}
C {lab_pin.sym} 520 -170 0 1 {name=l11 lab=dd2}
C {lab_pin.sym} 520 -200 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MDA2N l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l13 lab=dd2}
C {lab_pin.sym} 680 -200 0 0 {name=l14 lab=dd1}
C {lab_pin.sym} 720 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 -200 0 1 {name=l16 lab=vss}
T {local clock inverters, skewed for the closing edge so the latch closes before the search lines rise} 840 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MCP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 920 -170 0 1 {name=l19 lab=clkb}
C {lab_pin.sym} 920 -200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MCN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l21 lab=clkb}
C {lab_pin.sym} 1080 -200 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1120 -170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 -200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MCP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
T {masked complement for slb, NOR of q and mq, P 1.2u series / N 0.6u, so a late din reaches slb soon after the latch closes} 40 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=MQBP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 80 200 0 0 {name=l74 lab=q}
C {lab_pin.sym} 120 230 0 1 {name=l75 lab=qbp}
C {lab_pin.sym} 120 200 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MQBN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l77 lab=qb}
C {lab_pin.sym} 280 200 0 0 {name=l78 lab=q}
C {lab_pin.sym} 320 230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l80 lab=vss}
T {NAND of qs and sen, sized to drive the output stage, sen next to the output so its stack node is already low} 440 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MA1P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 480 200 0 0 {name=l82 lab=qs}
C {lab_pin.sym} 520 230 0 1 {name=l83 lab=sln}
C {lab_pin.sym} 520 200 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MA2P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 680 200 0 0 {name=l86 lab=sen}
C {lab_pin.sym} 720 230 0 1 {name=l87 lab=sln}
C {lab_pin.sym} 720 200 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MA1N l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l89 lab=sln}
C {lab_pin.sym} 880 200 0 0 {name=l90 lab=sen}
C {lab_pin.sym} 920 230 0 1 {name=l91 lab=a1}
C {lab_pin.sym} 920 200 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MA2N l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l93 lab=a1}
C {lab_pin.sym} 1080 200 0 0 {name=l94 lab=qs}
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
C {lab_pin.sym} 1680 200 0 0 {name=l106 lab=sen}
C {lab_pin.sym} 1720 230 0 1 {name=l107 lab=b1}
C {lab_pin.sym} 1720 200 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MB2N l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l109 lab=b1}
C {lab_pin.sym} 80 400 0 0 {name=l110 lab=qb}
C {lab_pin.sym} 120 430 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 120 400 0 1 {name=l112 lab=vss}
T {output stage for about 35 fF (17 cell gates and 60 um of wire beside a bit line, extracted), pull-down equal in strength so sl falls fully in restore} 240 330 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=MQBP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l1001 lab=qbp}
C {lab_pin.sym} 80 600 0 0 {name=l1002 lab=mq}
C {lab_pin.sym} 120 630 0 1 {name=l1003 lab=qb}
C {lab_pin.sym} 120 600 0 1 {name=l1004 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MQBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l1005 lab=qb}
C {lab_pin.sym} 280 600 0 0 {name=l1006 lab=mq}
C {lab_pin.sym} 320 630 0 1 {name=l1007 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l1008 lab=vss}
T {sl data, NOR of mb and mq: q unless masked} 440 530 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MQSP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l1009 lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=l1010 lab=mb}
C {lab_pin.sym} 520 630 0 1 {name=l1011 lab=qsp}
C {lab_pin.sym} 520 600 0 1 {name=l1012 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 600 0 0 {name=MQSP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l1013 lab=qsp}
C {lab_pin.sym} 680 600 0 0 {name=l1014 lab=mq}
C {lab_pin.sym} 720 630 0 1 {name=l1015 lab=qs}
C {lab_pin.sym} 720 600 0 1 {name=l1016 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MQSN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l1017 lab=qs}
C {lab_pin.sym} 880 600 0 0 {name=l1018 lab=mb}
C {lab_pin.sym} 920 630 0 1 {name=l1019 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l1020 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MQSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l1021 lab=qs}
C {lab_pin.sym} 1080 600 0 0 {name=l1022 lab=mq}
C {lab_pin.sym} 1120 630 0 1 {name=l1023 lab=vss}
C {lab_pin.sym} 1120 600 0 1 {name=l1024 lab=vss}
T {mask bit: the same input delay and latch as din, so its setup and hold at the pin are din's} 40 730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=MKA1P l=0.8u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l1025 lab=vdd}
C {lab_pin.sym} 80 800 0 0 {name=l1026 lab=mask}
C {lab_pin.sym} 120 830 0 1 {name=l1027 lab=kd1}
C {lab_pin.sym} 120 800 0 1 {name=l1028 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MKA1N l=0.8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l1029 lab=kd1}
C {lab_pin.sym} 280 800 0 0 {name=l1030 lab=mask}
C {lab_pin.sym} 320 830 0 1 {name=l1031 lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l1032 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=MKA2P l=0.4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l1033 lab=vdd}
C {lab_pin.sym} 480 800 0 0 {name=l1034 lab=kd1}
C {lab_pin.sym} 520 830 0 1 {name=l1035 lab=kd2}
C {lab_pin.sym} 520 800 0 1 {name=l1036 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=MKA2N l=0.4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l1037 lab=kd2}
C {lab_pin.sym} 680 800 0 0 {name=l1038 lab=kd1}
C {lab_pin.sym} 720 830 0 1 {name=l1039 lab=vss}
C {lab_pin.sym} 720 800 0 1 {name=l1040 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MKT1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l1041 lab=kd}
C {lab_pin.sym} 880 800 0 0 {name=l1042 lab=clkb}
C {lab_pin.sym} 920 830 0 1 {name=l1043 lab=k}
C {lab_pin.sym} 920 800 0 1 {name=l1044 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 800 0 0 {name=MKT1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l1045 lab=kd}
C {lab_pin.sym} 1080 800 0 0 {name=l1046 lab=clki}
C {lab_pin.sym} 1120 830 0 1 {name=l1047 lab=k}
C {lab_pin.sym} 1120 800 0 1 {name=l1048 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MKI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l1049 lab=vdd}
C {lab_pin.sym} 1280 800 0 0 {name=l1050 lab=k}
C {lab_pin.sym} 1320 830 0 1 {name=l1051 lab=kb}
C {lab_pin.sym} 1320 800 0 1 {name=l1052 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MKI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l1053 lab=kb}
C {lab_pin.sym} 1480 800 0 0 {name=l1054 lab=k}
C {lab_pin.sym} 1520 830 0 1 {name=l1055 lab=vss}
C {lab_pin.sym} 1520 800 0 1 {name=l1056 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 800 0 0 {name=MKF1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 1 {name=l1057 lab=vdd}
C {lab_pin.sym} 1680 800 0 0 {name=l1058 lab=kb}
C {lab_pin.sym} 1720 830 0 1 {name=l1059 lab=kf}
C {lab_pin.sym} 1720 800 0 1 {name=l1060 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=MKF1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l1061 lab=kf}
C {lab_pin.sym} 80 1000 0 0 {name=l1062 lab=kb}
C {lab_pin.sym} 120 1030 0 1 {name=l1063 lab=vss}
C {lab_pin.sym} 120 1000 0 1 {name=l1064 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MKT2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l1065 lab=kf}
C {lab_pin.sym} 280 1000 0 0 {name=l1066 lab=clki}
C {lab_pin.sym} 320 1030 0 1 {name=l1067 lab=k}
C {lab_pin.sym} 320 1000 0 1 {name=l1068 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=MKT2P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l1069 lab=kf}
C {lab_pin.sym} 480 1000 0 0 {name=l1070 lab=clkb}
C {lab_pin.sym} 520 1030 0 1 {name=l1071 lab=k}
C {lab_pin.sym} 520 1000 0 1 {name=l1072 lab=vdd}
T {mq, minimum: two NOR inputs} 640 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=MKI2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l1073 lab=vdd}
C {lab_pin.sym} 680 1000 0 0 {name=l1074 lab=kb}
C {lab_pin.sym} 720 1030 0 1 {name=l1075 lab=mq}
C {lab_pin.sym} 720 1000 0 1 {name=l1076 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MKI2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l1077 lab=mq}
C {lab_pin.sym} 880 1000 0 0 {name=l1078 lab=kb}
C {lab_pin.sym} 920 1030 0 1 {name=l1079 lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l1080 lab=vss}
C {ipin.sym} 2000 -300 0 0 {name=p1 lab=din}
C {ipin.sym} 2000 -330 0 0 {name=p9 lab=mask}
C {ipin.sym} 2000 -270 0 0 {name=p2 lab=clk}
C {ipin.sym} 2000 -240 0 0 {name=p3 lab=sen}
C {opin.sym} 2000 -210 0 0 {name=p4 lab=q}
C {opin.sym} 2000 -180 0 0 {name=p5 lab=sl}
C {opin.sym} 2000 -150 0 0 {name=p6 lab=slb}
C {iopin.sym} 2000 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} 2000 -90 0 0 {name=p8 lab=vss}
T {edge squaring after the long gates, minimum length: a slow edge on m would reach qs and qb late} 40 1130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=MDA3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l3001 lab=vdd}
C {lab_pin.sym} 80 1200 0 0 {name=l3002 lab=dd2}
C {lab_pin.sym} 120 1230 0 1 {name=l3003 lab=dd3}
C {lab_pin.sym} 120 1200 0 1 {name=l3004 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1200 0 0 {name=MDA3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1170 0 1 {name=l3005 lab=dd3}
C {lab_pin.sym} 230 1200 0 0 {name=l3006 lab=dd2}
C {lab_pin.sym} 270 1230 0 1 {name=l3007 lab=vss}
C {lab_pin.sym} 270 1200 0 1 {name=l3008 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MDA4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l3009 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l3010 lab=dd3}
C {lab_pin.sym} 420 1230 0 1 {name=l3011 lab=dd}
C {lab_pin.sym} 420 1200 0 1 {name=l3012 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1200 0 0 {name=MDA4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 1170 0 1 {name=l3013 lab=dd}
C {lab_pin.sym} 530 1200 0 0 {name=l3014 lab=dd3}
C {lab_pin.sym} 570 1230 0 1 {name=l3015 lab=vss}
C {lab_pin.sym} 570 1200 0 1 {name=l3016 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MKA3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l3017 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l3018 lab=kd2}
C {lab_pin.sym} 820 1230 0 1 {name=l3019 lab=kd3}
C {lab_pin.sym} 820 1200 0 1 {name=l3020 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 1200 0 0 {name=MKA3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 1170 0 1 {name=l3021 lab=kd3}
C {lab_pin.sym} 930 1200 0 0 {name=l3022 lab=kd2}
C {lab_pin.sym} 970 1230 0 1 {name=l3023 lab=vss}
C {lab_pin.sym} 970 1200 0 1 {name=l3024 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=MKA4P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l3025 lab=vdd}
C {lab_pin.sym} 1080 1200 0 0 {name=l3026 lab=kd3}
C {lab_pin.sym} 1120 1230 0 1 {name=l3027 lab=kd}
C {lab_pin.sym} 1120 1200 0 1 {name=l3028 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1200 0 0 {name=MKA4N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1170 0 1 {name=l3029 lab=kd}
C {lab_pin.sym} 1230 1200 0 0 {name=l3030 lab=kd3}
C {lab_pin.sym} 1270 1230 0 1 {name=l3031 lab=vss}
C {lab_pin.sym} 1270 1200 0 1 {name=l3032 lab=vss}
