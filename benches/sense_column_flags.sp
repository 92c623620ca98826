CENTAM sense column: se to the last hit flag, on the extracted column with its flag loads

* Even words hit and odd words miss. Each matchline carries 20 fF for the core's row (the budget's
* ml of about 21 fF) and one compare stack sized like a cam_cell's (0.5u over 0.5u): its data gate
* is high in a missing word and low in a matching one, and its search gate rises on sl. The latches
* precharge ml through their own MPRE, frst clears the flags first, and every valid bit starts valid.
* flag_settle_ps also waits for a missing word's flag that rises after se and falls back.

Vvdd vdd 0 {vdd}
Vpre pre_in 0 pwl(0 0 400p 0 450p {vdd})
Vfrst frst_in 0 pwl(0 {vdd} 250p {vdd} 300p 0)
Vsen sen_in 0 pwl(0 0 400p 0 450p {vdd})
Vsl sl 0 pwl(0 0 500p 0 550p {vdd})
Vse se_in 0 pwl(0 0 1000p 0 1050p {vdd})
Vlow low 0 0

* kit buffers into the column; se's sg13g2_buf_8 stands in for se_gen's output stage
xbuf_pre pre_b pre_in vdd 0 sg13g2_buf_4
xbuf_frst frst frst_in vdd 0 sg13g2_buf_4
xbuf_sen sen sen_in vdd 0 sg13g2_buf_4
xbuf_se se se_in vdd 0 sg13g2_buf_8

xdut ml15 ml14 ml13 ml12 ml11 ml10 ml9 ml8 ml7 ml6 ml5 ml4 ml3 ml2 ml1 ml0 low low low low low low
+ low low low low low low low low low low pre_b se low frst sen match15 match14 match13 match12
+ match11 match10 match9 match8 match7 match6 match5 match4 match3 match2 match1 match0 vdd vdd 0
+ sense_column

* one pin load, the input of an sg13g2_buf_2 (its transistors copied from the kit), as the macro's benches load a flag
.subckt flag_load flag vdd
XN0 net1 flag 0 0 sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP0 net1 flag vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN1 out net1 0 0 sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XP1 out net1 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
Cpin flag 0 20f
XMclamp flag 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cwire flag 0 10f
.ends

* matchline loads, compare stacks and flag loads
Cml0 ml0 0 20f
XMD0 ml0 low mid0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS0 mid0 sl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload0 match0 vdd flag_load
Cml1 ml1 0 20f
XMD1 ml1 vdd mid1 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS1 mid1 sl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload1 match1 vdd flag_load
Cml2 ml2 0 20f
XMD2 ml2 low mid2 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS2 mid2 sl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload2 match2 vdd flag_load
Cml3 ml3 0 20f
XMD3 ml3 vdd mid3 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS3 mid3 sl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload3 match3 vdd flag_load
Cml4 ml4 0 20f
XMD4 ml4 low mid4 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS4 mid4 sl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload4 match4 vdd flag_load
Cml5 ml5 0 20f
XMD5 ml5 vdd mid5 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS5 mid5 sl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload5 match5 vdd flag_load
Cml6 ml6 0 20f
XMD6 ml6 low mid6 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS6 mid6 sl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload6 match6 vdd flag_load
Cml7 ml7 0 20f
XMD7 ml7 vdd mid7 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS7 mid7 sl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload7 match7 vdd flag_load
Cml8 ml8 0 20f
XMD8 ml8 low mid8 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS8 mid8 sl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload8 match8 vdd flag_load
Cml9 ml9 0 20f
XMD9 ml9 vdd mid9 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS9 mid9 sl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload9 match9 vdd flag_load
Cml10 ml10 0 20f
XMD10 ml10 low mid10 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS10 mid10 sl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload10 match10 vdd flag_load
Cml11 ml11 0 20f
XMD11 ml11 vdd mid11 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS11 mid11 sl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload11 match11 vdd flag_load
Cml12 ml12 0 20f
XMD12 ml12 low mid12 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS12 mid12 sl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload12 match12 vdd flag_load
Cml13 ml13 0 20f
XMD13 ml13 vdd mid13 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS13 mid13 sl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload13 match13 vdd flag_load
Cml14 ml14 0 20f
XMD14 ml14 low mid14 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS14 mid14 sl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload14 match14 vdd flag_load
Cml15 ml15 0 20f
XMD15 ml15 vdd mid15 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS15 mid15 sl 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xload15 match15 vdd flag_load

