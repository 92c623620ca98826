CENTAM hit encoder bench: flag edges to hit, hit_addr and multi

* Event k starts at 1 ns + 2 ns k. Each flag is driven like a sense latch's flag, through a
* P 6u / N 3u inverter loaded by its pin and its 10 fF of wire, and every output carries its pin load.
* Events 0 to 31 raise and drop each flag alone. Events 32 to 42 move the lowest hit
* between words 0, 15, 5, 10, 3 and 12, events 43 to 49 raise and drop flag pairs, and
* events 50 to 55 raise and drop all sixteen flags.

* supply
Vvdd vdd 0 {vdd}

* flag sources, low for a high flag
Vsrc0 src0 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 67n {vdd} 67.05n 0 69n 0 69.05n {vdd} 87n
+ {vdd} 87.05n 0 89n 0 89.05n {vdd} 101n {vdd} 101.05n 0 103n 0 103.05n {vdd} 105n {vdd} 105.05n 0
+ 107n 0 107.05n {vdd})
Vsrc1 src1 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 7n 0 7.05n {vdd} 101n {vdd} 101.05n 0 103n 0 103.05n {vdd}
+ 105n {vdd} 105.05n 0 109n 0 109.05n {vdd})
Vsrc2 src2 0 pwl(0 {vdd} 9n {vdd} 9.05n 0 11n 0 11.05n {vdd} 101n {vdd} 101.05n 0 103n 0 103.05n
+ {vdd} 105n {vdd} 105.05n 0 109n 0 109.05n {vdd})
Vsrc3 src3 0 pwl(0 {vdd} 13n {vdd} 13.05n 0 15n 0 15.05n {vdd} 81n {vdd} 81.05n 0 83n 0 83.05n {vdd}
+ 101n {vdd} 101.05n 0 103n 0 103.05n {vdd} 105n {vdd} 105.05n 0 109n 0 109.05n {vdd})
Vsrc4 src4 0 pwl(0 {vdd} 17n {vdd} 17.05n 0 19n 0 19.05n {vdd} 101n {vdd} 101.05n 0 103n 0 103.05n
+ {vdd} 105n {vdd} 105.05n 0 107n 0 107.05n {vdd})
Vsrc5 src5 0 pwl(0 {vdd} 21n {vdd} 21.05n 0 23n 0 23.05n {vdd} 73n {vdd} 73.05n 0 75n 0 75.05n {vdd}
+ 77n {vdd} 77.05n 0 79n 0 79.05n {vdd} 101n {vdd} 101.05n 0 103n 0 103.05n {vdd} 105n {vdd} 105.05n
+ 0 107n 0 107.05n {vdd})
Vsrc6 src6 0 pwl(0 {vdd} 25n {vdd} 25.05n 0 27n 0 27.05n {vdd} 91n {vdd} 91.05n 0 93n 0 93.05n {vdd}
+ 101n {vdd} 101.05n 0 103n 0 103.05n {vdd} 105n {vdd} 105.05n 0 107n 0 107.05n {vdd})
Vsrc7 src7 0 pwl(0 {vdd} 29n {vdd} 29.05n 0 31n 0 31.05n {vdd} 95n {vdd} 95.05n 0 99n 0 99.05n {vdd}
+ 101n {vdd} 101.05n 0 103n 0 103.05n {vdd} 105n {vdd} 105.05n 0 107n 0 107.05n {vdd})
Vsrc8 src8 0 pwl(0 {vdd} 33n {vdd} 33.05n 0 35n 0 35.05n {vdd} 95n {vdd} 95.05n 0 97n 0 97.05n {vdd}
+ 101n {vdd} 101.05n 0 103n 0 103.05n {vdd} 105n {vdd} 105.05n 0 107n 0 107.05n {vdd})
Vsrc9 src9 0 pwl(0 {vdd} 37n {vdd} 37.05n 0 39n 0 39.05n {vdd} 91n {vdd} 91.05n 0 93n 0 93.05n {vdd}
+ 101n {vdd} 101.05n 0 103n 0 103.05n {vdd} 105n {vdd} 105.05n 0 107n 0 107.05n {vdd})
Vsrc10 src10 0 pwl(0 {vdd} 41n {vdd} 41.05n 0 43n 0 43.05n {vdd} 71n {vdd} 71.05n 0 77n 0 77.05n
+ {vdd} 79n {vdd} 79.05n 0 81n 0 81.05n {vdd} 101n {vdd} 101.05n 0 103n 0 103.05n {vdd} 105n {vdd}
+ 105.05n 0 107n 0 107.05n {vdd})
Vsrc11 src11 0 pwl(0 {vdd} 45n {vdd} 45.05n 0 47n 0 47.05n {vdd} 101n {vdd} 101.05n 0 103n 0 103.05n
+ {vdd} 105n {vdd} 105.05n 0 107n 0 107.05n {vdd})
Vsrc12 src12 0 pwl(0 {vdd} 49n {vdd} 49.05n 0 51n 0 51.05n {vdd} 83n {vdd} 83.05n 0 85n 0 85.05n
+ {vdd} 101n {vdd} 101.05n 0 103n 0 103.05n {vdd} 105n {vdd} 105.05n 0 107n 0 107.05n {vdd})
Vsrc13 src13 0 pwl(0 {vdd} 53n {vdd} 53.05n 0 55n 0 55.05n {vdd} 101n {vdd} 101.05n 0 103n 0 103.05n
+ {vdd} 105n {vdd} 105.05n 0 107n 0 107.05n {vdd})
Vsrc14 src14 0 pwl(0 {vdd} 57n {vdd} 57.05n 0 59n 0 59.05n {vdd} 101n {vdd} 101.05n 0 103n 0 103.05n
+ {vdd} 105n {vdd} 105.05n 0 107n 0 107.05n {vdd} 109n {vdd} 109.05n 0 111n 0 111.05n {vdd})
Vsrc15 src15 0 pwl(0 {vdd} 61n {vdd} 61.05n 0 63n 0 63.05n {vdd} 65n {vdd} 65.05n 0 71n 0 71.05n
+ {vdd} 87n {vdd} 87.05n 0 89n 0 89.05n {vdd} 101n {vdd} 101.05n 0 103n 0 103.05n {vdd} 105n {vdd}
+ 105.05n 0 107n 0 107.05n {vdd})

