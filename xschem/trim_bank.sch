v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim bank: 15 identical cap_cmim units on rml in groups of 1, 2, 4 and 8} 0 -640 0 0 0.3 0.3 {}
T {unit 2.42u x 2.42u cap_cmim: one 55 ps step over the rml swing from vdd to the detector trip} 0 -590 0 0 0.15 0.15 {}
T {switch, PMOS 0.5u: holds the bottom plate at vdd while the unit is selected. A deselected} 0 -570 0 0 0.15 0.15 {}
T {plate floats at vdd and follows rml, so the unit adds only the plate's own junction to rml.} 0 -550 0 0 0.15 0.15 {}
T {The plate never leaves the rails, so no switch conducts backwards and no code is remembered.} 0 -530 0 0 0.15 0.15 {}
T {W sets the unit's time constant against the fast rml slope at low codes, and the floating plate's load.} 0 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -380 0 0 {name=MPINV0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -410 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} 180 -380 0 0 {name=p2 lab=trim[0]}
C {lab_pin.sym} 220 -350 0 1 {name=p3 lab=trim_b[0]}
C {lab_pin.sym} 220 -380 0 1 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -280 0 0 {name=MNINV0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -310 0 1 {name=p5 lab=trim_b[0]}
C {lab_pin.sym} 180 -280 0 0 {name=p6 lab=trim[0]}
C {lab_pin.sym} 220 -250 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 220 -280 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -380 0 0 {name=MPINV1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -410 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} 780 -380 0 0 {name=p10 lab=trim[1]}
C {lab_pin.sym} 820 -350 0 1 {name=p11 lab=trim_b[1]}
C {lab_pin.sym} 820 -380 0 1 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -280 0 0 {name=MNINV1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -310 0 1 {name=p13 lab=trim_b[1]}
C {lab_pin.sym} 780 -280 0 0 {name=p14 lab=trim[1]}
C {lab_pin.sym} 820 -250 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 820 -280 0 1 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -380 0 0 {name=MPINV2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -410 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} 1380 -380 0 0 {name=p18 lab=trim[2]}
C {lab_pin.sym} 1420 -350 0 1 {name=p19 lab=trim_b[2]}
C {lab_pin.sym} 1420 -380 0 1 {name=p20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -280 0 0 {name=MNINV2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -310 0 1 {name=p21 lab=trim_b[2]}
C {lab_pin.sym} 1380 -280 0 0 {name=p22 lab=trim[2]}
C {lab_pin.sym} 1420 -250 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 1420 -280 0 1 {name=p24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -380 0 0 {name=MPINV3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -410 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} 1980 -380 0 0 {name=p26 lab=trim[3]}
C {lab_pin.sym} 2020 -350 0 1 {name=p27 lab=trim_b[3]}
C {lab_pin.sym} 2020 -380 0 1 {name=p28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -280 0 0 {name=MNINV3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -310 0 1 {name=p29 lab=trim_b[3]}
C {lab_pin.sym} 1980 -280 0 0 {name=p30 lab=trim[3]}
C {lab_pin.sym} 2020 -250 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 2020 -280 0 1 {name=p32 lab=vss}
T {local complements, P 0.6u / N 0.3u: up to 8 switch gates, changed only in restore} 0 -440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 220 -80 0 0 {name=C0_0 model=cap_cmim w=2.42u l=2.42u m=1 spiceprefix=X}
C {lab_pin.sym} 220 -110 0 1 {name=p33 lab=rml}
C {lab_pin.sym} 220 -50 0 1 {name=p34 lab=plate0_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 40 0 0 {name=MPSW0_0 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=p35 lab=vdd}
C {lab_pin.sym} 180 40 0 0 {name=p36 lab=trim_b[0]}
C {lab_pin.sym} 220 70 0 1 {name=p37 lab=plate0_0}
C {lab_pin.sym} 220 40 0 1 {name=p38 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 620 -80 0 0 {name=C1_0 model=cap_cmim w=2.42u l=2.42u m=1 spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=p39 lab=rml}
C {lab_pin.sym} 620 -50 0 1 {name=p40 lab=plate1_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 40 0 0 {name=MPSW1_0 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 10 0 1 {name=p41 lab=vdd}
C {lab_pin.sym} 580 40 0 0 {name=p42 lab=trim_b[1]}
C {lab_pin.sym} 620 70 0 1 {name=p43 lab=plate1_0}
C {lab_pin.sym} 620 40 0 1 {name=p44 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1020 -80 0 0 {name=C1_1 model=cap_cmim w=2.42u l=2.42u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -110 0 1 {name=p45 lab=rml}
C {lab_pin.sym} 1020 -50 0 1 {name=p46 lab=plate1_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 40 0 0 {name=MPSW1_1 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=p47 lab=vdd}
C {lab_pin.sym} 980 40 0 0 {name=p48 lab=trim_b[1]}
C {lab_pin.sym} 1020 70 0 1 {name=p49 lab=plate1_1}
C {lab_pin.sym} 1020 40 0 1 {name=p50 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1420 -80 0 0 {name=C2_0 model=cap_cmim w=2.42u l=2.42u m=1 spiceprefix=X}
C {lab_pin.sym} 1420 -110 0 1 {name=p51 lab=rml}
C {lab_pin.sym} 1420 -50 0 1 {name=p52 lab=plate2_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 40 0 0 {name=MPSW2_0 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 10 0 1 {name=p53 lab=vdd}
C {lab_pin.sym} 1380 40 0 0 {name=p54 lab=trim_b[2]}
C {lab_pin.sym} 1420 70 0 1 {name=p55 lab=plate2_0}
C {lab_pin.sym} 1420 40 0 1 {name=p56 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1820 -80 0 0 {name=C2_1 model=cap_cmim w=2.42u l=2.42u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -110 0 1 {name=p57 lab=rml}
C {lab_pin.sym} 1820 -50 0 1 {name=p58 lab=plate2_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 40 0 0 {name=MPSW2_1 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 10 0 1 {name=p59 lab=vdd}
C {lab_pin.sym} 1780 40 0 0 {name=p60 lab=trim_b[2]}
C {lab_pin.sym} 1820 70 0 1 {name=p61 lab=plate2_1}
C {lab_pin.sym} 1820 40 0 1 {name=p62 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2220 -80 0 0 {name=C2_2 model=cap_cmim w=2.42u l=2.42u m=1 spiceprefix=X}
C {lab_pin.sym} 2220 -110 0 1 {name=p63 lab=rml}
C {lab_pin.sym} 2220 -50 0 1 {name=p64 lab=plate2_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 40 0 0 {name=MPSW2_2 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 10 0 1 {name=p65 lab=vdd}
C {lab_pin.sym} 2180 40 0 0 {name=p66 lab=trim_b[2]}
C {lab_pin.sym} 2220 70 0 1 {name=p67 lab=plate2_2}
C {lab_pin.sym} 2220 40 0 1 {name=p68 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2620 -80 0 0 {name=C2_3 model=cap_cmim w=2.42u l=2.42u m=1 spiceprefix=X}
C {lab_pin.sym} 2620 -110 0 1 {name=p69 lab=rml}
C {lab_pin.sym} 2620 -50 0 1 {name=p70 lab=plate2_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 40 0 0 {name=MPSW2_3 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 10 0 1 {name=p71 lab=vdd}
C {lab_pin.sym} 2580 40 0 0 {name=p72 lab=trim_b[2]}
C {lab_pin.sym} 2620 70 0 1 {name=p73 lab=plate2_3}
C {lab_pin.sym} 2620 40 0 1 {name=p74 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 3020 -80 0 0 {name=C3_0 model=cap_cmim w=2.42u l=2.42u m=1 spiceprefix=X}
C {lab_pin.sym} 3020 -110 0 1 {name=p75 lab=rml}
C {lab_pin.sym} 3020 -50 0 1 {name=p76 lab=plate3_0}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 40 0 0 {name=MPSW3_0 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 10 0 1 {name=p77 lab=vdd}
C {lab_pin.sym} 2980 40 0 0 {name=p78 lab=trim_b[3]}
C {lab_pin.sym} 3020 70 0 1 {name=p79 lab=plate3_0}
C {lab_pin.sym} 3020 40 0 1 {name=p80 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 220 220 0 0 {name=C3_1 model=cap_cmim w=2.42u l=2.42u m=1 spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=p81 lab=rml}
C {lab_pin.sym} 220 250 0 1 {name=p82 lab=plate3_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 340 0 0 {name=MPSW3_1 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=p83 lab=vdd}
C {lab_pin.sym} 180 340 0 0 {name=p84 lab=trim_b[3]}
C {lab_pin.sym} 220 370 0 1 {name=p85 lab=plate3_1}
C {lab_pin.sym} 220 340 0 1 {name=p86 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 620 220 0 0 {name=C3_2 model=cap_cmim w=2.42u l=2.42u m=1 spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=p87 lab=rml}
C {lab_pin.sym} 620 250 0 1 {name=p88 lab=plate3_2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 0 0 {name=MPSW3_2 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 310 0 1 {name=p89 lab=vdd}
C {lab_pin.sym} 580 340 0 0 {name=p90 lab=trim_b[3]}
C {lab_pin.sym} 620 370 0 1 {name=p91 lab=plate3_2}
C {lab_pin.sym} 620 340 0 1 {name=p92 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1020 220 0 0 {name=C3_3 model=cap_cmim w=2.42u l=2.42u m=1 spiceprefix=X}
C {lab_pin.sym} 1020 190 0 1 {name=p93 lab=rml}
C {lab_pin.sym} 1020 250 0 1 {name=p94 lab=plate3_3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 340 0 0 {name=MPSW3_3 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 310 0 1 {name=p95 lab=vdd}
C {lab_pin.sym} 980 340 0 0 {name=p96 lab=trim_b[3]}
C {lab_pin.sym} 1020 370 0 1 {name=p97 lab=plate3_3}
C {lab_pin.sym} 1020 340 0 1 {name=p98 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1420 220 0 0 {name=C3_4 model=cap_cmim w=2.42u l=2.42u m=1 spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=p99 lab=rml}
C {lab_pin.sym} 1420 250 0 1 {name=p100 lab=plate3_4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 340 0 0 {name=MPSW3_4 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 310 0 1 {name=p101 lab=vdd}
C {lab_pin.sym} 1380 340 0 0 {name=p102 lab=trim_b[3]}
C {lab_pin.sym} 1420 370 0 1 {name=p103 lab=plate3_4}
C {lab_pin.sym} 1420 340 0 1 {name=p104 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1820 220 0 0 {name=C3_5 model=cap_cmim w=2.42u l=2.42u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=p105 lab=rml}
C {lab_pin.sym} 1820 250 0 1 {name=p106 lab=plate3_5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 340 0 0 {name=MPSW3_5 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 310 0 1 {name=p107 lab=vdd}
C {lab_pin.sym} 1780 340 0 0 {name=p108 lab=trim_b[3]}
C {lab_pin.sym} 1820 370 0 1 {name=p109 lab=plate3_5}
C {lab_pin.sym} 1820 340 0 1 {name=p110 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2220 220 0 0 {name=C3_6 model=cap_cmim w=2.42u l=2.42u m=1 spiceprefix=X}
C {lab_pin.sym} 2220 190 0 1 {name=p111 lab=rml}
C {lab_pin.sym} 2220 250 0 1 {name=p112 lab=plate3_6}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 340 0 0 {name=MPSW3_6 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 310 0 1 {name=p113 lab=vdd}
C {lab_pin.sym} 2180 340 0 0 {name=p114 lab=trim_b[3]}
C {lab_pin.sym} 2220 370 0 1 {name=p115 lab=plate3_6}
C {lab_pin.sym} 2220 340 0 1 {name=p116 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2620 220 0 0 {name=C3_7 model=cap_cmim w=2.42u l=2.42u m=1 spiceprefix=X}
C {lab_pin.sym} 2620 190 0 1 {name=p117 lab=rml}
C {lab_pin.sym} 2620 250 0 1 {name=p118 lab=plate3_7}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 340 0 0 {name=MPSW3_7 l=0.13u w=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 310 0 1 {name=p119 lab=vdd}
C {lab_pin.sym} 2580 340 0 0 {name=p120 lab=trim_b[3]}
C {lab_pin.sym} 2620 370 0 1 {name=p121 lab=plate3_7}
C {lab_pin.sym} 2620 340 0 1 {name=p122 lab=vdd}
T {group 0 on trim[0]: 1 unit, group 1 on trim[1]: 2, group 2 on trim[2]: 4, group 3 on trim[3]: 8} 0 -200 0 0 0.15 0.15 {}
C {iopin.sym} 3800 -380 0 0 {name=p123 lab=rml}
C {ipin.sym} 3800 -350 0 0 {name=p124 lab=trim[3:0]}
C {iopin.sym} 3800 -320 0 0 {name=p125 lab=vdd}
C {iopin.sym} 3800 -290 0 0 {name=p126 lab=vss}
