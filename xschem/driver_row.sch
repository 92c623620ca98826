v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver row: input latches, search-line and write drivers, one column per bit under the core} 0 -420 0 0 0.3 0.3 {}
T {column 15 is drawn like the others; its mask is a port here and tied to vss in the macro} 0 -380 0 0 0.15 0.15 {}
T {the layout's dummy columns at both ends carry wells and tracks only, no devices} 0 -360 0 0 0.15 0.15 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=din[15:0]}
C {ipin.sym} -200 -270 0 0 {name=p2 lab=mask[15:0]}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=ck}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=sen}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=wen}
C {opin.sym} -100 -300 0 0 {name=p6 lab=sl[15:0]}
C {opin.sym} -100 -270 0 0 {name=p7 lab=slb[15:0]}
C {iopin.sym} -100 -240 0 0 {name=p8 lab=bl[15:0]}
C {iopin.sym} -100 -210 0 0 {name=p9 lab=blb[15:0]}
C {iopin.sym} -100 -180 0 0 {name=p10 lab=vddp}
C {iopin.sym} -100 -150 0 0 {name=p11 lab=vss}
C {sl_driver.sym} 200 -100 0 0 {name=xsl[15:0]}
C {lab_pin.sym} 120 -150 0 0 {name=l1 lab=din[15:0]}
C {lab_pin.sym} 120 -130 0 0 {name=l2 lab=mask[15:0]}
C {lab_pin.sym} 120 -110 0 0 {name=l3 lab=ck}
C {lab_pin.sym} 120 -90 0 0 {name=l4 lab=sen}
C {lab_pin.sym} 280 -150 0 1 {name=l5 lab=q[15:0]}
C {lab_pin.sym} 280 -130 0 1 {name=l6 lab=sl[15:0]}
C {lab_pin.sym} 280 -110 0 1 {name=l7 lab=slb[15:0]}
C {lab_pin.sym} 280 -90 0 1 {name=l8 lab=vddp}
C {lab_pin.sym} 280 -70 0 1 {name=l9 lab=vss}
C {bl_driver.sym} 600 -100 0 0 {name=xbl[15:0]}
C {lab_pin.sym} 520 -130 0 0 {name=l10 lab=q[15:0]}
C {lab_pin.sym} 520 -110 0 0 {name=l11 lab=wen}
C {lab_pin.sym} 680 -130 0 1 {name=l12 lab=bl[15:0]}
C {lab_pin.sym} 680 -110 0 1 {name=l13 lab=blb[15:0]}
C {lab_pin.sym} 680 -90 0 1 {name=l14 lab=vddp}
C {lab_pin.sym} 680 -70 0 1 {name=l15 lab=vss}
