v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control: input registers, evaluate and restore phases, trim latch} 0 -420 0 0 0.3 0.3 {}
T {rising edge: pre_b rises after the delayed clock, so a stale register never releases precharge; sen and se_en follow pre_b} 0 -395 0 0 0.15 0.15 {}
T {falling edge: sen and se_en fall one gate after clk, pre_b only after the delay chain, so search lines and se are low before precharge} 0 -375 0 0 0.15 0.15 {}
T {clock to 16 register bits and the control registers} 40 -270 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 100 -200 0 0 {name=xck VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 -200 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 140 -200 0 1 {name=l2 lab=ck}
T {operation registers} 240 -270 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 -200 0 0 {name=xsearch VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 -220 0 0 {name=l3 lab=ck}
C {lab_pin.sym} 210 -200 0 0 {name=l4 lab=search}
C {lab_pin.sym} 210 -180 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 390 -220 0 1 {name=l6 lab=sq}
C {lab_pin.sym} 390 -200 0 1 {name=l7 lab=sqn}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 -200 0 0 {name=xwrite VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 410 -220 0 0 {name=l8 lab=ck}
C {lab_pin.sym} 410 -200 0 0 {name=l9 lab=write}
C {lab_pin.sym} 410 -180 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 590 -220 0 1 {name=l11 lab=wq}
C {lab_pin.sym} 590 -200 0 1 {name=l12 lab=wqn}
T {write address register} 640 -270 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 700 -200 0 0 {name=xaddr[3:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 610 -220 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 610 -200 0 0 {name=l14 lab=addr[3:0]}
C {lab_pin.sym} 610 -180 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 790 -220 0 1 {name=l16 lab=a[3:0]}
C {lab_pin.sym} 790 -200 0 1 {name=l17 lab=an[3:0]}
T {both high is idle} 840 -270 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 900 -200 0 0 {name=xsop VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 -220 0 0 {name=l18 lab=sq}
C {lab_pin.sym} 840 -180 0 0 {name=l19 lab=wqn}
C {lab_pin.sym} 960 -200 0 1 {name=l20 lab=sop}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1100 -200 0 0 {name=xwop VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 -220 0 0 {name=l21 lab=wq}
C {lab_pin.sym} 1040 -180 0 0 {name=l22 lab=sqn}
C {lab_pin.sym} 1160 -200 0 1 {name=l23 lab=wop}
T {delay chain, longer than the register clock-to-Q at every corner} 1240 -270 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1300 -200 0 0 {name=xd1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1260 -200 0 0 {name=l24 lab=ck}
C {lab_pin.sym} 1340 -200 0 1 {name=l25 lab=ckd1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1500 -200 0 0 {name=xd2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1460 -200 0 0 {name=l26 lab=ckd1}
C {lab_pin.sym} 1540 -200 0 1 {name=l27 lab=ckd2}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1700 -200 0 0 {name=xd3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1660 -200 0 0 {name=l28 lab=ckd2}
C {lab_pin.sym} 1740 -200 0 1 {name=l29 lab=ckd3}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 100 0 0 0 {name=xd4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 0 0 0 {name=l30 lab=ckd3}
C {lab_pin.sym} 140 0 0 1 {name=l31 lab=ckd}
T {precharge released only for a search} 240 -70 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 0 0 0 {name=xpre VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 -20 0 0 {name=l32 lab=ckd}
C {lab_pin.sym} 240 20 0 0 {name=l33 lab=sop}
C {lab_pin.sym} 360 0 0 1 {name=l34 lab=prei}
T {17 precharge gates} 440 -70 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 500 0 0 0 {name=xpreb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 0 0 0 {name=l35 lab=prei}
C {lab_pin.sym} 540 0 0 1 {name=l36 lab=pre_b}
T {search lines enabled after precharge is off} 640 -70 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 700 0 0 0 {name=xsen VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 640 -20 0 0 {name=l37 lab=ck}
C {lab_pin.sym} 640 20 0 0 {name=l38 lab=pre_b}
C {lab_pin.sym} 760 0 0 1 {name=l39 lab=seni}
T {32 gating inputs in the search-line drivers} 840 -70 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 900 0 0 0 {name=xsenb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 0 0 0 {name=l40 lab=seni}
C {lab_pin.sym} 940 0 0 1 {name=l41 lab=sen}
T {sense enable allowed in the same window as sen} 1040 -70 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1100 0 0 0 {name=xseen VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 -20 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1040 20 0 0 {name=l43 lab=pre_b}
C {lab_pin.sym} 1160 0 0 1 {name=l44 lab=seeni}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1300 0 0 0 {name=xseenb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1260 0 0 0 {name=l45 lab=seeni}
C {lab_pin.sym} 1340 0 0 1 {name=l46 lab=se_en}
T {write window} 1440 -70 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1500 0 0 0 {name=xwen VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1440 -20 0 0 {name=l47 lab=ckd}
C {lab_pin.sym} 1440 20 0 0 {name=l48 lab=wop}
C {lab_pin.sym} 1560 0 0 1 {name=l49 lab=weni}
T {16 bit-line drivers and the word-line gates} 1640 -70 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1700 0 0 0 {name=xwenb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1660 0 0 0 {name=l50 lab=weni}
C {lab_pin.sym} 1740 0 0 1 {name=l51 lab=wen}
T {trim latch, open while clk is low so the code never moves in evaluate} 40 130 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 100 200 0 0 {name=xtrim[3:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 200 0 0 {name=l52 lab=trim[3:0]}
C {lab_pin.sym} 10 180 0 0 {name=l53 lab=ck}
C {lab_pin.sym} 10 220 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 190 180 0 1 {name=l55 lab=t[3:0]}
C {ipin.sym} 2000 -300 0 0 {name=p56 lab=clk}
C {ipin.sym} 2000 -270 0 0 {name=p57 lab=search}
C {ipin.sym} 2000 -240 0 0 {name=p58 lab=write}
C {ipin.sym} 2000 -210 0 0 {name=p59 lab=addr[3:0]}
C {ipin.sym} 2000 -180 0 0 {name=p60 lab=trim[3:0]}
C {opin.sym} 2000 -150 0 0 {name=p61 lab=ck}
C {opin.sym} 2000 -120 0 0 {name=p62 lab=pre_b}
C {opin.sym} 2000 -90 0 0 {name=p63 lab=sen}
C {opin.sym} 2000 -60 0 0 {name=p64 lab=se_en}
C {opin.sym} 2000 -30 0 0 {name=p65 lab=wen}
C {opin.sym} 2000 0 0 0 {name=p66 lab=a[3:0]}
C {opin.sym} 2000 30 0 0 {name=p67 lab=t[3:0]}
C {iopin.sym} 2000 60 0 0 {name=p68 lab=vdd}
C {iopin.sym} 2000 90 0 0 {name=p69 lab=vss}
