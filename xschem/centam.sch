v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CENTAM macro: 16 words x 16 bits, replica-timed NOR CAM} 0 -420 0 0 0.3 0.3 {}
T {every block by repeated instances, never by m} 0 -395 0 0 0.15 0.15 {}
C {control.sym} 200 -100 0 0 {name=xctl}
C {lab_pin.sym} 110 -180 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 110 -160 0 0 {name=l2 lab=search}
C {lab_pin.sym} 110 -140 0 0 {name=l3 lab=write}
C {lab_pin.sym} 110 -120 0 0 {name=l4 lab=addr[3:0]}
C {lab_pin.sym} 110 -100 0 0 {name=l5 lab=trim[3:0]}
C {lab_pin.sym} 290 -180 0 1 {name=l6 lab=ck}
C {lab_pin.sym} 290 -160 0 1 {name=l7 lab=pre_b}
C {lab_pin.sym} 290 -140 0 1 {name=l8 lab=sen}
C {lab_pin.sym} 290 -120 0 1 {name=l9 lab=se_en}
C {lab_pin.sym} 290 -100 0 1 {name=l10 lab=wen}
C {lab_pin.sym} 290 -80 0 1 {name=l11 lab=a[3:0]}
C {lab_pin.sym} 290 -60 0 1 {name=l12 lab=t[3:0]}
C {lab_pin.sym} 290 -40 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 290 -20 0 1 {name=l14 lab=vss}
C {wl_decoder.sym} 600 -100 0 0 {name=xdec}
C {lab_pin.sym} 520 -120 0 0 {name=l15 lab=a[3:0]}
C {lab_pin.sym} 520 -100 0 0 {name=l16 lab=wen}
C {lab_pin.sym} 680 -120 0 1 {name=l17 lab=wl[15:0]}
C {lab_pin.sym} 680 -100 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 680 -80 0 1 {name=l19 lab=vss}
T {input register and search-line driver per bit} 940 -170 0 0 0.15 0.15 {}
C {sl_driver.sym} 1000 -100 0 0 {name=xsl[15:0]}
C {lab_pin.sym} 920 -140 0 0 {name=l20 lab=din[15:0]}
C {lab_pin.sym} 920 -120 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 920 -100 0 0 {name=l22 lab=sen}
C {lab_pin.sym} 1080 -140 0 1 {name=l23 lab=q[15:0]}
C {lab_pin.sym} 1080 -120 0 1 {name=l24 lab=sl[15:0]}
C {lab_pin.sym} 1080 -100 0 1 {name=l25 lab=slb[15:0]}
C {lab_pin.sym} 1080 -80 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1080 -60 0 1 {name=l27 lab=vss}
T {write driver per bit} 1340 -170 0 0 0.15 0.15 {}
C {bl_driver.sym} 1400 -100 0 0 {name=xbl[15:0]}
C {lab_pin.sym} 1320 -130 0 0 {name=l28 lab=q[15:0]}
C {lab_pin.sym} 1320 -110 0 0 {name=l29 lab=wen}
C {lab_pin.sym} 1480 -130 0 1 {name=l30 lab=bl[15:0]}
C {lab_pin.sym} 1480 -110 0 1 {name=l31 lab=blb[15:0]}
C {lab_pin.sym} 1480 -90 0 1 {name=l32 lab=vdd}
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
C {lab_pin.sym} 420 80 0 0 {name=l43 lab=ml[15:0]}
C {lab_pin.sym} 420 100 0 0 {name=l44 lab=pre_b}
C {lab_pin.sym} 420 120 0 0 {name=l45 lab=se}
C {lab_pin.sym} 580 80 0 1 {name=l46 lab=match[15:0]}
C {lab_pin.sym} 580 100 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 580 120 0 1 {name=l48 lab=vss}
C {trim_bank.sym} 900 100 0 0 {name=xtrim}
C {lab_pin.sym} 820 90 0 0 {name=l49 lab=rml}
C {lab_pin.sym} 820 110 0 0 {name=l50 lab=t[3:0]}
C {lab_pin.sym} 980 90 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 980 110 0 1 {name=l52 lab=vss}
C {se_gen.sym} 1300 100 0 0 {name=xse}
C {lab_pin.sym} 1220 80 0 0 {name=l53 lab=rml}
C {lab_pin.sym} 1220 100 0 0 {name=l54 lab=pre_b}
C {lab_pin.sym} 1220 120 0 0 {name=l55 lab=se_en}
C {lab_pin.sym} 1380 80 0 1 {name=l56 lab=se}
C {lab_pin.sym} 1380 100 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1380 120 0 1 {name=l58 lab=vss}
T {estimated wire loads outside the drawn core} 1640 30 0 0 0.15 0.15 {}
C {wire_loads.sym} 1700 100 0 0 {name=xwire}
C {lab_pin.sym} 1620 60 0 0 {name=l59 lab=se}
C {lab_pin.sym} 1620 80 0 0 {name=l60 lab=pre_b}
C {lab_pin.sym} 1620 100 0 0 {name=l61 lab=sen}
C {lab_pin.sym} 1620 120 0 0 {name=l62 lab=wen}
C {lab_pin.sym} 1620 140 0 0 {name=l63 lab=vss}
C {ipin.sym} 2000 -300 0 0 {name=p71 lab=clk}
C {ipin.sym} 2000 -270 0 0 {name=p72 lab=search}
C {ipin.sym} 2000 -240 0 0 {name=p73 lab=write}
C {ipin.sym} 2000 -210 0 0 {name=p74 lab=din[15:0]}
C {ipin.sym} 2000 -180 0 0 {name=p75 lab=addr[3:0]}
C {ipin.sym} 2000 -150 0 0 {name=p76 lab=trim[3:0]}
C {opin.sym} 2000 -120 0 0 {name=p77 lab=match[15:0]}
C {iopin.sym} 2000 -90 0 0 {name=p78 lab=vdd}
C {iopin.sym} 2000 -60 0 0 {name=p79 lab=vss}
