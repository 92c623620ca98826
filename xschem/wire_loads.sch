v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {estimated wire loads outside the drawn core, at 0.2 fF/um} 0 -420 0 0 0.3 0.3 {}
T {the core's own lines come from its extracted layout} 0 -395 0 0 0.15 0.15 {}
T {se: se_gen sits at the far end of the replica row, by the always-miss cell, so se runs back across the row and along the 16 latches, 130 um} 1440 -270 0 0 0.15 0.15 {}
C {capa.sym} 1500 -200 0 0 {name=cse m=1 value=26f}
C {lab_pin.sym} 1500 -230 0 0 {name=l15 lab=se}
C {lab_pin.sym} 1500 -170 0 0 {name=l16 lab=vss}
T {pre_b: 16 latches, then across the row to the replica precharge, 130 um; se_en and t[3:0] also run there and settle long before se, so they carry none} 1640 -270 0 0 0.15 0.15 {}
C {capa.sym} 1700 -200 0 0 {name=cpre m=1 value=26f}
C {lab_pin.sym} 1700 -230 0 0 {name=l17 lab=pre_b}
C {lab_pin.sym} 1700 -170 0 0 {name=l18 lab=vss}
T {sen: along 16 drivers, then round to the 16 valid bits beside the latches, 130 um} 40 -70 0 0 0.15 0.15 {}
C {capa.sym} 100 0 0 0 {name=csen m=1 value=26f}
C {lab_pin.sym} 100 -30 0 0 {name=l19 lab=sen}
C {lab_pin.sym} 100 30 0 0 {name=l20 lab=vss}
T {wen: along 16 drivers, 67 um} 240 -70 0 0 0.15 0.15 {}
C {capa.sym} 300 0 0 0 {name=cwen m=1 value=13f}
C {lab_pin.sym} 300 -30 0 0 {name=l21 lab=wen}
C {lab_pin.sym} 300 30 0 0 {name=l22 lab=vss}
C {iopin.sym} 2000 -300 0 0 {name=p30 lab=se}
C {iopin.sym} 2000 -270 0 0 {name=p31 lab=pre_b}
C {iopin.sym} 2000 -240 0 0 {name=p32 lab=sen}
C {iopin.sym} 2000 -210 0 0 {name=p33 lab=wen}
C {iopin.sym} 2000 -180 0 0 {name=p34 lab=vss}
T {clr: 16 valid bits and 16 latches, 130 um} 440 -70 0 0 0.15 0.15 {}
C {capa.sym} 500 0 0 0 {name=cclr m=1 value=26f}
C {lab_pin.sym} 500 -30 0 1 {name=l900 lab=clr}
C {lab_pin.sym} 500 30 0 1 {name=l901 lab=vss}
T {frst: 16 latches, 130 um} 640 -70 0 0 0.15 0.15 {}
C {capa.sym} 700 0 0 0 {name=cfrst m=1 value=26f}
C {lab_pin.sym} 700 -30 0 1 {name=l902 lab=frst}
C {lab_pin.sym} 700 30 0 1 {name=l903 lab=vss}
C {iopin.sym} 2000 -150 0 0 {name=p35 lab=clr}
C {iopin.sym} 2000 -120 0 0 {name=p36 lab=frst}
T {rml: the replica timing block's units sit in two rows of nine (15 units, three dummies) facing one strap, which drops to the core's top edge over column 8 and runs on to se_gen: 40 um} 40 130 0 0 0.15 0.15 {}
C {capa.sym} 100 200 0 0 {name=crml m=1 value=8f}
C {lab_pin.sym} 100 170 0 0 {name=l904 lab=rml}
C {lab_pin.sym} 100 230 0 0 {name=l905 lab=vss}
T {match: each flag leaves its latch across the decoder to the encoder's inputs, 50 um} 440 130 0 0 0.15 0.15 {}
C {capa.sym} 500 200 0 0 {name=cflag[15:0] m=1 value=10f}
C {lab_pin.sym} 500 170 0 1 {name=l906 lab=match[15:0]}
C {lab_pin.sym} 500 230 0 1 {name=l907 lab=vss}
C {iopin.sym} 2000 -90 0 0 {name=p37 lab=rml}
C {iopin.sym} 2000 -60 0 0 {name=p38 lab=match[15:0]}
