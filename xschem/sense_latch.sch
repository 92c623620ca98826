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
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -420 0 0 {name=MNSEB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -450 0 1 {name=p17 lab=seb}
C {lab_pin.sym} 1380 -420 0 0 {name=p18 lab=se}
C {lab_pin.sym} 1420 -390 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 1420 -420 0 1 {name=p20 lab=vss}
T {local se complement, P 0.3u / N 0.6u: se fans out to 16 latches,} 1200 -640 0 0 0.15 0.15 {}
T {and the falling seb opens the slave input's PMOS for a falling flag} 1200 -620 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 200 180 0 0 {name=MPLX l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=s1 lab=vdd}
C {lab_pin.sym} 180 180 0 0 {name=s2 lab=ab}
C {lab_pin.sym} 220 210 0 1 {name=s3 lab=ax}
C {lab_pin.sym} 220 180 0 1 {name=s4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=MNLX l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=s5 lab=ax}
C {lab_pin.sym} 180 280 0 0 {name=s6 lab=ab}
C {lab_pin.sym} 220 310 0 1 {name=s7 lab=vss}
C {lab_pin.sym} 220 280 0 1 {name=s8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 180 0 0 {name=MPLY l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=s9 lab=vdd}
C {lab_pin.sym} 380 180 0 0 {name=s10 lab=ax}
C {lab_pin.sym} 420 210 0 1 {name=s11 lab=ad}
C {lab_pin.sym} 420 180 0 1 {name=s12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 280 0 0 {name=MNLY l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=s13 lab=ad}
C {lab_pin.sym} 380 280 0 0 {name=s14 lab=ax}
C {lab_pin.sym} 420 310 0 1 {name=s15 lab=vss}
C {lab_pin.sym} 420 280 0 1 {name=s16 lab=vss}
T {slave drive copy of ab, P 0.3u / N 0.15u and then P 2.4u / N 1.2u: the slave input's gates hang here rather than} 0 60 0 0 0.15 0.15 {}
T {on ab, which the master keeper needs light to regenerate at the capture} 0 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=MPLD l=0.13u w=7.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=s17 lab=vdd}
C {lab_pin.sym} 180 480 0 0 {name=s18 lab=ad}
C {lab_pin.sym} 220 510 0 1 {name=s19 lab=ls1}
C {lab_pin.sym} 220 480 0 1 {name=s20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 560 0 0 {name=MPLC l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=s21 lab=ls1}
C {lab_pin.sym} 180 560 0 0 {name=s22 lab=seb}
C {lab_pin.sym} 220 590 0 1 {name=s23 lab=bb}
C {lab_pin.sym} 220 560 0 1 {name=s24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 480 0 0 {name=MNLC l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=s25 lab=bb}
C {lab_pin.sym} 380 480 0 0 {name=s26 lab=se}
C {lab_pin.sym} 420 510 0 1 {name=s27 lab=ls2}
C {lab_pin.sym} 420 480 0 1 {name=s28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=MNLD l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=s29 lab=ls2}
C {lab_pin.sym} 380 560 0 0 {name=s30 lab=ad}
C {lab_pin.sym} 420 590 0 1 {name=s31 lab=vss}
C {lab_pin.sym} 420 560 0 1 {name=s32 lab=vss}
T {slave input, a clocked inverter: drives bb only while se is high. The data devices (P 7.2u / N 2.7u, gates on ad) sit} 0 400 0 0 0.15 0.15 {}
T {at the rails, so bb moves as soon as the clock devices (P 4.8u / N 0.9u) turn on. The NMOS clock device is kept small} 0 420 0 0 0.15 0.15 {}
T {because se fans out to 16 latches and a slower se edge lengthens the capture} 0 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 180 0 0 {name=MPLI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 150 0 1 {name=p61 lab=vdd}
C {lab_pin.sym} 780 180 0 0 {name=p62 lab=bb}
C {lab_pin.sym} 820 210 0 1 {name=p63 lab=b}
C {lab_pin.sym} 820 180 0 1 {name=p64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=MNLI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=p65 lab=b}
C {lab_pin.sym} 780 280 0 0 {name=p66 lab=bb}
C {lab_pin.sym} 820 310 0 1 {name=p67 lab=vss}
C {lab_pin.sym} 820 280 0 1 {name=p68 lab=vss}
T {b from bb, minimum: the keeper's input and the node that the resets pull down} 600 100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 140 0 0 {name=MPLF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 110 0 1 {name=p69 lab=vdd}
C {lab_pin.sym} 1380 140 0 0 {name=p70 lab=b}
C {lab_pin.sym} 1420 170 0 1 {name=p71 lab=lf1}
C {lab_pin.sym} 1420 140 0 1 {name=p72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 220 0 0 {name=MPLF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=p73 lab=lf1}
C {lab_pin.sym} 1380 220 0 0 {name=p74 lab=se}
C {lab_pin.sym} 1420 250 0 1 {name=p75 lab=bb}
C {lab_pin.sym} 1420 220 0 1 {name=p76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNLF2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=p77 lab=bb}
C {lab_pin.sym} 1380 300 0 0 {name=p78 lab=seb}
C {lab_pin.sym} 1420 330 0 1 {name=p79 lab=lf2}
C {lab_pin.sym} 1420 300 0 1 {name=p80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 380 0 0 {name=MNLF1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 350 0 1 {name=p81 lab=lf2}
C {lab_pin.sym} 1380 380 0 0 {name=p82 lab=b}
C {lab_pin.sym} 1420 410 0 1 {name=p83 lab=vss}
C {lab_pin.sym} 1420 380 0 1 {name=p84 lab=vss}
T {slave keeper, 0.3u: on while se is low, holds bb and so the flag} 1200 60 0 0 0.15 0.15 {}
T {through restore, writes and a stopped clock, and turns bb over in a reset} 1200 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 180 0 0 {name=MPO l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 150 0 1 {name=p85 lab=vdd}
C {lab_pin.sym} 1980 180 0 0 {name=p86 lab=bb}
C {lab_pin.sym} 2020 210 0 1 {name=p87 lab=match}
C {lab_pin.sym} 2020 180 0 1 {name=p88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 280 0 0 {name=MNO l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 250 0 1 {name=p89 lab=match}
C {lab_pin.sym} 1980 280 0 0 {name=p90 lab=bb}
C {lab_pin.sym} 2020 310 0 1 {name=p91 lab=vss}
C {lab_pin.sym} 2020 280 0 1 {name=p92 lab=vss}
T {flag buffer, P 6u / N 3u: the flag pin (buf_2 input, 20 fF, clamp), its 10 fF of wire} 1800 100 0 0 0.15 0.15 {}
T {and the encoder's first level, about 90 fF} 1800 120 0 0 0.15 0.15 {}
T {flag resets, 0.3u each: overpower b's 0.15u PMOS, and the keeper then lifts bb; clr in a clear cycle, frst from sleep} 0 850 0 0 0.15 0.15 {}
T {until the first search's sen, both while se is low so they never fight a capture} 0 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 960 0 0 {name=MRC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l1001 lab=b}
C {lab_pin.sym} 180 960 0 0 {name=l1002 lab=clr}
C {lab_pin.sym} 220 990 0 1 {name=l1003 lab=vss}
C {lab_pin.sym} 220 960 0 1 {name=l1004 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=MRS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l1005 lab=b}
C {lab_pin.sym} 380 960 0 0 {name=l1006 lab=frst}
C {lab_pin.sym} 420 990 0 1 {name=l1007 lab=vss}
C {lab_pin.sym} 420 960 0 1 {name=l1008 lab=vss}
C {iopin.sym} 2600 -520 0 0 {name=p93 lab=ml}
C {ipin.sym} 2600 -490 0 0 {name=p94 lab=pre_b}
C {ipin.sym} 2600 -460 0 0 {name=p95 lab=se}
C {opin.sym} 2600 -430 0 0 {name=p96 lab=match}
C {ipin.sym} 2600 -340 0 0 {name=p99 lab=clr}
C {ipin.sym} 2600 -310 0 0 {name=p100 lab=frst}
C {iopin.sym} 2600 -400 0 0 {name=p97 lab=vdd}
C {iopin.sym} 2600 -370 0 0 {name=p98 lab=vss}