* flag buffers, their pin loads and wire
XMp0 flag0 src0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMn0 flag0 src0 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xflagpin0 flagpin0 flag0 vdd 0 sg13g2_buf_2
Cflag0 flag0 0 20f
XMflag0clamp flag0 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cflag0wire flag0 0 10f
XMp1 flag1 src1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMn1 flag1 src1 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xflagpin1 flagpin1 flag1 vdd 0 sg13g2_buf_2
Cflag1 flag1 0 20f
XMflag1clamp flag1 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cflag1wire flag1 0 10f
XMp2 flag2 src2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMn2 flag2 src2 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xflagpin2 flagpin2 flag2 vdd 0 sg13g2_buf_2
Cflag2 flag2 0 20f
XMflag2clamp flag2 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cflag2wire flag2 0 10f
XMp3 flag3 src3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMn3 flag3 src3 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xflagpin3 flagpin3 flag3 vdd 0 sg13g2_buf_2
Cflag3 flag3 0 20f
XMflag3clamp flag3 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cflag3wire flag3 0 10f
XMp4 flag4 src4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMn4 flag4 src4 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xflagpin4 flagpin4 flag4 vdd 0 sg13g2_buf_2
Cflag4 flag4 0 20f
XMflag4clamp flag4 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cflag4wire flag4 0 10f
XMp5 flag5 src5 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMn5 flag5 src5 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xflagpin5 flagpin5 flag5 vdd 0 sg13g2_buf_2
Cflag5 flag5 0 20f
XMflag5clamp flag5 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cflag5wire flag5 0 10f
XMp6 flag6 src6 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMn6 flag6 src6 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xflagpin6 flagpin6 flag6 vdd 0 sg13g2_buf_2
Cflag6 flag6 0 20f
XMflag6clamp flag6 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cflag6wire flag6 0 10f
XMp7 flag7 src7 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMn7 flag7 src7 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xflagpin7 flagpin7 flag7 vdd 0 sg13g2_buf_2
Cflag7 flag7 0 20f
XMflag7clamp flag7 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cflag7wire flag7 0 10f
XMp8 flag8 src8 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMn8 flag8 src8 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xflagpin8 flagpin8 flag8 vdd 0 sg13g2_buf_2
Cflag8 flag8 0 20f
XMflag8clamp flag8 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cflag8wire flag8 0 10f
XMp9 flag9 src9 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMn9 flag9 src9 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xflagpin9 flagpin9 flag9 vdd 0 sg13g2_buf_2
Cflag9 flag9 0 20f
XMflag9clamp flag9 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cflag9wire flag9 0 10f
XMp10 flag10 src10 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMn10 flag10 src10 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xflagpin10 flagpin10 flag10 vdd 0 sg13g2_buf_2
Cflag10 flag10 0 20f
XMflag10clamp flag10 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cflag10wire flag10 0 10f
XMp11 flag11 src11 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMn11 flag11 src11 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xflagpin11 flagpin11 flag11 vdd 0 sg13g2_buf_2
Cflag11 flag11 0 20f
XMflag11clamp flag11 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cflag11wire flag11 0 10f
XMp12 flag12 src12 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMn12 flag12 src12 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xflagpin12 flagpin12 flag12 vdd 0 sg13g2_buf_2
Cflag12 flag12 0 20f
XMflag12clamp flag12 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cflag12wire flag12 0 10f
XMp13 flag13 src13 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMn13 flag13 src13 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xflagpin13 flagpin13 flag13 vdd 0 sg13g2_buf_2
Cflag13 flag13 0 20f
XMflag13clamp flag13 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cflag13wire flag13 0 10f
XMp14 flag14 src14 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMn14 flag14 src14 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xflagpin14 flagpin14 flag14 vdd 0 sg13g2_buf_2
Cflag14 flag14 0 20f
XMflag14clamp flag14 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cflag14wire flag14 0 10f
XMp15 flag15 src15 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMn15 flag15 src15 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xflagpin15 flagpin15 flag15 vdd 0 sg13g2_buf_2
Cflag15 flag15 0 20f
XMflag15clamp flag15 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cflag15wire flag15 0 10f

