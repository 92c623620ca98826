v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control: input latches, evaluate and restore phases} 0 -420 0 0 0.3 0.3 {}
T {inputs are held while ck is high: ck rises with clk and falls only after the delay chain, once sen, se_en and wen are low} 0 -395 0 0 0.15 0.15 {}
T {pre_b rises straight from the clock for a search and falls with ck, so search lines and se are low before precharge and before the latches open} 0 -375 0 0 0.15 0.15 {}
T {phase clock} 40 -270 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -300 0 0 {name=xckn VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 -300 0 0 {name=l900 lab=clk}
C {lab_pin.sym} 140 -300 0 1 {name=l901 lab=ckn}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 100 -200 0 0 {name=xckp VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 -200 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 140 -200 0 1 {name=l2 lab=ckp}
T {restore delay, longer than sen, se_en and wen falling at every corner} 240 -270 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 -200 0 0 {name=xd1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 -200 0 0 {name=l3 lab=ckp}
C {lab_pin.sym} 340 -200 0 1 {name=l4 lab=ckd1}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 500 -200 0 0 {name=xd2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 -200 0 0 {name=l5 lab=ckd1}
C {lab_pin.sym} 540 -200 0 1 {name=l6 lab=ckd2}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 700 -200 0 0 {name=xd3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 660 -200 0 0 {name=l7 lab=ckd2}
C {lab_pin.sym} 740 -200 0 1 {name=l8 lab=ckd3}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 900 -200 0 0 {name=xd4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 -200 0 0 {name=l9 lab=ckd3}
C {lab_pin.sym} 940 -200 0 1 {name=l10 lab=ckd}
T {latch clock: closes at the clk pin, opens after the restore delay} 1040 -270 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1100 -200 0 0 {name=xck VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 -220 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 1040 -180 0 0 {name=l12 lab=ckd}
C {lab_pin.sym} 1160 -200 0 1 {name=l13 lab=cki}
T {26 latch gates} 1040 -250 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_8.sym} 1300 -200 0 0 {name=xckb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1260 -200 0 0 {name=l14 lab=cki}
C {lab_pin.sym} 1340 -200 0 1 {name=l15 lab=ck}
T {input delay, so that hold at the pins stays below zero} 40 -70 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 100 0 0 0 {name=xsearchd VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 0 0 0 {name=l16 lab=search}
C {lab_pin.sym} 140 0 0 1 {name=l17 lab=search_d}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 300 0 0 0 {name=xwrited VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 0 0 0 {name=l18 lab=write}
C {lab_pin.sym} 340 0 0 1 {name=l19 lab=write_d}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 500 0 0 0 {name=xaddrd[3:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 0 0 0 {name=l20 lab=addr[3:0]}
C {lab_pin.sym} 540 0 0 1 {name=l21 lab=addr_d[3:0]}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 700 0 0 0 {name=xtrimd[3:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 660 0 0 0 {name=l22 lab=trim[3:0]}
C {lab_pin.sym} 740 0 0 1 {name=l23 lab=trim_d[3:0]}
T {input latches, open while ck is low} 40 130 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 100 200 0 0 {name=xsearch VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 10 200 0 0 {name=l24 lab=search_d}
C {lab_pin.sym} 10 180 0 0 {name=l25 lab=ck}
C {lab_pin.sym} 10 220 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 190 180 0 1 {name=l27 lab=sq}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 400 200 0 0 {name=xwrite VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 310 200 0 0 {name=l28 lab=write_d}
C {lab_pin.sym} 310 180 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 310 220 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 490 180 0 1 {name=l31 lab=wq}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 700 200 0 0 {name=xaddr[3:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 610 200 0 0 {name=l32 lab=addr_d[3:0]}
C {lab_pin.sym} 610 180 0 0 {name=l33 lab=ck}
C {lab_pin.sym} 610 220 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 790 180 0 1 {name=l35 lab=a[3:0]}
T {trim latch: the code never moves in evaluate} 940 130 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 1000 200 0 0 {name=xtrim[3:0] VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 910 200 0 0 {name=l36 lab=trim_d[3:0]}
C {lab_pin.sym} 910 180 0 0 {name=l37 lab=ck}
C {lab_pin.sym} 910 220 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1090 180 0 1 {name=l39 lab=t[3:0]}
T {both high is a clear, neither a search nor a write} 40 330 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 100 400 0 0 {name=xsop VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 380 0 0 {name=l40 lab=wq}
C {lab_pin.sym} 40 420 0 0 {name=l41 lab=sq}
C {lab_pin.sym} 160 400 0 1 {name=l42 lab=sop}
C {sg13g2_stdcells/sg13g2_nor2b_1.sym} 300 400 0 0 {name=xwop VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 380 0 0 {name=l43 lab=sq}
C {lab_pin.sym} 240 420 0 0 {name=l44 lab=wq}
C {lab_pin.sym} 360 400 0 1 {name=l45 lab=wop}
T {precharge released only for a search, straight from the clk pin} 440 330 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 500 400 0 0 {name=xpre VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 420 360 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 420 400 0 0 {name=l47 lab=ckd}
C {lab_pin.sym} 420 440 0 0 {name=l48 lab=sop}
C {lab_pin.sym} 580 400 0 1 {name=l49 lab=pre_n}
T {17 precharge gates} 640 330 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 400 0 0 {name=xpreb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 660 400 0 0 {name=l50 lab=pre_n}
C {lab_pin.sym} 740 400 0 1 {name=l51 lab=pre_b}
T {search lines enabled one stage behind precharge release, from pre_n, and dropped by the clock} 840 330 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 900 400 0 0 {name=xsen VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 380 0 0 {name=l52 lab=pre_n}
C {lab_pin.sym} 840 420 0 0 {name=l53 lab=ckn}
C {lab_pin.sym} 960 400 0 1 {name=l54 lab=seni}
T {32 gating inputs in the search-line drivers, about 90 fF} 1040 350 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_16.sym} 1100 400 0 0 {name=xsenb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 400 0 0 {name=l55 lab=seni}
C {lab_pin.sym} 1140 400 0 1 {name=l56 lab=sen}
T {sense enable allowed in the same window as sen} 1240 330 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1300 400 0 0 {name=xseen VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1240 380 0 0 {name=l57 lab=pre_n}
C {lab_pin.sym} 1240 420 0 0 {name=l58 lab=ckn}
C {lab_pin.sym} 1360 400 0 1 {name=l59 lab=seeni}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1500 400 0 0 {name=xseenb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1460 400 0 0 {name=l60 lab=seeni}
C {lab_pin.sym} 1540 400 0 1 {name=l61 lab=se_en}
T {write window: address and data are latched, so wen follows the clock} 40 530 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 100 600 0 0 {name=xwen VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 580 0 0 {name=l62 lab=ckp}
C {lab_pin.sym} 40 620 0 0 {name=l63 lab=wop}
C {lab_pin.sym} 160 600 0 1 {name=l64 lab=weni}
T {16 bit-line drivers and the word-line gates} 240 550 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 300 600 0 0 {name=xwenb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 600 0 0 {name=l65 lab=weni}
C {lab_pin.sym} 340 600 0 1 {name=l66 lab=wen}
T {clear: search and write high together, for the same window as wen} 640 530 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 700 600 0 0 {name=xcop VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 640 580 0 0 {name=l1001 lab=sq}
C {lab_pin.sym} 640 620 0 0 {name=l1002 lab=wq}
C {lab_pin.sym} 760 600 0 1 {name=l1003 lab=cop}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 900 600 0 0 {name=xclr VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 840 580 0 0 {name=l1004 lab=ckp}
C {lab_pin.sym} 840 620 0 0 {name=l1005 lab=cop}
C {lab_pin.sym} 960 600 0 1 {name=l1006 lab=clri}
T {16 valid-bit clears, 16 flag resets and 130 um} 1040 550 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1100 600 0 0 {name=xclrb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 600 0 0 {name=l1007 lab=clri}
C {lab_pin.sym} 1140 600 0 1 {name=l1008 lab=clr}
C {ipin.sym} 2000 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} 2000 -270 0 0 {name=p2 lab=search}
C {ipin.sym} 2000 -240 0 0 {name=p3 lab=write}
C {ipin.sym} 2000 -210 0 0 {name=p4 lab=addr[3:0]}
C {ipin.sym} 2000 -180 0 0 {name=p5 lab=trim[3:0]}
C {opin.sym} 2000 -150 0 0 {name=p6 lab=ck}
C {opin.sym} 2000 -120 0 0 {name=p7 lab=pre_b}
C {opin.sym} 2000 -90 0 0 {name=p8 lab=sen}
C {opin.sym} 2000 -60 0 0 {name=p9 lab=se_en}
C {opin.sym} 2000 -30 0 0 {name=p10 lab=wen}
C {opin.sym} 2000 0 0 0 {name=p11 lab=a[3:0]}
C {opin.sym} 2000 30 0 0 {name=p12 lab=t[3:0]}
C {opin.sym} 2000 120 0 0 {name=p15 lab=clr}
C {iopin.sym} 2000 60 0 0 {name=p13 lab=vdd}
C {iopin.sym} 2000 90 0 0 {name=p14 lab=vss}
