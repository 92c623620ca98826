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
T {latch clock, two stages: closes the latches ahead of precharge release and the search lines, opens after the restore delay} 1040 -270 0 0 0.15 0.15 {}
T {NOR of clk and ckd, skewed for the rising clk: its series PMOS only acts at the end of restore} 1040 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MCKP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l2001 lab=vdd}
C {lab_pin.sym} 1080 -200 0 0 {name=l2002 lab=ckd}
C {lab_pin.sym} 1120 -170 0 1 {name=l2003 lab=latch_mid}
C {lab_pin.sym} 1120 -200 0 1 {name=l2004 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -200 0 0 {name=MCKP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -230 0 1 {name=l2005 lab=latch_mid}
C {lab_pin.sym} 1230 -200 0 0 {name=l2006 lab=clk}
C {lab_pin.sym} 1270 -170 0 1 {name=l2007 lab=latch_open}
C {lab_pin.sym} 1270 -200 0 1 {name=l2008 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MCKN1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l2009 lab=latch_open}
C {lab_pin.sym} 1380 -200 0 0 {name=l2010 lab=clk}
C {lab_pin.sym} 1420 -170 0 1 {name=l2011 lab=vss}
C {lab_pin.sym} 1420 -200 0 1 {name=l2012 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -200 0 0 {name=MCKN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -230 0 1 {name=l2013 lab=latch_open}
C {lab_pin.sym} 1530 -200 0 0 {name=l2014 lab=ckd}
C {lab_pin.sym} 1570 -170 0 1 {name=l2015 lab=vss}
C {lab_pin.sym} 1570 -200 0 1 {name=l2016 lab=vss}
T {26 latch gates} 1640 -150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -80 0 0 {name=MCKOP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -110 0 1 {name=l2017 lab=vdd}
C {lab_pin.sym} 1680 -80 0 0 {name=l2018 lab=latch_open}
C {lab_pin.sym} 1720 -50 0 1 {name=l2019 lab=ck}
C {lab_pin.sym} 1720 -80 0 1 {name=l2020 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -80 0 0 {name=MCKON l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1870 -110 0 1 {name=l2021 lab=ck}
C {lab_pin.sym} 1830 -80 0 0 {name=l2022 lab=latch_open}
C {lab_pin.sym} 1870 -50 0 1 {name=l2023 lab=vss}
C {lab_pin.sym} 1870 -80 0 1 {name=l2024 lab=vss}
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
T {search-line enable, two stages from the clk pin: sen is high while clk is high in a search} 40 730 0 0 0.15 0.15 {}
T {clk next to the output, so its stack node is already low when clk rises} 40 750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 800 0 0 {name=MSNP1 l=0.13u w=2.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l2025 lab=vdd}
C {lab_pin.sym} 80 800 0 0 {name=l2026 lab=clk}
C {lab_pin.sym} 120 830 0 1 {name=l2027 lab=sen_n}
C {lab_pin.sym} 120 800 0 1 {name=l2028 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 800 0 0 {name=MSNP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 770 0 1 {name=l2029 lab=vdd}
C {lab_pin.sym} 230 800 0 0 {name=l2030 lab=sop}
C {lab_pin.sym} 270 830 0 1 {name=l2031 lab=sen_n}
C {lab_pin.sym} 270 800 0 1 {name=l2032 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MSNN1 l=0.13u w=3.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l2033 lab=sen_n}
C {lab_pin.sym} 380 800 0 0 {name=l2034 lab=clk}
C {lab_pin.sym} 420 830 0 1 {name=l2035 lab=sen_mid}
C {lab_pin.sym} 420 800 0 1 {name=l2036 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 800 0 0 {name=MSNN2 l=0.13u w=3.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 770 0 1 {name=l2037 lab=sen_mid}
C {lab_pin.sym} 530 800 0 0 {name=l2038 lab=sop}
C {lab_pin.sym} 570 830 0 1 {name=l2039 lab=vss}
C {lab_pin.sym} 570 800 0 1 {name=l2040 lab=vss}
T {32 gating inputs in the search-line drivers, 16 valid-bit stacks and the wire, about 110 fF} 640 730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 800 0 0 {name=MSENP l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l2041 lab=vdd}
C {lab_pin.sym} 680 800 0 0 {name=l2042 lab=sen_n}
C {lab_pin.sym} 720 830 0 1 {name=l2043 lab=sen}
C {lab_pin.sym} 720 800 0 1 {name=l2044 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 800 0 0 {name=MSENN l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 770 0 1 {name=l2045 lab=sen}
C {lab_pin.sym} 830 800 0 0 {name=l2046 lab=sen_n}
C {lab_pin.sym} 870 830 0 1 {name=l2047 lab=vss}
C {lab_pin.sym} 870 800 0 1 {name=l2048 lab=vss}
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
T {precharge released only for a search, straight from the clk pin: OAI of clk or ckd with sop, then a wide inverter} 40 930 0 0 0.15 0.15 {}
T {the series PMOS act only at the end of restore, so they stay narrow} 40 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=MPRP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l2101 lab=vdd}
C {lab_pin.sym} 80 1000 0 0 {name=l2102 lab=clk}
C {lab_pin.sym} 120 1030 0 1 {name=l2103 lab=pre_mid}
C {lab_pin.sym} 120 1000 0 1 {name=l2104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1000 0 0 {name=MPRP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 970 0 1 {name=l2105 lab=pre_mid}
C {lab_pin.sym} 230 1000 0 0 {name=l2106 lab=ckd}
C {lab_pin.sym} 270 1030 0 1 {name=l2107 lab=pre_n}
C {lab_pin.sym} 270 1000 0 1 {name=l2108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPRP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l2109 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l2110 lab=sop}
C {lab_pin.sym} 420 1030 0 1 {name=l2111 lab=pre_n}
C {lab_pin.sym} 420 1000 0 1 {name=l2112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 1000 0 0 {name=MPRN1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 970 0 1 {name=l2113 lab=pre_n}
C {lab_pin.sym} 530 1000 0 0 {name=l2114 lab=clk}
C {lab_pin.sym} 570 1030 0 1 {name=l2115 lab=pre_stack}
C {lab_pin.sym} 570 1000 0 1 {name=l2116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1000 0 0 {name=MPRN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l2117 lab=pre_n}
C {lab_pin.sym} 680 1000 0 0 {name=l2118 lab=ckd}
C {lab_pin.sym} 720 1030 0 1 {name=l2119 lab=pre_stack}
C {lab_pin.sym} 720 1000 0 1 {name=l2120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 1000 0 0 {name=MPRN3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 970 0 1 {name=l2121 lab=pre_stack}
C {lab_pin.sym} 830 1000 0 0 {name=l2122 lab=sop}
C {lab_pin.sym} 870 1030 0 1 {name=l2123 lab=vss}
C {lab_pin.sym} 870 1000 0 1 {name=l2124 lab=vss}
T {17 precharge gates and 26 fF of wire} 940 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MPBP l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l2125 lab=vdd}
C {lab_pin.sym} 980 1000 0 0 {name=l2126 lab=pre_n}
C {lab_pin.sym} 1020 1030 0 1 {name=l2127 lab=pre_b}
C {lab_pin.sym} 1020 1000 0 1 {name=l2128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1000 0 0 {name=MPBN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 970 0 1 {name=l2129 lab=pre_b}
C {lab_pin.sym} 1130 1000 0 0 {name=l2130 lab=pre_n}
C {lab_pin.sym} 1170 1030 0 1 {name=l2131 lab=vss}
C {lab_pin.sym} 1170 1000 0 1 {name=l2132 lab=vss}