.ic v(xdut.xva[0].v)={vdd} v(xdut.xva[0].vb)=0 v(xdut.xva[1].v)={vdd} v(xdut.xva[1].vb)=0 v(xdut.xva[2].v)={vdd} v(xdut.xva[2].vb)=0 v(xdut.xva[3].v)={vdd} v(xdut.xva[3].vb)=0
.ic v(xdut.xva[4].v)={vdd} v(xdut.xva[4].vb)=0 v(xdut.xva[5].v)={vdd} v(xdut.xva[5].vb)=0 v(xdut.xva[6].v)={vdd} v(xdut.xva[6].vb)=0 v(xdut.xva[7].v)={vdd} v(xdut.xva[7].vb)=0
.ic v(xdut.xva[8].v)={vdd} v(xdut.xva[8].vb)=0 v(xdut.xva[9].v)={vdd} v(xdut.xva[9].vb)=0 v(xdut.xva[10].v)={vdd} v(xdut.xva[10].vb)=0 v(xdut.xva[11].v)={vdd} v(xdut.xva[11].vb)=0
.ic v(xdut.xva[12].v)={vdd} v(xdut.xva[12].vb)=0 v(xdut.xva[13].v)={vdd} v(xdut.xva[13].vb)=0 v(xdut.xva[14].v)={vdd} v(xdut.xva[14].vb)=0 v(xdut.xva[15].v)={vdd} v(xdut.xva[15].vb)=0
.ic v(ml0)={vdd} v(ml1)={vdd} v(ml2)={vdd} v(ml3)={vdd} v(ml4)={vdd} v(ml5)={vdd} v(ml6)={vdd} v(ml7)={vdd} v(ml8)={vdd} v(ml9)={vdd} v(ml10)={vdd} v(ml11)={vdd} v(ml12)={vdd} v(ml13)={vdd} v(ml14)={vdd} v(ml15)={vdd}

.tran 10p 1.5n 0 10p

.control
set num_threads=1
save v(se) v(vdd) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15) v(ml1) v(ml15)
run
rusage trantime
meas tran supply find v(vdd) at=1n
let half = 0.5 * supply
meas tran t_se when v(se)=$&half rise=1
meas tran t_hit0 when v(match0)=$&half rise=1 from=1n
meas tran t_hit2 when v(match2)=$&half rise=1 from=1n
meas tran t_hit4 when v(match4)=$&half rise=1 from=1n
meas tran t_hit6 when v(match6)=$&half rise=1 from=1n
meas tran t_hit8 when v(match8)=$&half rise=1 from=1n
meas tran t_hit10 when v(match10)=$&half rise=1 from=1n
meas tran t_hit12 when v(match12)=$&half rise=1 from=1n
meas tran t_hit14 when v(match14)=$&half rise=1 from=1n
let flags = vector(8)
let flags[0] = t_hit0
let flags[1] = t_hit2
let flags[2] = t_hit4
let flags[3] = t_hit6
let flags[4] = t_hit8
let flags[5] = t_hit10
let flags[6] = t_hit12
let flags[7] = t_hit14
let se_to_flag_ps = (vecmax(flags) - t_se) * 1e12
let first_flag_ps = (vecmin(flags) - t_se) * 1e12
meas tran miss_max1 max v(match1) from=1n to=1.5n
meas tran miss_max3 max v(match3) from=1n to=1.5n
meas tran miss_max5 max v(match5) from=1n to=1.5n
meas tran miss_max7 max v(match7) from=1n to=1.5n
meas tran miss_max9 max v(match9) from=1n to=1.5n
meas tran miss_max11 max v(match11) from=1n to=1.5n
meas tran miss_max13 max v(match13) from=1n to=1.5n
meas tran miss_max15 max v(match15) from=1n to=1.5n
let misses = vector(8)
let misses[0] = miss_max1
let misses[1] = miss_max3
let misses[2] = miss_max5
let misses[3] = miss_max7
let misses[4] = miss_max9
let misses[5] = miss_max11
let misses[6] = miss_max13
let misses[7] = miss_max15
let miss_flag_max_mv = vecmax(misses) * 1e3
* a missing word's flag that rises after se counts until its last time point above half supply
let glitch = vector(8)
let glitch[0] = vecmax(time * (time gt t_se) * (v(match1) gt half))
let glitch[1] = vecmax(time * (time gt t_se) * (v(match3) gt half))
let glitch[2] = vecmax(time * (time gt t_se) * (v(match5) gt half))
let glitch[3] = vecmax(time * (time gt t_se) * (v(match7) gt half))
let glitch[4] = vecmax(time * (time gt t_se) * (v(match9) gt half))
let glitch[5] = vecmax(time * (time gt t_se) * (v(match11) gt half))
let glitch[6] = vecmax(time * (time gt t_se) * (v(match13) gt half))
let glitch[7] = vecmax(time * (time gt t_se) * (v(match15) gt half))
let flag_settle_ps = (max(vecmax(flags), vecmax(glitch)) - t_se) * 1e12
meas tran ml_miss_at_se find v(ml15) when v(se)=$&half rise=1
let ml_miss_at_se_mv = ml_miss_at_se * 1e3
echo "se_to_flag_ps = $&se_to_flag_ps"
echo "first_flag_ps = $&first_flag_ps"
echo "flag_settle_ps = $&flag_settle_ps"
echo "miss_flag_max_mv = $&miss_flag_max_mv"
echo "ml_miss_at_se_mv = $&ml_miss_at_se_mv"
.endc

.end
