v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sleep: periphery supply switch, clamps and wake latch} 0 -420 0 0 0.3 0.3 {}
T {everything here is on the unswitched vdd; the periphery runs on vddp} 0 -395 0 0 0.15 0.15 {}
T {sleep buffers: buf_2 for the clamps, discharge and wake latch, buf_4 for the header gate (about 1 pF)} 40 -270 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 100 -200 0 0 {name=xslp VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 60 -200 0 0 {name=l1001 lab=sleep}
C {lab_pin.sym} 140 -200 0 1 {name=l1002 lab=slp}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 300 -200 0 0 {name=xslph VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 -200 0 0 {name=l1003 lab=sleep}
C {lab_pin.sym} 340 -200 0 1 {name=l1004 lab=slph}
T {header, 400u in 40 fingers at L 0.3u: about 13 ohm at ss and 160 nA off at ff, 85 C (0.4 nA/um against 3.3 nA/um at 0.13u)} 440 -270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=MHDR l=0.3u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l1005 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l1006 lab=slph}
C {lab_pin.sym} 520 -170 0 1 {name=l1007 lab=vddp}
C {lab_pin.sym} 520 -200 0 1 {name=l1008 lab=vdd}
T {vddp discharge, 1u: empties the periphery within about 20 ns of sleep, so no node of it floats} 640 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MDIS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l1009 lab=vddp}
C {lab_pin.sym} 680 -200 0 0 {name=l1010 lab=slp}
C {lab_pin.sym} 720 -170 0 1 {name=l1011 lab=vss}
C {lab_pin.sym} 720 -200 0 1 {name=l1012 lab=vss}
T {wake latch, NOR pair: set by sleep, cleared by the first search's sen; frst holds every flag low until then} 40 -70 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 100 0 0 0 {name=xwake VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 -20 0 0 {name=l1013 lab=sen}
C {lab_pin.sym} 40 20 0 0 {name=l1014 lab=wakeb}
C {lab_pin.sym} 160 0 0 1 {name=l1015 lab=wake}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 0 0 0 {name=xwakeb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 -20 0 0 {name=l1016 lab=slp}
C {lab_pin.sym} 240 20 0 0 {name=l1017 lab=wake}
C {lab_pin.sym} 360 0 0 1 {name=l1018 lab=wakeb}
T {buf_4: 16 reset gates, 34u of clamp gates and 130 um, and frst must fall well before the first search's se} 440 -50 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 500 0 0 0 {name=xfrst VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 0 0 0 {name=l1019 lab=wake}
C {lab_pin.sym} 540 0 0 1 {name=l1020 lab=frst}
T {clamps, 0.3u: word lines, search lines, clr and sen low while vddp is off, so the words and valid bits are kept} 40 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MCWL[15:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l1021 lab=wl[15:0]}
C {lab_pin.sym} 80 200 0 0 {name=l1022 lab=slp}
C {lab_pin.sym} 120 230 0 1 {name=l1023 lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l1024 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MCSL[15:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l1025 lab=sl[15:0]}
C {lab_pin.sym} 280 200 0 0 {name=l1026 lab=slp}
C {lab_pin.sym} 320 230 0 1 {name=l1027 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l1028 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MCSLB[15:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l1029 lab=slb[15:0]}
C {lab_pin.sym} 480 200 0 0 {name=l1030 lab=slp}
C {lab_pin.sym} 520 230 0 1 {name=l1031 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l1032 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MCCLR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l1033 lab=clr}
C {lab_pin.sym} 680 200 0 0 {name=l1034 lab=slp}
C {lab_pin.sym} 720 230 0 1 {name=l1035 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l1036 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MCSEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l1037 lab=sen}
C {lab_pin.sym} 880 200 0 0 {name=l1038 lab=slp}
C {lab_pin.sym} 920 230 0 1 {name=l1039 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l1040 lab=vss}
T {output clamps on frst: flags, hit, hit_addr and multi low from sleep until the first search's sen, so they also hold while vddp comes back} 40 330 0 0 0.15 0.15 {}
T {the encoder's inner nodes start from ground at wake, so its pin drivers (up to 10u of PMOS on multi) pull up for a few hundred ps; 3u holds them to about 5 % of vdd at ff, and 1u the flags to 2 %} 40 355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MCM[15:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l1041 lab=match[15:0]}
C {lab_pin.sym} 80 400 0 0 {name=l1042 lab=frst}
C {lab_pin.sym} 120 430 0 1 {name=l1043 lab=vss}
C {lab_pin.sym} 120 400 0 1 {name=l1044 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MCH l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l1045 lab=hit}
C {lab_pin.sym} 280 400 0 0 {name=l1046 lab=frst}
C {lab_pin.sym} 320 430 0 1 {name=l1047 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l1048 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MCA[3:0] l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l1049 lab=hit_addr[3:0]}
C {lab_pin.sym} 480 400 0 0 {name=l1050 lab=frst}
C {lab_pin.sym} 520 430 0 1 {name=l1051 lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l1052 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MCMU l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l1053 lab=multi}
C {lab_pin.sym} 680 400 0 0 {name=l1054 lab=frst}
C {lab_pin.sym} 720 430 0 1 {name=l1055 lab=vss}
C {lab_pin.sym} 720 400 0 1 {name=l1056 lab=vss}
C {ipin.sym} 2000 -300 0 0 {name=p1057 lab=sleep}
C {ipin.sym} 2000 -270 0 0 {name=p1058 lab=sen}
C {iopin.sym} 2000 -240 0 0 {name=p1059 lab=wl[15:0]}
C {iopin.sym} 2000 -210 0 0 {name=p1060 lab=sl[15:0]}
C {iopin.sym} 2000 -180 0 0 {name=p1061 lab=slb[15:0]}
C {iopin.sym} 2000 -150 0 0 {name=p1062 lab=clr}
C {iopin.sym} 2000 -120 0 0 {name=p1063 lab=match[15:0]}
C {iopin.sym} 2000 -90 0 0 {name=p1064 lab=hit}
C {iopin.sym} 2000 -60 0 0 {name=p1065 lab=hit_addr[3:0]}
C {iopin.sym} 2000 -30 0 0 {name=p1066 lab=multi}
C {opin.sym} 2000 0 0 0 {name=p1067 lab=frst}
C {iopin.sym} 2000 30 0 0 {name=p1068 lab=vddp}
C {iopin.sym} 2000 60 0 0 {name=p1069 lab=vdd}
C {iopin.sym} 2000 90 0 0 {name=p1070 lab=vss}
