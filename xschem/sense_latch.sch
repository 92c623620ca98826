v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense latch: precharge, inverter trip point, se rising-edge capture, flag reset, flag buffer} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MPRE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} 180 -500 0 0 {name=p2 lab=pre_b}
C {lab_pin.sym} 220 -470 0 1 {name=p3 lab=ml}
C {lab_pin.sym} 220 -500 0 1 {name=p4 lab=vdd}
T {ml precharge, 0.5u: refills the 30 fF matchline well inside restore,} 0 -600 0 0 0.15 0.15 {}
T {small so its drain adds little to the ml load} 0 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -520 0 0 {name=MPS l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -550 0 1 {name=p5 lab=vdd}
C {lab_pin.sym} 780 -520 0 0 {name=p6 lab=ml}
C {lab_pin.sym} 820 -490 0 1 {name=p7 lab=sense}
C {lab_pin.sym} 820 -520 0 1 {name=p8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -420 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -450 0 1 {name=p9 lab=sense}
C {lab_pin.sym} 780 -420 0 0 {name=p10 lab=ml}
C {lab_pin.sym} 820 -390 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 820 -420 0 1 {name=p12 lab=vss}
T {input inverter, P 1.2u / N 0.3u: PMOS-heavy so the trip} 600 -640 0 0 0.15 0.15 {}
T {sits near 0.65 V at tt (DC), the trip point of the latch} 600 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -520 0 0 {name=MPSEB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -550 0 1 {name=p13 lab=vdd}
C {lab_pin.sym} 1380 -520 0 0 {name=p14 lab=se}
C {lab_pin.sym} 1420 -490 0 1 {name=p15 lab=seb}
C {lab_pin.sym} 1420 -520 0 1 {name=p16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -420 0 0 {name=MNSEB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -450 0 1 {name=p17 lab=seb}
C {lab_pin.sym} 1380 -420 0 0 {name=p18 lab=se}
C {lab_pin.sym} 1420 -390 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 1420 -420 0 1 {name=p20 lab=vss}
T {local se complement, 0.3u:} 1200 -640 0 0 0.15 0.15 {}
T {se fans out to 16 latches} 1200 -620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MNM l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=p21 lab=a}
C {lab_pin.sym} 180 -200 0 0 {name=p22 lab=seb}
C {lab_pin.sym} 220 -170 0 1 {name=p23 lab=sense}
C {lab_pin.sym} 220 -200 0 1 {name=p24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPM l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=p25 lab=sense}
C {lab_pin.sym} 180 -100 0 0 {name=p26 lab=se}
C {lab_pin.sym} 220 -70 0 1 {name=p27 lab=a}
C {lab_pin.sym} 220 -100 0 1 {name=p28 lab=vdd}
T {master gate, minimum: open while se is low} 0 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -220 0 0 {name=MPMI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -250 0 1 {name=p29 lab=vdd}
C {lab_pin.sym} 780 -220 0 0 {name=p30 lab=a}
C {lab_pin.sym} 820 -190 0 1 {name=p31 lab=ab}
C {lab_pin.sym} 820 -220 0 1 {name=p32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MNMI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -150 0 1 {name=p33 lab=ab}
C {lab_pin.sym} 780 -120 0 0 {name=p34 lab=a}
C {lab_pin.sym} 820 -90 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 820 -120 0 1 {name=p36 lab=vss}
T {master inverter, minimum} 600 -300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -260 0 0 {name=MPMF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -290 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 1380 -260 0 0 {name=p38 lab=ab}
C {lab_pin.sym} 1420 -230 0 1 {name=p39 lab=mf1}
C {lab_pin.sym} 1420 -260 0 1 {name=p40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -180 0 0 {name=MPMF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -210 0 1 {name=p41 lab=mf1}
C {lab_pin.sym} 1380 -180 0 0 {name=p42 lab=seb}
C {lab_pin.sym} 1420 -150 0 1 {name=p43 lab=a}
C {lab_pin.sym} 1420 -180 0 1 {name=p44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MNMF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=p45 lab=a}
C {lab_pin.sym} 1380 -100 0 0 {name=p46 lab=se}
C {lab_pin.sym} 1420 -70 0 1 {name=p47 lab=mf2}
C {lab_pin.sym} 1420 -100 0 1 {name=p48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -20 0 0 {name=MNMF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -50 0 1 {name=p49 lab=mf2}
C {lab_pin.sym} 1380 -20 0 0 {name=p50 lab=ab}
C {lab_pin.sym} 1420 10 0 1 {name=p51 lab=vss}
C {lab_pin.sym} 1420 -20 0 1 {name=p52 lab=vss}
T {master keeper, minimum: clocked, on only while se is high,} 1200 -340 0 0 0.15 0.15 {}
T {so it never fights the input while the master is open} 1200 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=p53 lab=b}
C {lab_pin.sym} 180 200 0 0 {name=p54 lab=se}
C {lab_pin.sym} 220 230 0 1 {name=p55 lab=ab}
C {lab_pin.sym} 220 200 0 1 {name=p56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=p57 lab=ab}
C {lab_pin.sym} 180 300 0 0 {name=p58 lab=seb}
C {lab_pin.sym} 220 330 0 1 {name=p59 lab=b}
C {lab_pin.sym} 220 300 0 1 {name=p60 lab=vdd}
T {slave gate, 0.3u: open while se is high, on the capture path} 0 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 180 0 0 {name=MPLI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=p61 lab=vdd}
C {lab_pin.sym} 780 180 0 0 {name=p62 lab=b}
C {lab_pin.sym} 820 210 0 1 {name=p63 lab=bb}
C {lab_pin.sym} 820 180 0 1 {name=p64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=MNLI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=p65 lab=bb}
C {lab_pin.sym} 780 280 0 0 {name=p66 lab=b}
C {lab_pin.sym} 820 310 0 1 {name=p67 lab=vss}
C {lab_pin.sym} 820 280 0 1 {name=p68 lab=vss}
T {slave inverter, P 0.6u / N 0.3u: drives the flag buffer} 600 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 140 0 0 {name=MPLF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=p69 lab=vdd}
C {lab_pin.sym} 1380 140 0 0 {name=p70 lab=bb}
C {lab_pin.sym} 1420 170 0 1 {name=p71 lab=lf1}
C {lab_pin.sym} 1420 140 0 1 {name=p72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 220 0 0 {name=MPLF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=p73 lab=lf1}
C {lab_pin.sym} 1380 220 0 0 {name=p74 lab=se}
C {lab_pin.sym} 1420 250 0 1 {name=p75 lab=b}
C {lab_pin.sym} 1420 220 0 1 {name=p76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNLF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=p77 lab=b}
C {lab_pin.sym} 1380 300 0 0 {name=p78 lab=seb}
C {lab_pin.sym} 1420 330 0 1 {name=p79 lab=lf2}
C {lab_pin.sym} 1420 300 0 1 {name=p80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 380 0 0 {name=MNLF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 350 0 1 {name=p81 lab=lf2}
C {lab_pin.sym} 1380 380 0 0 {name=p82 lab=bb}
C {lab_pin.sym} 1420 410 0 1 {name=p83 lab=vss}
C {lab_pin.sym} 1420 380 0 1 {name=p84 lab=vss}
T {slave keeper, minimum: on while se is low, holds the flag} 1200 60 0 0 0.15 0.15 {}
T {through restore, writes and a stopped clock} 1200 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 180 0 0 {name=MPO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 150 0 1 {name=p85 lab=vdd}
C {lab_pin.sym} 1980 180 0 0 {name=p86 lab=bb}
C {lab_pin.sym} 2020 210 0 1 {name=p87 lab=match}
C {lab_pin.sym} 2020 180 0 1 {name=p88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 280 0 0 {name=MNO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 250 0 1 {name=p89 lab=match}
C {lab_pin.sym} 1980 280 0 0 {name=p90 lab=bb}
C {lab_pin.sym} 2020 310 0 1 {name=p91 lab=vss}
C {lab_pin.sym} 2020 280 0 1 {name=p92 lab=vss}
T {flag buffer, P 2u / N 1u: drives an sg13g2_buf_2 input} 1800 100 0 0 0.15 0.15 {}
T {and 20 fF} 1800 120 0 0 0.15 0.15 {}
T {flag resets, 0.3u each: overpower the slave keeper's two 0.15u PMOS; clr in a clear cycle, frst from sleep} 0 450 0 0 0.15 0.15 {}
T {until the first search's sen, both while se is low so they never fight a capture} 0 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 560 0 0 {name=MRC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l1001 lab=b}
C {lab_pin.sym} 180 560 0 0 {name=l1002 lab=clr}
C {lab_pin.sym} 220 590 0 1 {name=l1003 lab=vss}
C {lab_pin.sym} 220 560 0 1 {name=l1004 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=MRS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l1005 lab=b}
C {lab_pin.sym} 380 560 0 0 {name=l1006 lab=frst}
C {lab_pin.sym} 420 590 0 1 {name=l1007 lab=vss}
C {lab_pin.sym} 420 560 0 1 {name=l1008 lab=vss}
C {iopin.sym} 2600 -520 0 0 {name=p93 lab=ml}
C {ipin.sym} 2600 -490 0 0 {name=p94 lab=pre_b}
C {ipin.sym} 2600 -460 0 0 {name=p95 lab=se}
C {opin.sym} 2600 -430 0 0 {name=p96 lab=match}
C {ipin.sym} 2600 -340 0 0 {name=p99 lab=clr}
C {ipin.sym} 2600 -310 0 0 {name=p100 lab=frst}
C {iopin.sym} 2600 -400 0 0 {name=p97 lab=vdd}
C {iopin.sym} 2600 -370 0 0 {name=p98 lab=vss}
