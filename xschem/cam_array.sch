v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Core and its three drawn periphery parts, placed by abutment as in layout/cam_array.tcl} 0 -420 0 0 0.3 0.3 {}
T {the core and valid bits on vdd, the latches, replica timing and drivers on vddp} 0 -395 0 0 0.15 0.15 {}
C {cam_core.sym} 700 100 0 0 {name=xcore}
C {lab_pin.sym} 600 20 0 0 {name=l1 lab=ml[15:0]}
C {lab_pin.sym} 600 50 0 0 {name=l2 lab=rml}
C {lab_pin.sym} 600 80 0 0 {name=l3 lab=sl[15:0]}
C {lab_pin.sym} 600 110 0 0 {name=l4 lab=slb[15:0]}
C {lab_pin.sym} 600 140 0 0 {name=l5 lab=bl[15:0]}
C {lab_pin.sym} 600 170 0 0 {name=l6 lab=blb[15:0]}
C {lab_pin.sym} 800 20 0 1 {name=l7 lab=wl[15:0]}
C {lab_pin.sym} 800 50 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 800 180 0 1 {name=l9 lab=vss}
C {sense_column.sym} 200 100 0 0 {name=xcol}
C {lab_pin.sym} 100 30 0 0 {name=l10 lab=ml[15:0]}
C {lab_pin.sym} 100 50 0 0 {name=l11 lab=wl[15:0]}
C {lab_pin.sym} 100 70 0 0 {name=l12 lab=pre_b}
C {lab_pin.sym} 100 90 0 0 {name=l13 lab=se}
C {lab_pin.sym} 100 110 0 0 {name=l14 lab=clr}
C {lab_pin.sym} 100 130 0 0 {name=l15 lab=frst}
C {lab_pin.sym} 100 150 0 0 {name=l16 lab=sen}
C {lab_pin.sym} 300 30 0 1 {name=l17 lab=match[15:0]}
C {lab_pin.sym} 300 50 0 1 {name=l18 lab=vddp}
C {lab_pin.sym} 300 70 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 300 90 0 1 {name=l20 lab=vss}
C {replica_timing.sym} 700 -250 0 0 {name=xrep}
C {lab_pin.sym} 610 -310 0 0 {name=l21 lab=rml}
C {lab_pin.sym} 610 -290 0 0 {name=l22 lab=trim[3:0]}
C {lab_pin.sym} 610 -270 0 0 {name=l23 lab=pre_b}
C {lab_pin.sym} 610 -250 0 0 {name=l24 lab=se_en}
C {lab_pin.sym} 790 -310 0 1 {name=l25 lab=se}
C {lab_pin.sym} 790 -290 0 1 {name=l26 lab=vddp}
C {lab_pin.sym} 790 -270 0 1 {name=l27 lab=vss}
C {driver_row.sym} 700 450 0 0 {name=xdrv}
C {lab_pin.sym} 600 330 0 0 {name=l28 lab=din[15:0]}
C {lab_pin.sym} 600 360 0 0 {name=l29 lab=mask[15:0]}
C {lab_pin.sym} 600 390 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 600 420 0 0 {name=l31 lab=sen}
C {lab_pin.sym} 600 450 0 0 {name=l32 lab=wen}
C {lab_pin.sym} 800 330 0 1 {name=l33 lab=sl[15:0]}
C {lab_pin.sym} 800 360 0 1 {name=l34 lab=slb[15:0]}
C {lab_pin.sym} 800 390 0 1 {name=l35 lab=bl[15:0]}
C {lab_pin.sym} 800 420 0 1 {name=l36 lab=blb[15:0]}
C {lab_pin.sym} 800 540 0 1 {name=l37 lab=vddp}
C {lab_pin.sym} 800 570 0 1 {name=l38 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p39 lab=din[15:0]}
C {ipin.sym} -200 -180 0 0 {name=p40 lab=mask[15:0]}
C {ipin.sym} -200 -160 0 0 {name=p41 lab=ck}
C {ipin.sym} -200 -140 0 0 {name=p42 lab=sen}
C {ipin.sym} -200 -120 0 0 {name=p43 lab=wen}
C {ipin.sym} -200 -100 0 0 {name=p44 lab=wl[15:0]}
C {ipin.sym} -200 -80 0 0 {name=p45 lab=pre_b}
C {ipin.sym} -200 -60 0 0 {name=p46 lab=se_en}
C {ipin.sym} -200 -40 0 0 {name=p47 lab=clr}
C {ipin.sym} -200 -20 0 0 {name=p48 lab=frst}
C {ipin.sym} -200 0 0 0 {name=p49 lab=trim[3:0]}
C {opin.sym} -200 20 0 0 {name=p50 lab=match[15:0]}
C {iopin.sym} -200 40 0 0 {name=p51 lab=vddp}
C {iopin.sym} -200 60 0 0 {name=p52 lab=vdd}
C {iopin.sym} -200 80 0 0 {name=p53 lab=vss}
