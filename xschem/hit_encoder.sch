v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Hit encoder: hit, multi and the lowest matching address from the sixteen match flags} 0 -2300 0 0 0.3 0.3 {}
T {Binary tree of pairs, fours and eights. Each level passes its any, multi and lowest-address bits} 0 -2240 0 0 0.15 0.15 {}
T {in alternating polarity, so every level is one inverting gate.} 0 -2220 0 0 0.15 0.15 {}
T {smallest input: each flag sees one or two small gates} 120 -1980 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -1910 0 0 {name=xflag0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -1910 0 0 {name=l1 lab=match[0]}
C {lab_pin.sym} 240 -1910 0 1 {name=l2 lab=match_b0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -1810 0 0 {name=xflag1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -1810 0 0 {name=l3 lab=match[1]}
C {lab_pin.sym} 240 -1810 0 1 {name=l4 lab=match_b1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -1710 0 0 {name=xflag2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -1710 0 0 {name=l5 lab=match[2]}
C {lab_pin.sym} 240 -1710 0 1 {name=l6 lab=match_b2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -1610 0 0 {name=xflag3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -1610 0 0 {name=l7 lab=match[3]}
C {lab_pin.sym} 240 -1610 0 1 {name=l8 lab=match_b3}
T {pair any} 820 -1980 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 -1900 0 0 {name=xany2_0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -1920 0 0 {name=l9 lab=match_b0}
C {lab_pin.sym} 840 -1880 0 0 {name=l10 lab=match_b1}
C {lab_pin.sym} 960 -1900 0 1 {name=l11 lab=any2_0}
T {pair both high} 820 -1840 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -1760 0 0 {name=xboth2_0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -1780 0 0 {name=l12 lab=match_b0}
C {lab_pin.sym} 840 -1740 0 0 {name=l13 lab=match_b1}
C {lab_pin.sym} 960 -1760 0 1 {name=l14 lab=both2_0}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 -1640 0 0 {name=xany2_1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -1660 0 0 {name=l15 lab=match_b2}
C {lab_pin.sym} 840 -1620 0 0 {name=l16 lab=match_b3}
C {lab_pin.sym} 960 -1640 0 1 {name=l17 lab=any2_1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -1520 0 0 {name=xboth2_1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -1540 0 0 {name=l18 lab=match_b2}
C {lab_pin.sym} 840 -1500 0 0 {name=l19 lab=match_b3}
C {lab_pin.sym} 960 -1520 0 1 {name=l20 lab=both2_1}
T {upper pair lowest odd, flag taken raw to save a level} 820 -1460 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -1380 0 0 {name=xodd2_1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -1400 0 0 {name=l21 lab=match[2]}
C {lab_pin.sym} 840 -1360 0 0 {name=l22 lab=match_b3}
C {lab_pin.sym} 960 -1380 0 1 {name=l23 lab=odd2_1}
T {lowest bit 0 of four, one gate on the raw flag 1} 1520 -1980 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1600 -1880 0 0 {name=xlow4b0_0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1520 -1920 0 0 {name=l24 lab=match[1]}
C {lab_pin.sym} 1520 -1880 0 0 {name=l25 lab=odd2_1}
C {lab_pin.sym} 1520 -1840 0 0 {name=l26 lab=match_b0}
C {lab_pin.sym} 1680 -1880 0 1 {name=l27 lab=low4b0_b0}
T {lowest bit 1 of four} 1520 -1800 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1600 -1700 0 0 {name=xlow4b1_0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1540 -1740 0 0 {name=l28 lab=match_b0}
C {lab_pin.sym} 1540 -1700 0 0 {name=l29 lab=match_b1}
C {lab_pin.sym} 1540 -1660 0 0 {name=l30 lab=any2_1}
C {lab_pin.sym} 1660 -1700 0 1 {name=l31 lab=low4b1_b0}
T {any of four, positive, straight from the inverted flags} 1520 -1620 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 1600 -1500 0 0 {name=xany4_0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1540 -1560 0 0 {name=l32 lab=match_b0}
C {lab_pin.sym} 1540 -1520 0 0 {name=l33 lab=match_b1}
C {lab_pin.sym} 1540 -1480 0 0 {name=l34 lab=match_b2}
C {lab_pin.sym} 1540 -1440 0 0 {name=l35 lab=match_b3}
C {lab_pin.sym} 1660 -1500 0 1 {name=l36 lab=any4_0}
T {none of four} 1520 -1400 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 -1320 0 0 {name=xnone4_0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1540 -1340 0 0 {name=l37 lab=any2_0}
C {lab_pin.sym} 1540 -1300 0 0 {name=l38 lab=any2_1}
C {lab_pin.sym} 1660 -1320 0 1 {name=l39 lab=none4_0}
T {at most one of four, B2 tied high for a three-term NOR} 1520 -1260 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 1600 -1120 0 0 {name=xsingle4_0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1520 -1200 0 0 {name=l40 lab=any2_0}
C {lab_pin.sym} 1520 -1160 0 0 {name=l41 lab=any2_1}
C {lab_pin.sym} 1520 -1120 0 0 {name=l42 lab=both2_0}
C {lab_pin.sym} 1520 -1080 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1520 -1040 0 0 {name=l44 lab=both2_1}
C {lab_pin.sym} 1680 -1120 0 1 {name=l45 lab=single4_0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -1510 0 0 {name=xflag4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -1510 0 0 {name=l46 lab=match[4]}
C {lab_pin.sym} 240 -1510 0 1 {name=l47 lab=match_b4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -1410 0 0 {name=xflag5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -1410 0 0 {name=l48 lab=match[5]}
C {lab_pin.sym} 240 -1410 0 1 {name=l49 lab=match_b5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -1310 0 0 {name=xflag6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -1310 0 0 {name=l50 lab=match[6]}
C {lab_pin.sym} 240 -1310 0 1 {name=l51 lab=match_b6}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -1210 0 0 {name=xflag7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -1210 0 0 {name=l52 lab=match[7]}
C {lab_pin.sym} 240 -1210 0 1 {name=l53 lab=match_b7}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 -1260 0 0 {name=xany2_2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -1280 0 0 {name=l54 lab=match_b4}
C {lab_pin.sym} 840 -1240 0 0 {name=l55 lab=match_b5}
C {lab_pin.sym} 960 -1260 0 1 {name=l56 lab=any2_2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -1140 0 0 {name=xboth2_2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -1160 0 0 {name=l57 lab=match_b4}
C {lab_pin.sym} 840 -1120 0 0 {name=l58 lab=match_b5}
C {lab_pin.sym} 960 -1140 0 1 {name=l59 lab=both2_2}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 -1020 0 0 {name=xany2_3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -1040 0 0 {name=l60 lab=match_b6}
C {lab_pin.sym} 840 -1000 0 0 {name=l61 lab=match_b7}
C {lab_pin.sym} 960 -1020 0 1 {name=l62 lab=any2_3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -900 0 0 {name=xboth2_3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -920 0 0 {name=l63 lab=match_b6}
C {lab_pin.sym} 840 -880 0 0 {name=l64 lab=match_b7}
C {lab_pin.sym} 960 -900 0 1 {name=l65 lab=both2_3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -780 0 0 {name=xodd2_3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -800 0 0 {name=l66 lab=match[6]}
C {lab_pin.sym} 840 -760 0 0 {name=l67 lab=match_b7}
C {lab_pin.sym} 960 -780 0 1 {name=l68 lab=odd2_3}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1600 -920 0 0 {name=xlow4b0_1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1520 -960 0 0 {name=l69 lab=match[5]}
C {lab_pin.sym} 1520 -920 0 0 {name=l70 lab=odd2_3}
C {lab_pin.sym} 1520 -880 0 0 {name=l71 lab=match_b4}
C {lab_pin.sym} 1680 -920 0 1 {name=l72 lab=low4b0_b1}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1600 -760 0 0 {name=xlow4b1_1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1540 -800 0 0 {name=l73 lab=match_b4}
C {lab_pin.sym} 1540 -760 0 0 {name=l74 lab=match_b5}
C {lab_pin.sym} 1540 -720 0 0 {name=l75 lab=any2_3}
C {lab_pin.sym} 1660 -760 0 1 {name=l76 lab=low4b1_b1}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 1600 -580 0 0 {name=xany4_1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1540 -640 0 0 {name=l77 lab=match_b4}
C {lab_pin.sym} 1540 -600 0 0 {name=l78 lab=match_b5}
C {lab_pin.sym} 1540 -560 0 0 {name=l79 lab=match_b6}
C {lab_pin.sym} 1540 -520 0 0 {name=l80 lab=match_b7}
C {lab_pin.sym} 1660 -580 0 1 {name=l81 lab=any4_1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 -420 0 0 {name=xnone4_1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1540 -440 0 0 {name=l82 lab=any2_2}
C {lab_pin.sym} 1540 -400 0 0 {name=l83 lab=any2_3}
C {lab_pin.sym} 1660 -420 0 1 {name=l84 lab=none4_1}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 1600 -240 0 0 {name=xsingle4_1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1520 -320 0 0 {name=l85 lab=any2_2}
C {lab_pin.sym} 1520 -280 0 0 {name=l86 lab=any2_3}
C {lab_pin.sym} 1520 -240 0 0 {name=l87 lab=both2_2}
C {lab_pin.sym} 1520 -200 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1520 -160 0 0 {name=l89 lab=both2_3}
C {lab_pin.sym} 1680 -240 0 1 {name=l90 lab=single4_1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -1110 0 0 {name=xflag8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -1110 0 0 {name=l91 lab=match[8]}
C {lab_pin.sym} 240 -1110 0 1 {name=l92 lab=match_b8}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -1010 0 0 {name=xflag9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -1010 0 0 {name=l93 lab=match[9]}
C {lab_pin.sym} 240 -1010 0 1 {name=l94 lab=match_b9}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -910 0 0 {name=xflag10 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -910 0 0 {name=l95 lab=match[10]}
C {lab_pin.sym} 240 -910 0 1 {name=l96 lab=match_b10}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -810 0 0 {name=xflag11 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -810 0 0 {name=l97 lab=match[11]}
C {lab_pin.sym} 240 -810 0 1 {name=l98 lab=match_b11}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 -660 0 0 {name=xany2_4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -680 0 0 {name=l99 lab=match_b8}
C {lab_pin.sym} 840 -640 0 0 {name=l100 lab=match_b9}
C {lab_pin.sym} 960 -660 0 1 {name=l101 lab=any2_4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -540 0 0 {name=xboth2_4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -560 0 0 {name=l102 lab=match_b8}
C {lab_pin.sym} 840 -520 0 0 {name=l103 lab=match_b9}
C {lab_pin.sym} 960 -540 0 1 {name=l104 lab=both2_4}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 -420 0 0 {name=xany2_5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -440 0 0 {name=l105 lab=match_b10}
C {lab_pin.sym} 840 -400 0 0 {name=l106 lab=match_b11}
C {lab_pin.sym} 960 -420 0 1 {name=l107 lab=any2_5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -300 0 0 {name=xboth2_5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -320 0 0 {name=l108 lab=match_b10}
C {lab_pin.sym} 840 -280 0 0 {name=l109 lab=match_b11}
C {lab_pin.sym} 960 -300 0 1 {name=l110 lab=both2_5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 -180 0 0 {name=xodd2_5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -200 0 0 {name=l111 lab=match[10]}
C {lab_pin.sym} 840 -160 0 0 {name=l112 lab=match_b11}
C {lab_pin.sym} 960 -180 0 1 {name=l113 lab=odd2_5}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1600 -40 0 0 {name=xlow4b0_2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1520 -80 0 0 {name=l114 lab=match[9]}
C {lab_pin.sym} 1520 -40 0 0 {name=l115 lab=odd2_5}
C {lab_pin.sym} 1520 0 0 0 {name=l116 lab=match_b8}
C {lab_pin.sym} 1680 -40 0 1 {name=l117 lab=low4b0_b2}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1600 120 0 0 {name=xlow4b1_2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1540 80 0 0 {name=l118 lab=match_b8}
C {lab_pin.sym} 1540 120 0 0 {name=l119 lab=match_b9}
C {lab_pin.sym} 1540 160 0 0 {name=l120 lab=any2_5}
C {lab_pin.sym} 1660 120 0 1 {name=l121 lab=low4b1_b2}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 1600 300 0 0 {name=xany4_2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1540 240 0 0 {name=l122 lab=match_b8}
C {lab_pin.sym} 1540 280 0 0 {name=l123 lab=match_b9}
C {lab_pin.sym} 1540 320 0 0 {name=l124 lab=match_b10}
C {lab_pin.sym} 1540 360 0 0 {name=l125 lab=match_b11}
C {lab_pin.sym} 1660 300 0 1 {name=l126 lab=any4_2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 460 0 0 {name=xnone4_2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1540 440 0 0 {name=l127 lab=any2_4}
C {lab_pin.sym} 1540 480 0 0 {name=l128 lab=any2_5}
C {lab_pin.sym} 1660 460 0 1 {name=l129 lab=none4_2}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 1600 640 0 0 {name=xsingle4_2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1520 560 0 0 {name=l130 lab=any2_4}
C {lab_pin.sym} 1520 600 0 0 {name=l131 lab=any2_5}
C {lab_pin.sym} 1520 640 0 0 {name=l132 lab=both2_4}
C {lab_pin.sym} 1520 680 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1520 720 0 0 {name=l134 lab=both2_5}
C {lab_pin.sym} 1680 640 0 1 {name=l135 lab=single4_2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -710 0 0 {name=xflag12 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -710 0 0 {name=l136 lab=match[12]}
C {lab_pin.sym} 240 -710 0 1 {name=l137 lab=match_b12}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -610 0 0 {name=xflag13 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -610 0 0 {name=l138 lab=match[13]}
C {lab_pin.sym} 240 -610 0 1 {name=l139 lab=match_b13}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -510 0 0 {name=xflag14 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -510 0 0 {name=l140 lab=match[14]}
C {lab_pin.sym} 240 -510 0 1 {name=l141 lab=match_b14}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -410 0 0 {name=xflag15 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -410 0 0 {name=l142 lab=match[15]}
C {lab_pin.sym} 240 -410 0 1 {name=l143 lab=match_b15}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 -60 0 0 {name=xany2_6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -80 0 0 {name=l144 lab=match_b12}
C {lab_pin.sym} 840 -40 0 0 {name=l145 lab=match_b13}
C {lab_pin.sym} 960 -60 0 1 {name=l146 lab=any2_6}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 60 0 0 {name=xboth2_6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 40 0 0 {name=l147 lab=match_b12}
C {lab_pin.sym} 840 80 0 0 {name=l148 lab=match_b13}
C {lab_pin.sym} 960 60 0 1 {name=l149 lab=both2_6}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 900 180 0 0 {name=xany2_7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 160 0 0 {name=l150 lab=match_b14}
C {lab_pin.sym} 840 200 0 0 {name=l151 lab=match_b15}
C {lab_pin.sym} 960 180 0 1 {name=l152 lab=any2_7}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 300 0 0 {name=xboth2_7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 280 0 0 {name=l153 lab=match_b14}
C {lab_pin.sym} 840 320 0 0 {name=l154 lab=match_b15}
C {lab_pin.sym} 960 300 0 1 {name=l155 lab=both2_7}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 900 420 0 0 {name=xodd2_7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 400 0 0 {name=l156 lab=match[14]}
C {lab_pin.sym} 840 440 0 0 {name=l157 lab=match_b15}
C {lab_pin.sym} 960 420 0 1 {name=l158 lab=odd2_7}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1600 840 0 0 {name=xlow4b0_3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1520 800 0 0 {name=l159 lab=match[13]}
C {lab_pin.sym} 1520 840 0 0 {name=l160 lab=odd2_7}
C {lab_pin.sym} 1520 880 0 0 {name=l161 lab=match_b12}
C {lab_pin.sym} 1680 840 0 1 {name=l162 lab=low4b0_b3}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1600 1000 0 0 {name=xlow4b1_3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1540 960 0 0 {name=l163 lab=match_b12}
C {lab_pin.sym} 1540 1000 0 0 {name=l164 lab=match_b13}
C {lab_pin.sym} 1540 1040 0 0 {name=l165 lab=any2_7}
C {lab_pin.sym} 1660 1000 0 1 {name=l166 lab=low4b1_b3}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 1600 1180 0 0 {name=xany4_3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1540 1120 0 0 {name=l167 lab=match_b12}
C {lab_pin.sym} 1540 1160 0 0 {name=l168 lab=match_b13}
C {lab_pin.sym} 1540 1200 0 0 {name=l169 lab=match_b14}
C {lab_pin.sym} 1540 1240 0 0 {name=l170 lab=match_b15}
C {lab_pin.sym} 1660 1180 0 1 {name=l171 lab=any4_3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 1340 0 0 {name=xnone4_3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1540 1320 0 0 {name=l172 lab=any2_6}
C {lab_pin.sym} 1540 1360 0 0 {name=l173 lab=any2_7}
C {lab_pin.sym} 1660 1340 0 1 {name=l174 lab=none4_3}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 1600 1520 0 0 {name=xsingle4_3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1520 1440 0 0 {name=l175 lab=any2_6}
C {lab_pin.sym} 1520 1480 0 0 {name=l176 lab=any2_7}
C {lab_pin.sym} 1520 1520 0 0 {name=l177 lab=both2_6}
C {lab_pin.sym} 1520 1560 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1520 1600 0 0 {name=l179 lab=both2_7}
C {lab_pin.sym} 1680 1520 0 1 {name=l180 lab=single4_3}
T {lower four's bit, or upper four's when the lower is empty} 2220 -1980 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 2300 -1880 0 0 {name=xlow8b0_0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2220 -1920 0 0 {name=l181 lab=any4_0}
C {lab_pin.sym} 2220 -1880 0 0 {name=l182 lab=low4b0_b1}
C {lab_pin.sym} 2220 -1840 0 0 {name=l183 lab=low4b0_b0}
C {lab_pin.sym} 2380 -1880 0 1 {name=l184 lab=low8b0_0}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 2300 -1720 0 0 {name=xlow8b1_0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2220 -1760 0 0 {name=l185 lab=any4_0}
C {lab_pin.sym} 2220 -1720 0 0 {name=l186 lab=low4b1_b1}
C {lab_pin.sym} 2220 -1680 0 0 {name=l187 lab=low4b1_b0}
C {lab_pin.sym} 2380 -1720 0 1 {name=l188 lab=low8b1_0}
T {lowest bit 2 of eight} 2220 -1640 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2300 -1560 0 0 {name=xlow8b2_0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2240 -1580 0 0 {name=l189 lab=any4_0}
C {lab_pin.sym} 2240 -1540 0 0 {name=l190 lab=none4_1}
C {lab_pin.sym} 2360 -1560 0 1 {name=l191 lab=low8b2_0}
T {any of eight} 2220 -1500 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2300 -1420 0 0 {name=xany8_0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2240 -1440 0 0 {name=l192 lab=none4_0}
C {lab_pin.sym} 2240 -1400 0 0 {name=l193 lab=none4_1}
C {lab_pin.sym} 2360 -1420 0 1 {name=l194 lab=any8_0}
T {none of eight, x2 for the five top gates on the lower half} 2220 -1360 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 2300 -1280 0 0 {name=xnone8_0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2240 -1300 0 0 {name=l195 lab=any4_0}
C {lab_pin.sym} 2240 -1260 0 0 {name=l196 lab=any4_1}
C {lab_pin.sym} 2360 -1280 0 1 {name=l197 lab=none8_0}
T {both fours hit, low} 2220 -1220 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2300 -1140 0 0 {name=xpair8_0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2240 -1160 0 0 {name=l198 lab=any4_0}
C {lab_pin.sym} 2240 -1120 0 0 {name=l199 lab=any4_1}
C {lab_pin.sym} 2360 -1140 0 1 {name=l200 lab=pair8_0}
T {more than one of eight} 2220 -1080 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2300 -980 0 0 {name=xmulti8_0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2240 -1020 0 0 {name=l201 lab=single4_0}
C {lab_pin.sym} 2240 -980 0 0 {name=l202 lab=single4_1}
C {lab_pin.sym} 2240 -940 0 0 {name=l203 lab=pair8_0}
C {lab_pin.sym} 2360 -980 0 1 {name=l204 lab=multi8_0}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 2300 -820 0 0 {name=xlow8b0_1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2220 -860 0 0 {name=l205 lab=any4_2}
C {lab_pin.sym} 2220 -820 0 0 {name=l206 lab=low4b0_b3}
C {lab_pin.sym} 2220 -780 0 0 {name=l207 lab=low4b0_b2}
C {lab_pin.sym} 2380 -820 0 1 {name=l208 lab=low8b0_1}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 2300 -660 0 0 {name=xlow8b1_1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2220 -700 0 0 {name=l209 lab=any4_2}
C {lab_pin.sym} 2220 -660 0 0 {name=l210 lab=low4b1_b3}
C {lab_pin.sym} 2220 -620 0 0 {name=l211 lab=low4b1_b2}
C {lab_pin.sym} 2380 -660 0 1 {name=l212 lab=low8b1_1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2300 -520 0 0 {name=xlow8b2_1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2240 -540 0 0 {name=l213 lab=any4_2}
C {lab_pin.sym} 2240 -500 0 0 {name=l214 lab=none4_3}
C {lab_pin.sym} 2360 -520 0 1 {name=l215 lab=low8b2_1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2300 -400 0 0 {name=xany8_1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2240 -420 0 0 {name=l216 lab=none4_2}
C {lab_pin.sym} 2240 -380 0 0 {name=l217 lab=none4_3}
C {lab_pin.sym} 2360 -400 0 1 {name=l218 lab=any8_1}
T {none of eight, upper half: one load} 2220 -340 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2300 -260 0 0 {name=xnone8_1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2240 -280 0 0 {name=l219 lab=any4_2}
C {lab_pin.sym} 2240 -240 0 0 {name=l220 lab=any4_3}
C {lab_pin.sym} 2360 -260 0 1 {name=l221 lab=none8_1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2300 -140 0 0 {name=xpair8_1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2240 -160 0 0 {name=l222 lab=any4_2}
C {lab_pin.sym} 2240 -120 0 0 {name=l223 lab=any4_3}
C {lab_pin.sym} 2360 -140 0 1 {name=l224 lab=pair8_1}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2300 0 0 0 {name=xmulti8_1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2240 -40 0 0 {name=l225 lab=single4_2}
C {lab_pin.sym} 2240 0 0 0 {name=l226 lab=single4_3}
C {lab_pin.sym} 2240 40 0 0 {name=l227 lab=pair8_1}
C {lab_pin.sym} 2360 0 0 1 {name=l228 lab=multi8_1}
T {lower eight's bit, or upper eight's when the lower is empty} 2920 -1980 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 3000 -1880 0 0 {name=xlow16b0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2920 -1920 0 0 {name=l229 lab=none8_0}
C {lab_pin.sym} 2920 -1880 0 0 {name=l230 lab=low8b0_1}
C {lab_pin.sym} 2920 -1840 0 0 {name=l231 lab=low8b0_0}
C {lab_pin.sym} 3080 -1880 0 1 {name=l232 lab=low16b0_b}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 3000 -1720 0 0 {name=xlow16b1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2920 -1760 0 0 {name=l233 lab=none8_0}
C {lab_pin.sym} 2920 -1720 0 0 {name=l234 lab=low8b1_1}
C {lab_pin.sym} 2920 -1680 0 0 {name=l235 lab=low8b1_0}
C {lab_pin.sym} 3080 -1720 0 1 {name=l236 lab=low16b1_b}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 3000 -1560 0 0 {name=xlow16b2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2920 -1600 0 0 {name=l237 lab=none8_0}
C {lab_pin.sym} 2920 -1560 0 0 {name=l238 lab=low8b2_1}
C {lab_pin.sym} 2920 -1520 0 0 {name=l239 lab=low8b2_0}
C {lab_pin.sym} 3080 -1560 0 1 {name=l240 lab=low16b2_b}
T {lowest bit 3} 2920 -1480 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 3000 -1400 0 0 {name=xlow16b3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2940 -1420 0 0 {name=l241 lab=none8_0}
C {lab_pin.sym} 2940 -1380 0 0 {name=l242 lab=any8_1}
C {lab_pin.sym} 3060 -1400 0 1 {name=l243 lab=low16b3_b}
T {at most one of sixteen} 2920 -1340 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_a221oi_1.sym} 3000 -1200 0 0 {name=xsingle16 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2920 -1280 0 0 {name=l244 lab=any8_0}
C {lab_pin.sym} 2920 -1240 0 0 {name=l245 lab=any8_1}
C {lab_pin.sym} 2920 -1200 0 0 {name=l246 lab=multi8_0}
C {lab_pin.sym} 2920 -1160 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 2920 -1120 0 0 {name=l248 lab=multi8_1}
C {lab_pin.sym} 3080 -1200 0 1 {name=l249 lab=single16}
T {hit drives its pin straight, x2 for the pin load} 2920 -1080 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 3000 -1000 0 0 {name=xhit VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2940 -1020 0 0 {name=l250 lab=none8_0}
C {lab_pin.sym} 2940 -980 0 0 {name=l251 lab=none8_1}
C {lab_pin.sym} 3060 -1000 0 1 {name=l252 lab=hit}
T {x2 output inverters for the pin load} 3620 -1980 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3700 -1910 0 0 {name=xaddr0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3660 -1910 0 0 {name=l253 lab=low16b0_b}
C {lab_pin.sym} 3740 -1910 0 1 {name=l254 lab=hit_addr[0]}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3700 -1810 0 0 {name=xaddr1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3660 -1810 0 0 {name=l255 lab=low16b1_b}
C {lab_pin.sym} 3740 -1810 0 1 {name=l256 lab=hit_addr[1]}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3700 -1710 0 0 {name=xaddr2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3660 -1710 0 0 {name=l257 lab=low16b2_b}
C {lab_pin.sym} 3740 -1710 0 1 {name=l258 lab=hit_addr[2]}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3700 -1610 0 0 {name=xaddr3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3660 -1610 0 0 {name=l259 lab=low16b3_b}
C {lab_pin.sym} 3740 -1610 0 1 {name=l260 lab=hit_addr[3]}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 3700 -1510 0 0 {name=xmulti VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3660 -1510 0 0 {name=l261 lab=single16}
C {lab_pin.sym} 3740 -1510 0 1 {name=l262 lab=multi}
C {ipin.sym} 3400 -2000 0 0 {name=p263 lab=match[15:0]}
C {opin.sym} 3400 -1970 0 0 {name=p264 lab=hit}
C {opin.sym} 3400 -1940 0 0 {name=p265 lab=hit_addr[3:0]}
C {opin.sym} 3400 -1910 0 0 {name=p266 lab=multi}
C {iopin.sym} 3400 -1880 0 0 {name=p267 lab=vdd}
C {iopin.sym} 3400 -1850 0 0 {name=p268 lab=vss}
