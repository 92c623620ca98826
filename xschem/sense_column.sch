v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense column: a sense latch and a valid bit for every word, and a dummy row at each end} 0 -420 0 0 0.3 0.3 {}
T {precharge and sense latch per word, on the switched supply} 0 -270 0 0 0.15 0.15 {}
C {sense_latch.sym} 100 -150 0 0 {name=xsa[15:0]}
C {lab_pin.sym} 20 -200 0 0 {name=l1 lab=ml[15:0]}
C {lab_pin.sym} 20 -180 0 0 {name=l2 lab=pre_b}
C {lab_pin.sym} 20 -160 0 0 {name=l3 lab=se}
C {lab_pin.sym} 20 -140 0 0 {name=l4 lab=clr}
C {lab_pin.sym} 20 -120 0 0 {name=l5 lab=frst}
C {lab_pin.sym} 180 -200 0 1 {name=l6 lab=match[15:0]}
C {lab_pin.sym} 180 -180 0 1 {name=l7 lab=vddp}
C {lab_pin.sym} 180 -160 0 1 {name=l8 lab=vss}
T {valid bit per word, on vdd} 400 -270 0 0 0.15 0.15 {}
C {valid_bit.sym} 500 -150 0 0 {name=xva[15:0]}
C {lab_pin.sym} 420 -190 0 0 {name=l9 lab=ml[15:0]}
C {lab_pin.sym} 420 -170 0 0 {name=l10 lab=wl[15:0]}
C {lab_pin.sym} 420 -150 0 0 {name=l11 lab=clr}
C {lab_pin.sym} 420 -130 0 0 {name=l12 lab=sen}
C {lab_pin.sym} 580 -190 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -170 0 1 {name=l14 lab=vss}
T {dummy rows below word 0 and beside the replica row, so that every latch has latches above and below it.} 0 30 0 0 0.15 0.15 {}
T {Their matchlines and flags go nowhere, and the dummy valid bits have their word line on vss.} 0 50 0 0 0.15 0.15 {}
C {sense_latch.sym} 100 200 0 0 {name=xsd[1:0]}
C {lab_pin.sym} 20 150 0 0 {name=l15 lab=dml[1:0]}
C {lab_pin.sym} 20 170 0 0 {name=l16 lab=pre_b}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=se}
C {lab_pin.sym} 20 210 0 0 {name=l18 lab=clr}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=frst}
C {lab_pin.sym} 180 150 0 1 {name=l20 lab=dmatch[1:0]}
C {lab_pin.sym} 180 170 0 1 {name=l21 lab=vddp}
C {lab_pin.sym} 180 190 0 1 {name=l22 lab=vss}
C {valid_bit.sym} 500 200 0 0 {name=xvd[1:0]}
C {lab_pin.sym} 420 160 0 0 {name=l23 lab=dml[1:0]}
C {lab_pin.sym} 420 180 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l25 lab=clr}
C {lab_pin.sym} 420 220 0 0 {name=l26 lab=sen}
C {lab_pin.sym} 580 160 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 580 180 0 1 {name=l28 lab=vss}
C {iopin.sym} 900 -300 0 0 {name=p29 lab=ml[15:0]}
C {ipin.sym} 900 -270 0 0 {name=p30 lab=wl[15:0]}
C {ipin.sym} 900 -240 0 0 {name=p31 lab=pre_b}
C {ipin.sym} 900 -210 0 0 {name=p32 lab=se}
C {ipin.sym} 900 -180 0 0 {name=p33 lab=clr}
C {ipin.sym} 900 -150 0 0 {name=p34 lab=frst}
C {ipin.sym} 900 -120 0 0 {name=p35 lab=sen}
C {opin.sym} 900 -90 0 0 {name=p36 lab=match[15:0]}
C {iopin.sym} 900 -60 0 0 {name=p37 lab=vddp}
C {iopin.sym} 900 -30 0 0 {name=p38 lab=vdd}
C {iopin.sym} 900 0 0 0 {name=p39 lab=vss}
