v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {estimated wire loads at 0.2 fF/um until the core is drawn} 0 -420 0 0 0.3 0.3 {}
T {pitch 4.2 um along ml and wl, 3.6 um along sl and bl} 0 -395 0 0 0.15 0.15 {}
T {ml: 16 cells, 67 um} 40 -270 0 0 0.15 0.15 {}
C {capa.sym} 100 -200 0 0 {name=cml[15:0] m=1 value=13f}
C {lab_pin.sym} 100 -230 0 0 {name=l1 lab=ml[15:0]}
C {lab_pin.sym} 100 -170 0 0 {name=l2 lab=vss}
T {rml: 8 replica cells and the bank tap, 30 um} 240 -270 0 0 0.15 0.15 {}
C {capa.sym} 300 -200 0 0 {name=crml m=1 value=6f}
C {lab_pin.sym} 300 -230 0 0 {name=l3 lab=rml}
C {lab_pin.sym} 300 -170 0 0 {name=l4 lab=vss}
T {sl: 17 cells and the driver run, 60 um} 440 -270 0 0 0.15 0.15 {}
C {capa.sym} 500 -200 0 0 {name=csl[15:0] m=1 value=12f}
C {lab_pin.sym} 500 -230 0 0 {name=l5 lab=sl[15:0]}
C {lab_pin.sym} 500 -170 0 0 {name=l6 lab=vss}
T {slb: as sl} 640 -270 0 0 0.15 0.15 {}
C {capa.sym} 700 -200 0 0 {name=cslb[15:0] m=1 value=12f}
C {lab_pin.sym} 700 -230 0 0 {name=l7 lab=slb[15:0]}
C {lab_pin.sym} 700 -170 0 0 {name=l8 lab=vss}
T {bl: 17 cells, 60 um} 840 -270 0 0 0.15 0.15 {}
C {capa.sym} 900 -200 0 0 {name=cbl[15:0] m=1 value=12f}
C {lab_pin.sym} 900 -230 0 0 {name=l9 lab=bl[15:0]}
C {lab_pin.sym} 900 -170 0 0 {name=l10 lab=vss}
T {blb: as bl} 1040 -270 0 0 0.15 0.15 {}
C {capa.sym} 1100 -200 0 0 {name=cblb[15:0] m=1 value=12f}
C {lab_pin.sym} 1100 -230 0 0 {name=l11 lab=blb[15:0]}
C {lab_pin.sym} 1100 -170 0 0 {name=l12 lab=vss}
T {wl: 16 cells, 67 um} 1240 -270 0 0 0.15 0.15 {}
C {capa.sym} 1300 -200 0 0 {name=cwl[15:0] m=1 value=13f}
C {lab_pin.sym} 1300 -230 0 0 {name=l13 lab=wl[15:0]}
C {lab_pin.sym} 1300 -170 0 0 {name=l14 lab=vss}
T {se: along 16 latches, 60 um} 1440 -270 0 0 0.15 0.15 {}
C {capa.sym} 1500 -200 0 0 {name=cse m=1 value=12f}
C {lab_pin.sym} 1500 -230 0 0 {name=l15 lab=se}
C {lab_pin.sym} 1500 -170 0 0 {name=l16 lab=vss}
T {pre_b: 16 latches and the replica, 67 um} 1640 -270 0 0 0.15 0.15 {}
C {capa.sym} 1700 -200 0 0 {name=cpre m=1 value=13f}
C {lab_pin.sym} 1700 -230 0 0 {name=l17 lab=pre_b}
C {lab_pin.sym} 1700 -170 0 0 {name=l18 lab=vss}
T {sen: along 16 drivers, 67 um} 40 -70 0 0 0.15 0.15 {}
C {capa.sym} 100 0 0 0 {name=csen m=1 value=13f}
C {lab_pin.sym} 100 -30 0 0 {name=l19 lab=sen}
C {lab_pin.sym} 100 30 0 0 {name=l20 lab=vss}
T {wen: along 16 drivers, 67 um} 240 -70 0 0 0.15 0.15 {}
C {capa.sym} 300 0 0 0 {name=cwen m=1 value=13f}
C {lab_pin.sym} 300 -30 0 0 {name=l21 lab=wen}
C {lab_pin.sym} 300 30 0 0 {name=l22 lab=vss}
C {iopin.sym} 2000 -300 0 0 {name=p23 lab=ml[15:0]}
C {iopin.sym} 2000 -270 0 0 {name=p24 lab=rml}
C {iopin.sym} 2000 -240 0 0 {name=p25 lab=sl[15:0]}
C {iopin.sym} 2000 -210 0 0 {name=p26 lab=slb[15:0]}
C {iopin.sym} 2000 -180 0 0 {name=p27 lab=bl[15:0]}
C {iopin.sym} 2000 -150 0 0 {name=p28 lab=blb[15:0]}
C {iopin.sym} 2000 -120 0 0 {name=p29 lab=wl[15:0]}
C {iopin.sym} 2000 -90 0 0 {name=p30 lab=se}
C {iopin.sym} 2000 -60 0 0 {name=p31 lab=pre_b}
C {iopin.sym} 2000 -30 0 0 {name=p32 lab=sen}
C {iopin.sym} 2000 0 0 0 {name=p33 lab=wen}
C {iopin.sym} 2000 30 0 0 {name=p34 lab=vss}
