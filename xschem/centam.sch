v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CENTAM macro: 16 words x 16 bits, replica-timed NOR CAM; the core, valid bits and sleep switch on vdd, the periphery on vddp} 0 -420 0 0 0.3 0.3 {}
T {every block by repeated instances, never by m} 0 -395 0 0 0.15 0.15 {}
C {control.sym} 200 -100 0 0 {name=xctl}
C {lab_pin.sym} 120 -200 0 0 {name=l4001 lab=clk}
C {lab_pin.sym} 120 -180 0 0 {name=l4002 lab=search}
C {lab_pin.sym} 120 -160 0 0 {name=l4003 lab=write}
C {lab_pin.sym} 120 -140 0 0 {name=l4004 lab=addr[3:0]}
C {lab_pin.sym} 120 -120 0 0 {name=l4005 lab=trim[3:0]}
C {lab_pin.sym} 280 -200 0 1 {name=l4006 lab=ck}
C {lab_pin.sym} 280 -180 0 1 {name=l4007 lab=pre_b}
C {lab_pin.sym} 280 -160 0 1 {name=l4008 lab=sen}
C {lab_pin.sym} 280 -140 0 1 {name=l4009 lab=se_en}
C {lab_pin.sym} 280 -120 0 1 {name=l4010 lab=wen}
C {lab_pin.sym} 280 -100 0 1 {name=l4011 lab=a[3:0]}
C {lab_pin.sym} 280 -80 0 1 {name=l4012 lab=t[3:0]}
C {lab_pin.sym} 280 -60 0 1 {name=l4013 lab=clr}
C {lab_pin.sym} 280 -40 0 1 {name=l4014 lab=vddp}
C {lab_pin.sym} 280 -20 0 1 {name=l4015 lab=vss}
C {wl_decoder.sym} 600 -100 0 0 {name=xdec}
C {lab_pin.sym} 520 -120 0 0 {name=l15 lab=a[3:0]}
C {lab_pin.sym} 520 -100 0 0 {name=l16 lab=wen}
C {lab_pin.sym} 680 -120 0 1 {name=l17 lab=wl[15:0]}
C {lab_pin.sym} 680 -100 0 1 {name=l18 lab=vddp}
C {lab_pin.sym} 680 -80 0 1 {name=l19 lab=vss}
T {input latches and search-line driver per bit; column 15 is never masked, because the replica's always-miss bit hangs on its search lines} 940 -170 0 0 0.15 0.15 {}
C {sl_driver.sym} 1000 -100 0 0 {name=xsl[15:0]}
C {lab_pin.sym} 920 -150 0 0 {name=l4016 lab=din[15:0]}
C {lab_pin.sym} 920 -130 0 0 {name=l4017 lab=vss,mask[14:0]}
C {lab_pin.sym} 920 -110 0 0 {name=l4018 lab=ck}
C {lab_pin.sym} 920 -90 0 0 {name=l4019 lab=sen}
C {lab_pin.sym} 1080 -150 0 1 {name=l4020 lab=q[15:0]}
C {lab_pin.sym} 1080 -130 0 1 {name=l4021 lab=sl[15:0]}
C {lab_pin.sym} 1080 -110 0 1 {name=l4022 lab=slb[15:0]}
C {lab_pin.sym} 1080 -90 0 1 {name=l4023 lab=vddp}
C {lab_pin.sym} 1080 -70 0 1 {name=l4024 lab=vss}
T {write driver per bit} 1340 -170 0 0 0.15 0.15 {}
C {bl_driver.sym} 1400 -100 0 0 {name=xbl[15:0]}
C {lab_pin.sym} 1320 -130 0 0 {name=l28 lab=q[15:0]}
C {lab_pin.sym} 1320 -110 0 0 {name=l29 lab=wen}
C {lab_pin.sym} 1480 -130 0 1 {name=l30 lab=bl[15:0]}
C {lab_pin.sym} 1480 -110 0 1 {name=l31 lab=blb[15:0]}
C {lab_pin.sym} 1480 -90 0 1 {name=l32 lab=vddp}
C {lab_pin.sym} 1480 -70 0 1 {name=l33 lab=vss}
C {cam_core.sym} 100 100 0 0 {name=xcore}
C {lab_pin.sym} 0 20 0 0 {name=l34 lab=ml[15:0]}
C {lab_pin.sym} 0 50 0 0 {name=l35 lab=rml}
C {lab_pin.sym} 0 80 0 0 {name=l36 lab=sl[15:0]}
C {lab_pin.sym} 0 110 0 0 {name=l37 lab=slb[15:0]}
C {lab_pin.sym} 0 140 0 0 {name=l38 lab=bl[15:0]}
C {lab_pin.sym} 0 170 0 0 {name=l39 lab=blb[15:0]}
C {lab_pin.sym} 200 20 0 1 {name=l40 lab=wl[15:0]}
C {lab_pin.sym} 200 50 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 200 180 0 1 {name=l42 lab=vss}
T {precharge and sense latch per word} 440 30 0 0 0.15 0.15 {}
C {sense_latch.sym} 500 100 0 0 {name=xsa[15:0]}
C {lab_pin.sym} 420 50 0 0 {name=l4025 lab=ml[15:0]}
C {lab_pin.sym} 420 70 0 0 {name=l4026 lab=pre_b}
C {lab_pin.sym} 420 90 0 0 {name=l4027 lab=se}
C {lab_pin.sym} 420 110 0 0 {name=l4028 lab=clr}
C {lab_pin.sym} 420 130 0 0 {name=l4029 lab=frst}
C {lab_pin.sym} 580 50 0 1 {name=l4030 lab=match[15:0]}
C {lab_pin.sym} 580 70 0 1 {name=l4031 lab=vddp}
C {lab_pin.sym} 580 90 0 1 {name=l4032 lab=vss}
C {trim_bank.sym} 900 100 0 0 {name=xtrim}
C {lab_pin.sym} 820 90 0 0 {name=l49 lab=rml}
C {lab_pin.sym} 820 110 0 0 {name=l50 lab=t[3:0]}
C {lab_pin.sym} 980 90 0 1 {name=l51 lab=vddp}
C {lab_pin.sym} 980 110 0 1 {name=l52 lab=vss}
C {se_gen.sym} 1300 100 0 0 {name=xse}
C {lab_pin.sym} 1220 80 0 0 {name=l53 lab=rml}
C {lab_pin.sym} 1220 100 0 0 {name=l54 lab=pre_b}
C {lab_pin.sym} 1220 120 0 0 {name=l55 lab=se_en}
C {lab_pin.sym} 1380 80 0 1 {name=l56 lab=se}
C {lab_pin.sym} 1380 100 0 1 {name=l57 lab=vddp}
C {lab_pin.sym} 1380 120 0 1 {name=l58 lab=vss}
T {estimated wire loads outside the drawn core} 1640 30 0 0 0.15 0.15 {}
C {wire_loads.sym} 1700 100 0 0 {name=xwire}
C {lab_pin.sym} 1620 40 0 0 {name=l4033 lab=se}
C {lab_pin.sym} 1620 60 0 0 {name=l4034 lab=pre_b}
C {lab_pin.sym} 1620 80 0 0 {name=l4035 lab=sen}
C {lab_pin.sym} 1620 100 0 0 {name=l4036 lab=wen}
C {lab_pin.sym} 1620 120 0 0 {name=l4037 lab=clr}
C {lab_pin.sym} 1620 140 0 0 {name=l4038 lab=frst}
C {lab_pin.sym} 1780 40 0 1 {name=l4039 lab=vss}
C {lab_pin.sym} 1620 160 0 0 {name=l4046 lab=rml}
C {lab_pin.sym} 1780 60 0 1 {name=l4047 lab=match[15:0]}
T {valid bit per word, on vdd} 440 330 0 0 0.15 0.15 {}
C {valid_bit.sym} 500 400 0 0 {name=xva[15:0]}
C {lab_pin.sym} 420 360 0 0 {name=l4040 lab=ml[15:0]}
C {lab_pin.sym} 420 380 0 0 {name=l4041 lab=wl[15:0]}
C {lab_pin.sym} 420 400 0 0 {name=l4042 lab=clr}
C {lab_pin.sym} 420 420 0 0 {name=l4043 lab=sen}
C {lab_pin.sym} 580 360 0 1 {name=l4044 lab=vdd}
C {lab_pin.sym} 580 380 0 1 {name=l4045 lab=vss}
T {wake outputs from the flags} 840 330 0 0 0.15 0.15 {}
C {hit_encoder.sym} 900 400 0 0 {name=xenc}
C {lab_pin.sym} 810 400 0 0 {name=l3100 lab=match[15:0]}
C {lab_pin.sym} 990 350 0 1 {name=l3101 lab=hit}
C {lab_pin.sym} 990 370 0 1 {name=l3102 lab=hit_addr[3:0]}
C {lab_pin.sym} 990 390 0 1 {name=l3103 lab=multi}
C {lab_pin.sym} 990 430 0 1 {name=l3104 lab=vddp}
C {lab_pin.sym} 990 450 0 1 {name=l3105 lab=vss}
T {sleep switch, clamps and wake latch, on vdd} 1240 330 0 0 0.15 0.15 {}
C {sleep_switch.sym} 1300 400 0 0 {name=xslp}
C {lab_pin.sym} 1220 320 0 0 {name=l2001 lab=sleep}
C {lab_pin.sym} 1220 340 0 0 {name=l2002 lab=sen}
C {lab_pin.sym} 1220 360 0 0 {name=l2003 lab=wl[15:0]}
C {lab_pin.sym} 1220 380 0 0 {name=l2004 lab=sl[15:0]}
C {lab_pin.sym} 1220 400 0 0 {name=l2005 lab=slb[15:0]}
C {lab_pin.sym} 1220 420 0 0 {name=l2006 lab=clr}
C {lab_pin.sym} 1380 320 0 1 {name=l2007 lab=match[15:0]}
C {lab_pin.sym} 1380 340 0 1 {name=l2008 lab=hit}
C {lab_pin.sym} 1380 360 0 1 {name=l2009 lab=hit_addr[3:0]}
C {lab_pin.sym} 1380 380 0 1 {name=l2010 lab=multi}
C {lab_pin.sym} 1380 400 0 1 {name=l2011 lab=frst}
C {lab_pin.sym} 1380 420 0 1 {name=l2012 lab=vddp}
C {lab_pin.sym} 1380 440 0 1 {name=l2013 lab=vdd}
C {lab_pin.sym} 1380 460 0 1 {name=l2014 lab=vss}
C {ipin.sym} 2000 -300 0 0 {name=p71 lab=clk}
C {ipin.sym} 2000 -270 0 0 {name=p72 lab=search}
C {ipin.sym} 2000 -240 0 0 {name=p73 lab=write}
C {ipin.sym} 2000 -210 0 0 {name=p74 lab=din[15:0]}
C {ipin.sym} 2000 -180 0 0 {name=p75 lab=addr[3:0]}
C {ipin.sym} 2000 -150 0 0 {name=p76 lab=trim[3:0]}
C {ipin.sym} 2000 -30 0 0 {name=p80 lab=mask[14:0]}
C {ipin.sym} 2000 0 0 0 {name=p81 lab=sleep}
C {opin.sym} 2000 30 0 0 {name=p82 lab=hit}
C {opin.sym} 2000 60 0 0 {name=p83 lab=hit_addr[3:0]}
C {opin.sym} 2000 90 0 0 {name=p84 lab=multi}
C {opin.sym} 2000 -120 0 0 {name=p77 lab=match[15:0]}
C {iopin.sym} 2000 -90 0 0 {name=p78 lab=vdd}
C {iopin.sym} 2000 -60 0 0 {name=p79 lab=vss}
