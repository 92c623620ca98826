v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica cell: cam_cell devices and wiring, compare data gates on dg, word line tied low} 0 -420 0 0 0.3 0.3 {}
T {storage} 0 -360 0 0 0.25 0.25 {}
T {inverter inputs tied so the dummy holds q low, qb high: a floating pair would sit at its metastable point in simulation and draw crowbar current} 0 -300 0 0 0.15 0.15 {}
T {pull-up at minimum width so the access device wins a write at sf, 1.08 V} 0 -340 0 0 0.15 0.15 {}
T {pull-down 2x the pull-up, the cell is never read through its bit lines} 0 -320 0 0 0.15 0.15 {}
T {compare stacks} 700 -360 0 0 0.25 0.25 {}
T {0.5 um stacks sink about 100 uA, so a one-bit miss trips the latch in about 150 ps} 700 -340 0 0 0.15 0.15 {}
T {dg at vdd makes the always-miss bit, dg at vss a load-only bit. Storage is never read or set} 700 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPU1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} 80 -200 0 0 {name=p2 lab=vdd}
C {lab_pin.sym} 120 -170 0 1 {name=p3 lab=q}
C {lab_pin.sym} 120 -200 0 1 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -80 0 0 {name=MPD1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -110 0 1 {name=p5 lab=q}
C {lab_pin.sym} 80 -80 0 0 {name=p6 lab=vdd}
C {lab_pin.sym} 120 -50 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 120 -80 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPU2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} 280 -200 0 0 {name=p10 lab=vss}
C {lab_pin.sym} 320 -170 0 1 {name=p11 lab=qb}
C {lab_pin.sym} 320 -200 0 1 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -80 0 0 {name=MPD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=p13 lab=qb}
C {lab_pin.sym} 280 -80 0 0 {name=p14 lab=vss}
C {lab_pin.sym} 320 -50 0 1 {name=p15 lab=vss}
C {lab_pin.sym} 320 -80 0 1 {name=p16 lab=vss}
T {access devices: 2x the pull-up} 460 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MAX1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=p17 lab=bl}
C {lab_pin.sym} 480 -200 0 0 {name=p18 lab=vss}
C {lab_pin.sym} 520 -170 0 1 {name=p19 lab=q}
C {lab_pin.sym} 520 -200 0 1 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -80 0 0 {name=MAX2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -110 0 1 {name=p21 lab=blb}
C {lab_pin.sym} 480 -80 0 0 {name=p22 lab=vss}
C {lab_pin.sym} 520 -50 0 1 {name=p23 lab=qb}
C {lab_pin.sym} 520 -80 0 1 {name=p24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -200 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -230 0 1 {name=p25 lab=rml}
C {lab_pin.sym} 720 -200 0 0 {name=p26 lab=dg}
C {lab_pin.sym} 760 -170 0 1 {name=p27 lab=mid1}
C {lab_pin.sym} 760 -200 0 1 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -80 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -110 0 1 {name=p29 lab=mid1}
C {lab_pin.sym} 720 -80 0 0 {name=p30 lab=sl}
C {lab_pin.sym} 760 -50 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 760 -80 0 1 {name=p32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -200 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -230 0 1 {name=p33 lab=rml}
C {lab_pin.sym} 920 -200 0 0 {name=p34 lab=dg}
C {lab_pin.sym} 960 -170 0 1 {name=p35 lab=mid2}
C {lab_pin.sym} 960 -200 0 1 {name=p36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -80 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -110 0 1 {name=p37 lab=mid2}
C {lab_pin.sym} 920 -80 0 0 {name=p38 lab=slb}
C {lab_pin.sym} 960 -50 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 960 -80 0 1 {name=p40 lab=vss}
C {iopin.sym} 1200 -240 0 0 {name=p41 lab=rml}
C {ipin.sym} 1200 -210 0 0 {name=p42 lab=sl}
C {ipin.sym} 1200 -180 0 0 {name=p43 lab=slb}
C {iopin.sym} 1200 -150 0 0 {name=p44 lab=bl}
C {iopin.sym} 1200 -120 0 0 {name=p45 lab=blb}
C {ipin.sym} 1200 -90 0 0 {name=p46 lab=dg}
C {iopin.sym} 1200 -60 0 0 {name=p47 lab=vdd}
C {iopin.sym} 1200 -30 0 0 {name=p48 lab=vss}