* encoder
xenc flag15 flag14 flag13 flag12 flag11 flag10 flag9 flag8 flag7 flag6 flag5 flag4 flag3 flag2 flag1 flag0
+ hit addr3 addr2 addr1 addr0 multi vdd 0 hit_encoder

* output pin loads, a buf_2 input, 20 fF and the sleep clamp drain
xhitpin hitpin hit vdd 0 sg13g2_buf_2
Chit hit 0 20f
XMhitclamp hit 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xaddr0pin addr0pin addr0 vdd 0 sg13g2_buf_2
Caddr0 addr0 0 20f
XMaddr0clamp addr0 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xaddr1pin addr1pin addr1 vdd 0 sg13g2_buf_2
Caddr1 addr1 0 20f
XMaddr1clamp addr1 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xaddr2pin addr2pin addr2 vdd 0 sg13g2_buf_2
Caddr2 addr2 0 20f
XMaddr2clamp addr2 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xaddr3pin addr3pin addr3 vdd 0 sg13g2_buf_2
Caddr3 addr3 0 20f
XMaddr3clamp addr3 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmultipin multipin multi vdd 0 sg13g2_buf_2
Cmulti multi 0 20f
XMmulticlamp multi 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.control
set num_threads=1
save vdd flag0 flag1 flag2 flag3 flag4 flag5 flag6 flag7 flag8 flag9 flag10 flag11 flag12 flag13 flag14 flag15 hit addr0 addr1 addr2 addr3 multi
tran 2p 113.0n 0 10p
rusage trantime tranpoints
set wr_singlescale
set wr_vecnames
wrdata hit_encoder.txt v(vdd) v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7) v(flag8) v(flag9) v(flag10) v(flag11) v(flag12) v(flag13) v(flag14) v(flag15) v(hit) v(addr0) v(addr1) v(addr2) v(addr3) v(multi)
.endc

.end
