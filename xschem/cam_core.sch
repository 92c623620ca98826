v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {16 x 16 array, word r on ml[r] and wl[r], bit c on sl/slb[c] and bl/blb[c]} 0 -500 0 0 0.3 0.3 {}
T {cell 16 r + c of the array holds word r, bit c} 0 -460 0 0 0.2 0.2 {}
T {replica row (row 16): 8 cells on rml so that code 0 fires se ahead of the slowest real miss} 0 -120 0 0 0.2 0.2 {}
T {always-miss bit in column 15, farthest from the sense latches} 0 -95 0 0 0.2 0.2 {}
T {columns 0 to 7 load only the search and bit lines, their stacks held off with rml pin at vdd} 0 -70 0 0 0.2 0.2 {}
C {cam_cell.sym} 200 -300 0 0 {name=xcell[255:0]}
C {lab_pin.sym} 120 -350 0 0 {name=l_xcell[255:0]_1 lab=ml[15:0]*16}
C {lab_pin.sym} 120 -330 0 0 {name=l_xcell[255:0]_2 lab=16*sl[15:0]}
C {lab_pin.sym} 120 -310 0 0 {name=l_xcell[255:0]_3 lab=16*slb[15:0]}
C {lab_pin.sym} 120 -290 0 0 {name=l_xcell[255:0]_4 lab=16*bl[15:0]}
C {lab_pin.sym} 120 -270 0 0 {name=l_xcell[255:0]_5 lab=16*blb[15:0]}
C {lab_pin.sym} 120 -250 0 0 {name=l_xcell[255:0]_6 lab=wl[15:0]*16}
C {lab_pin.sym} 280 -350 0 1 {name=l_xcell[255:0]_7 lab=vdd}
C {lab_pin.sym} 280 -250 0 1 {name=l_xcell[255:0]_8 lab=vss}
C {replica_cell.sym} 200 50 0 0 {name=xmiss}
C {lab_pin.sym} 120 0 0 0 {name=l_xmiss_1 lab=rml}
C {lab_pin.sym} 120 20 0 0 {name=l_xmiss_2 lab=sl[15]}
C {lab_pin.sym} 120 40 0 0 {name=l_xmiss_3 lab=slb[15]}
C {lab_pin.sym} 120 60 0 0 {name=l_xmiss_4 lab=bl[15]}
C {lab_pin.sym} 120 80 0 0 {name=l_xmiss_5 lab=blb[15]}
C {lab_pin.sym} 120 100 0 0 {name=l_xmiss_6 lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l_xmiss_7 lab=vdd}
C {lab_pin.sym} 280 100 0 1 {name=l_xmiss_8 lab=vss}
C {replica_cell.sym} 500 50 0 0 {name=xload[14:8]}
C {lab_pin.sym} 420 0 0 0 {name=l_xload[14:8]_1 lab=rml}
C {lab_pin.sym} 420 20 0 0 {name=l_xload[14:8]_2 lab=sl[14:8]}
C {lab_pin.sym} 420 40 0 0 {name=l_xload[14:8]_3 lab=slb[14:8]}
C {lab_pin.sym} 420 60 0 0 {name=l_xload[14:8]_4 lab=bl[14:8]}
C {lab_pin.sym} 420 80 0 0 {name=l_xload[14:8]_5 lab=blb[14:8]}
C {lab_pin.sym} 420 100 0 0 {name=l_xload[14:8]_6 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l_xload[14:8]_7 lab=vdd}
C {lab_pin.sym} 580 100 0 1 {name=l_xload[14:8]_8 lab=vss}
C {replica_cell.sym} 800 50 0 0 {name=xpad[7:0]}
C {lab_pin.sym} 720 0 0 0 {name=l_xpad[7:0]_1 lab=vdd}
C {lab_pin.sym} 720 20 0 0 {name=l_xpad[7:0]_2 lab=sl[7:0]}
C {lab_pin.sym} 720 40 0 0 {name=l_xpad[7:0]_3 lab=slb[7:0]}
C {lab_pin.sym} 720 60 0 0 {name=l_xpad[7:0]_4 lab=bl[7:0]}
C {lab_pin.sym} 720 80 0 0 {name=l_xpad[7:0]_5 lab=blb[7:0]}
C {lab_pin.sym} 720 100 0 0 {name=l_xpad[7:0]_6 lab=vss}
C {lab_pin.sym} 880 0 0 1 {name=l_xpad[7:0]_7 lab=vdd}
C {lab_pin.sym} 880 100 0 1 {name=l_xpad[7:0]_8 lab=vss}
C {iopin.sym} 1100 -300 0 0 {name=p_ml lab=ml[15:0]}
C {iopin.sym} 1100 -270 0 0 {name=p_rml lab=rml}
C {ipin.sym} 1100 -240 0 0 {name=p_sl lab=sl[15:0]}
C {ipin.sym} 1100 -210 0 0 {name=p_slb lab=slb[15:0]}
C {iopin.sym} 1100 -180 0 0 {name=p_bl lab=bl[15:0]}
C {iopin.sym} 1100 -150 0 0 {name=p_blb lab=blb[15:0]}
C {ipin.sym} 1100 -120 0 0 {name=p_wl lab=wl[15:0]}
C {iopin.sym} 1100 -90 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 1100 -60 0 0 {name=p_vss lab=vss}
