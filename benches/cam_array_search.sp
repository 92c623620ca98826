CENTAM placed array: one search through the extracted core, sense column, replica timing block and driver row

* Written by benches/cam_array_deck.py; edit that script and run it again rather than this file.
* Every word holds the key 0xAAAA except word 15, which misses in bit 15 (the column farthest
* from the latches), and word 7, which misses in bit 0. Cells, matchlines and valid bits start by
* initial condition and rml from its precharge. The run starts from those conditions (uic, as the
* macro's benches do) and settles for 0.5 ns. The driver row latches the key on ck, the precharge
* ends, and sen and se_en rise together, so se fires from the replica at code 7.
* correct_flags counts the flags that are right at the sampling time.

Vvdd vdd 0 {vdd}
Vvddp vddp 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vck ck_in 0 pwl(0 0 500p 0 550p {vdd})
Vpre pre_in 0 pwl(0 0 1000p 0 1050p {vdd})
Vsen sen_in 0 pwl(0 0 1200p 0 1250p {vdd})

* kit buffers into the array
xbuf_ck ck ck_in vdd 0 sg13g2_buf_4
xbuf_pre pre_b pre_in vdd 0 sg13g2_buf_4
xbuf_sen sen sen_in vdd 0 sg13g2_buf_16
xbuf_se_en se_en sen_in vdd 0 sg13g2_buf_4
xbuf_din0 din0 low vdd 0 sg13g2_buf_1
xbuf_din1 din1 high vdd 0 sg13g2_buf_1
xbuf_din2 din2 low vdd 0 sg13g2_buf_1
xbuf_din3 din3 high vdd 0 sg13g2_buf_1
xbuf_din4 din4 low vdd 0 sg13g2_buf_1
xbuf_din5 din5 high vdd 0 sg13g2_buf_1
xbuf_din6 din6 low vdd 0 sg13g2_buf_1
xbuf_din7 din7 high vdd 0 sg13g2_buf_1
xbuf_din8 din8 low vdd 0 sg13g2_buf_1
xbuf_din9 din9 high vdd 0 sg13g2_buf_1
xbuf_din10 din10 low vdd 0 sg13g2_buf_1
xbuf_din11 din11 high vdd 0 sg13g2_buf_1
xbuf_din12 din12 low vdd 0 sg13g2_buf_1
xbuf_din13 din13 high vdd 0 sg13g2_buf_1
xbuf_din14 din14 low vdd 0 sg13g2_buf_1
xbuf_din15 din15 high vdd 0 sg13g2_buf_1
xbuf_trim0 trim0 high vdd 0 sg13g2_buf_1
xbuf_trim1 trim1 high vdd 0 sg13g2_buf_1
xbuf_trim2 trim2 high vdd 0 sg13g2_buf_1
xbuf_trim3 trim3 low vdd 0 sg13g2_buf_1

* din, mask, ck, sen, wen, wl, pre_b, se_en, clr, frst, trim, match, supplies
xarr din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 low low
+ low low low low low low low low low low low low low low ck sen low low low low low low low low
+ low low low low low low low low low pre_b se_en low low trim3 trim2 trim1 trim0 match15 match14
+ match13 match12 match11 match10 match9 match8 match7 match6 match5 match4 match3 match2 match1
+ match0 vddp vdd 0 cam_array

* flag loads: an sg13g2_buf_2 input and 20 fF, as in the macro's benches
xload0 flag_out0 match0 vdd 0 sg13g2_buf_2
Cload0 match0 0 20f
xload1 flag_out1 match1 vdd 0 sg13g2_buf_2
Cload1 match1 0 20f
xload2 flag_out2 match2 vdd 0 sg13g2_buf_2
Cload2 match2 0 20f
xload3 flag_out3 match3 vdd 0 sg13g2_buf_2
Cload3 match3 0 20f
xload4 flag_out4 match4 vdd 0 sg13g2_buf_2
Cload4 match4 0 20f
xload5 flag_out5 match5 vdd 0 sg13g2_buf_2
Cload5 match5 0 20f
xload6 flag_out6 match6 vdd 0 sg13g2_buf_2
Cload6 match6 0 20f
xload7 flag_out7 match7 vdd 0 sg13g2_buf_2
Cload7 match7 0 20f
xload8 flag_out8 match8 vdd 0 sg13g2_buf_2
Cload8 match8 0 20f
xload9 flag_out9 match9 vdd 0 sg13g2_buf_2
Cload9 match9 0 20f
xload10 flag_out10 match10 vdd 0 sg13g2_buf_2
Cload10 match10 0 20f
xload11 flag_out11 match11 vdd 0 sg13g2_buf_2
Cload11 match11 0 20f
xload12 flag_out12 match12 vdd 0 sg13g2_buf_2
Cload12 match12 0 20f
xload13 flag_out13 match13 vdd 0 sg13g2_buf_2
Cload13 match13 0 20f
xload14 flag_out14 match14 vdd 0 sg13g2_buf_2
Cload14 match14 0 20f
xload15 flag_out15 match15 vdd 0 sg13g2_buf_2
Cload15 match15 0 20f

* stored words, valid bits and precharged matchlines
.ic v(xarr.xcore.xcell[0].q)=0 v(xarr.xcore.xcell[0].qb)={vdd} v(xarr.xcore.xcell[1].q)={vdd} v(xarr.xcore.xcell[1].qb)=0 v(xarr.xcore.xcell[2].q)=0 v(xarr.xcore.xcell[2].qb)={vdd} v(xarr.xcore.xcell[3].q)={vdd} v(xarr.xcore.xcell[3].qb)=0
.ic v(xarr.xcore.xcell[4].q)=0 v(xarr.xcore.xcell[4].qb)={vdd} v(xarr.xcore.xcell[5].q)={vdd} v(xarr.xcore.xcell[5].qb)=0 v(xarr.xcore.xcell[6].q)=0 v(xarr.xcore.xcell[6].qb)={vdd} v(xarr.xcore.xcell[7].q)={vdd} v(xarr.xcore.xcell[7].qb)=0
.ic v(xarr.xcore.xcell[8].q)=0 v(xarr.xcore.xcell[8].qb)={vdd} v(xarr.xcore.xcell[9].q)={vdd} v(xarr.xcore.xcell[9].qb)=0 v(xarr.xcore.xcell[10].q)=0 v(xarr.xcore.xcell[10].qb)={vdd} v(xarr.xcore.xcell[11].q)={vdd} v(xarr.xcore.xcell[11].qb)=0
.ic v(xarr.xcore.xcell[12].q)=0 v(xarr.xcore.xcell[12].qb)={vdd} v(xarr.xcore.xcell[13].q)={vdd} v(xarr.xcore.xcell[13].qb)=0 v(xarr.xcore.xcell[14].q)=0 v(xarr.xcore.xcell[14].qb)={vdd} v(xarr.xcore.xcell[15].q)={vdd} v(xarr.xcore.xcell[15].qb)=0
.ic v(xarr.xcore.xcell[16].q)=0 v(xarr.xcore.xcell[16].qb)={vdd} v(xarr.xcore.xcell[17].q)={vdd} v(xarr.xcore.xcell[17].qb)=0 v(xarr.xcore.xcell[18].q)=0 v(xarr.xcore.xcell[18].qb)={vdd} v(xarr.xcore.xcell[19].q)={vdd} v(xarr.xcore.xcell[19].qb)=0
.ic v(xarr.xcore.xcell[20].q)=0 v(xarr.xcore.xcell[20].qb)={vdd} v(xarr.xcore.xcell[21].q)={vdd} v(xarr.xcore.xcell[21].qb)=0 v(xarr.xcore.xcell[22].q)=0 v(xarr.xcore.xcell[22].qb)={vdd} v(xarr.xcore.xcell[23].q)={vdd} v(xarr.xcore.xcell[23].qb)=0
.ic v(xarr.xcore.xcell[24].q)=0 v(xarr.xcore.xcell[24].qb)={vdd} v(xarr.xcore.xcell[25].q)={vdd} v(xarr.xcore.xcell[25].qb)=0 v(xarr.xcore.xcell[26].q)=0 v(xarr.xcore.xcell[26].qb)={vdd} v(xarr.xcore.xcell[27].q)={vdd} v(xarr.xcore.xcell[27].qb)=0
.ic v(xarr.xcore.xcell[28].q)=0 v(xarr.xcore.xcell[28].qb)={vdd} v(xarr.xcore.xcell[29].q)={vdd} v(xarr.xcore.xcell[29].qb)=0 v(xarr.xcore.xcell[30].q)=0 v(xarr.xcore.xcell[30].qb)={vdd} v(xarr.xcore.xcell[31].q)={vdd} v(xarr.xcore.xcell[31].qb)=0
.ic v(xarr.xcore.xcell[32].q)=0 v(xarr.xcore.xcell[32].qb)={vdd} v(xarr.xcore.xcell[33].q)={vdd} v(xarr.xcore.xcell[33].qb)=0 v(xarr.xcore.xcell[34].q)=0 v(xarr.xcore.xcell[34].qb)={vdd} v(xarr.xcore.xcell[35].q)={vdd} v(xarr.xcore.xcell[35].qb)=0
.ic v(xarr.xcore.xcell[36].q)=0 v(xarr.xcore.xcell[36].qb)={vdd} v(xarr.xcore.xcell[37].q)={vdd} v(xarr.xcore.xcell[37].qb)=0 v(xarr.xcore.xcell[38].q)=0 v(xarr.xcore.xcell[38].qb)={vdd} v(xarr.xcore.xcell[39].q)={vdd} v(xarr.xcore.xcell[39].qb)=0
.ic v(xarr.xcore.xcell[40].q)=0 v(xarr.xcore.xcell[40].qb)={vdd} v(xarr.xcore.xcell[41].q)={vdd} v(xarr.xcore.xcell[41].qb)=0 v(xarr.xcore.xcell[42].q)=0 v(xarr.xcore.xcell[42].qb)={vdd} v(xarr.xcore.xcell[43].q)={vdd} v(xarr.xcore.xcell[43].qb)=0
.ic v(xarr.xcore.xcell[44].q)=0 v(xarr.xcore.xcell[44].qb)={vdd} v(xarr.xcore.xcell[45].q)={vdd} v(xarr.xcore.xcell[45].qb)=0 v(xarr.xcore.xcell[46].q)=0 v(xarr.xcore.xcell[46].qb)={vdd} v(xarr.xcore.xcell[47].q)={vdd} v(xarr.xcore.xcell[47].qb)=0
.ic v(xarr.xcore.xcell[48].q)=0 v(xarr.xcore.xcell[48].qb)={vdd} v(xarr.xcore.xcell[49].q)={vdd} v(xarr.xcore.xcell[49].qb)=0 v(xarr.xcore.xcell[50].q)=0 v(xarr.xcore.xcell[50].qb)={vdd} v(xarr.xcore.xcell[51].q)={vdd} v(xarr.xcore.xcell[51].qb)=0
.ic v(xarr.xcore.xcell[52].q)=0 v(xarr.xcore.xcell[52].qb)={vdd} v(xarr.xcore.xcell[53].q)={vdd} v(xarr.xcore.xcell[53].qb)=0 v(xarr.xcore.xcell[54].q)=0 v(xarr.xcore.xcell[54].qb)={vdd} v(xarr.xcore.xcell[55].q)={vdd} v(xarr.xcore.xcell[55].qb)=0
.ic v(xarr.xcore.xcell[56].q)=0 v(xarr.xcore.xcell[56].qb)={vdd} v(xarr.xcore.xcell[57].q)={vdd} v(xarr.xcore.xcell[57].qb)=0 v(xarr.xcore.xcell[58].q)=0 v(xarr.xcore.xcell[58].qb)={vdd} v(xarr.xcore.xcell[59].q)={vdd} v(xarr.xcore.xcell[59].qb)=0
.ic v(xarr.xcore.xcell[60].q)=0 v(xarr.xcore.xcell[60].qb)={vdd} v(xarr.xcore.xcell[61].q)={vdd} v(xarr.xcore.xcell[61].qb)=0 v(xarr.xcore.xcell[62].q)=0 v(xarr.xcore.xcell[62].qb)={vdd} v(xarr.xcore.xcell[63].q)={vdd} v(xarr.xcore.xcell[63].qb)=0
.ic v(xarr.xcore.xcell[64].q)=0 v(xarr.xcore.xcell[64].qb)={vdd} v(xarr.xcore.xcell[65].q)={vdd} v(xarr.xcore.xcell[65].qb)=0 v(xarr.xcore.xcell[66].q)=0 v(xarr.xcore.xcell[66].qb)={vdd} v(xarr.xcore.xcell[67].q)={vdd} v(xarr.xcore.xcell[67].qb)=0
.ic v(xarr.xcore.xcell[68].q)=0 v(xarr.xcore.xcell[68].qb)={vdd} v(xarr.xcore.xcell[69].q)={vdd} v(xarr.xcore.xcell[69].qb)=0 v(xarr.xcore.xcell[70].q)=0 v(xarr.xcore.xcell[70].qb)={vdd} v(xarr.xcore.xcell[71].q)={vdd} v(xarr.xcore.xcell[71].qb)=0
.ic v(xarr.xcore.xcell[72].q)=0 v(xarr.xcore.xcell[72].qb)={vdd} v(xarr.xcore.xcell[73].q)={vdd} v(xarr.xcore.xcell[73].qb)=0 v(xarr.xcore.xcell[74].q)=0 v(xarr.xcore.xcell[74].qb)={vdd} v(xarr.xcore.xcell[75].q)={vdd} v(xarr.xcore.xcell[75].qb)=0
.ic v(xarr.xcore.xcell[76].q)=0 v(xarr.xcore.xcell[76].qb)={vdd} v(xarr.xcore.xcell[77].q)={vdd} v(xarr.xcore.xcell[77].qb)=0 v(xarr.xcore.xcell[78].q)=0 v(xarr.xcore.xcell[78].qb)={vdd} v(xarr.xcore.xcell[79].q)={vdd} v(xarr.xcore.xcell[79].qb)=0
.ic v(xarr.xcore.xcell[80].q)=0 v(xarr.xcore.xcell[80].qb)={vdd} v(xarr.xcore.xcell[81].q)={vdd} v(xarr.xcore.xcell[81].qb)=0 v(xarr.xcore.xcell[82].q)=0 v(xarr.xcore.xcell[82].qb)={vdd} v(xarr.xcore.xcell[83].q)={vdd} v(xarr.xcore.xcell[83].qb)=0
.ic v(xarr.xcore.xcell[84].q)=0 v(xarr.xcore.xcell[84].qb)={vdd} v(xarr.xcore.xcell[85].q)={vdd} v(xarr.xcore.xcell[85].qb)=0 v(xarr.xcore.xcell[86].q)=0 v(xarr.xcore.xcell[86].qb)={vdd} v(xarr.xcore.xcell[87].q)={vdd} v(xarr.xcore.xcell[87].qb)=0
.ic v(xarr.xcore.xcell[88].q)=0 v(xarr.xcore.xcell[88].qb)={vdd} v(xarr.xcore.xcell[89].q)={vdd} v(xarr.xcore.xcell[89].qb)=0 v(xarr.xcore.xcell[90].q)=0 v(xarr.xcore.xcell[90].qb)={vdd} v(xarr.xcore.xcell[91].q)={vdd} v(xarr.xcore.xcell[91].qb)=0
.ic v(xarr.xcore.xcell[92].q)=0 v(xarr.xcore.xcell[92].qb)={vdd} v(xarr.xcore.xcell[93].q)={vdd} v(xarr.xcore.xcell[93].qb)=0 v(xarr.xcore.xcell[94].q)=0 v(xarr.xcore.xcell[94].qb)={vdd} v(xarr.xcore.xcell[95].q)={vdd} v(xarr.xcore.xcell[95].qb)=0
.ic v(xarr.xcore.xcell[96].q)=0 v(xarr.xcore.xcell[96].qb)={vdd} v(xarr.xcore.xcell[97].q)={vdd} v(xarr.xcore.xcell[97].qb)=0 v(xarr.xcore.xcell[98].q)=0 v(xarr.xcore.xcell[98].qb)={vdd} v(xarr.xcore.xcell[99].q)={vdd} v(xarr.xcore.xcell[99].qb)=0
.ic v(xarr.xcore.xcell[100].q)=0 v(xarr.xcore.xcell[100].qb)={vdd} v(xarr.xcore.xcell[101].q)={vdd} v(xarr.xcore.xcell[101].qb)=0 v(xarr.xcore.xcell[102].q)=0 v(xarr.xcore.xcell[102].qb)={vdd} v(xarr.xcore.xcell[103].q)={vdd} v(xarr.xcore.xcell[103].qb)=0
.ic v(xarr.xcore.xcell[104].q)=0 v(xarr.xcore.xcell[104].qb)={vdd} v(xarr.xcore.xcell[105].q)={vdd} v(xarr.xcore.xcell[105].qb)=0 v(xarr.xcore.xcell[106].q)=0 v(xarr.xcore.xcell[106].qb)={vdd} v(xarr.xcore.xcell[107].q)={vdd} v(xarr.xcore.xcell[107].qb)=0
.ic v(xarr.xcore.xcell[108].q)=0 v(xarr.xcore.xcell[108].qb)={vdd} v(xarr.xcore.xcell[109].q)={vdd} v(xarr.xcore.xcell[109].qb)=0 v(xarr.xcore.xcell[110].q)=0 v(xarr.xcore.xcell[110].qb)={vdd} v(xarr.xcore.xcell[111].q)={vdd} v(xarr.xcore.xcell[111].qb)=0
.ic v(xarr.xcore.xcell[112].q)={vdd} v(xarr.xcore.xcell[112].qb)=0 v(xarr.xcore.xcell[113].q)={vdd} v(xarr.xcore.xcell[113].qb)=0 v(xarr.xcore.xcell[114].q)=0 v(xarr.xcore.xcell[114].qb)={vdd} v(xarr.xcore.xcell[115].q)={vdd} v(xarr.xcore.xcell[115].qb)=0
.ic v(xarr.xcore.xcell[116].q)=0 v(xarr.xcore.xcell[116].qb)={vdd} v(xarr.xcore.xcell[117].q)={vdd} v(xarr.xcore.xcell[117].qb)=0 v(xarr.xcore.xcell[118].q)=0 v(xarr.xcore.xcell[118].qb)={vdd} v(xarr.xcore.xcell[119].q)={vdd} v(xarr.xcore.xcell[119].qb)=0
.ic v(xarr.xcore.xcell[120].q)=0 v(xarr.xcore.xcell[120].qb)={vdd} v(xarr.xcore.xcell[121].q)={vdd} v(xarr.xcore.xcell[121].qb)=0 v(xarr.xcore.xcell[122].q)=0 v(xarr.xcore.xcell[122].qb)={vdd} v(xarr.xcore.xcell[123].q)={vdd} v(xarr.xcore.xcell[123].qb)=0
.ic v(xarr.xcore.xcell[124].q)=0 v(xarr.xcore.xcell[124].qb)={vdd} v(xarr.xcore.xcell[125].q)={vdd} v(xarr.xcore.xcell[125].qb)=0 v(xarr.xcore.xcell[126].q)=0 v(xarr.xcore.xcell[126].qb)={vdd} v(xarr.xcore.xcell[127].q)={vdd} v(xarr.xcore.xcell[127].qb)=0
.ic v(xarr.xcore.xcell[128].q)=0 v(xarr.xcore.xcell[128].qb)={vdd} v(xarr.xcore.xcell[129].q)={vdd} v(xarr.xcore.xcell[129].qb)=0 v(xarr.xcore.xcell[130].q)=0 v(xarr.xcore.xcell[130].qb)={vdd} v(xarr.xcore.xcell[131].q)={vdd} v(xarr.xcore.xcell[131].qb)=0
.ic v(xarr.xcore.xcell[132].q)=0 v(xarr.xcore.xcell[132].qb)={vdd} v(xarr.xcore.xcell[133].q)={vdd} v(xarr.xcore.xcell[133].qb)=0 v(xarr.xcore.xcell[134].q)=0 v(xarr.xcore.xcell[134].qb)={vdd} v(xarr.xcore.xcell[135].q)={vdd} v(xarr.xcore.xcell[135].qb)=0
.ic v(xarr.xcore.xcell[136].q)=0 v(xarr.xcore.xcell[136].qb)={vdd} v(xarr.xcore.xcell[137].q)={vdd} v(xarr.xcore.xcell[137].qb)=0 v(xarr.xcore.xcell[138].q)=0 v(xarr.xcore.xcell[138].qb)={vdd} v(xarr.xcore.xcell[139].q)={vdd} v(xarr.xcore.xcell[139].qb)=0
.ic v(xarr.xcore.xcell[140].q)=0 v(xarr.xcore.xcell[140].qb)={vdd} v(xarr.xcore.xcell[141].q)={vdd} v(xarr.xcore.xcell[141].qb)=0 v(xarr.xcore.xcell[142].q)=0 v(xarr.xcore.xcell[142].qb)={vdd} v(xarr.xcore.xcell[143].q)={vdd} v(xarr.xcore.xcell[143].qb)=0
.ic v(xarr.xcore.xcell[144].q)=0 v(xarr.xcore.xcell[144].qb)={vdd} v(xarr.xcore.xcell[145].q)={vdd} v(xarr.xcore.xcell[145].qb)=0 v(xarr.xcore.xcell[146].q)=0 v(xarr.xcore.xcell[146].qb)={vdd} v(xarr.xcore.xcell[147].q)={vdd} v(xarr.xcore.xcell[147].qb)=0
.ic v(xarr.xcore.xcell[148].q)=0 v(xarr.xcore.xcell[148].qb)={vdd} v(xarr.xcore.xcell[149].q)={vdd} v(xarr.xcore.xcell[149].qb)=0 v(xarr.xcore.xcell[150].q)=0 v(xarr.xcore.xcell[150].qb)={vdd} v(xarr.xcore.xcell[151].q)={vdd} v(xarr.xcore.xcell[151].qb)=0
.ic v(xarr.xcore.xcell[152].q)=0 v(xarr.xcore.xcell[152].qb)={vdd} v(xarr.xcore.xcell[153].q)={vdd} v(xarr.xcore.xcell[153].qb)=0 v(xarr.xcore.xcell[154].q)=0 v(xarr.xcore.xcell[154].qb)={vdd} v(xarr.xcore.xcell[155].q)={vdd} v(xarr.xcore.xcell[155].qb)=0
.ic v(xarr.xcore.xcell[156].q)=0 v(xarr.xcore.xcell[156].qb)={vdd} v(xarr.xcore.xcell[157].q)={vdd} v(xarr.xcore.xcell[157].qb)=0 v(xarr.xcore.xcell[158].q)=0 v(xarr.xcore.xcell[158].qb)={vdd} v(xarr.xcore.xcell[159].q)={vdd} v(xarr.xcore.xcell[159].qb)=0
.ic v(xarr.xcore.xcell[160].q)=0 v(xarr.xcore.xcell[160].qb)={vdd} v(xarr.xcore.xcell[161].q)={vdd} v(xarr.xcore.xcell[161].qb)=0 v(xarr.xcore.xcell[162].q)=0 v(xarr.xcore.xcell[162].qb)={vdd} v(xarr.xcore.xcell[163].q)={vdd} v(xarr.xcore.xcell[163].qb)=0
.ic v(xarr.xcore.xcell[164].q)=0 v(xarr.xcore.xcell[164].qb)={vdd} v(xarr.xcore.xcell[165].q)={vdd} v(xarr.xcore.xcell[165].qb)=0 v(xarr.xcore.xcell[166].q)=0 v(xarr.xcore.xcell[166].qb)={vdd} v(xarr.xcore.xcell[167].q)={vdd} v(xarr.xcore.xcell[167].qb)=0
.ic v(xarr.xcore.xcell[168].q)=0 v(xarr.xcore.xcell[168].qb)={vdd} v(xarr.xcore.xcell[169].q)={vdd} v(xarr.xcore.xcell[169].qb)=0 v(xarr.xcore.xcell[170].q)=0 v(xarr.xcore.xcell[170].qb)={vdd} v(xarr.xcore.xcell[171].q)={vdd} v(xarr.xcore.xcell[171].qb)=0
.ic v(xarr.xcore.xcell[172].q)=0 v(xarr.xcore.xcell[172].qb)={vdd} v(xarr.xcore.xcell[173].q)={vdd} v(xarr.xcore.xcell[173].qb)=0 v(xarr.xcore.xcell[174].q)=0 v(xarr.xcore.xcell[174].qb)={vdd} v(xarr.xcore.xcell[175].q)={vdd} v(xarr.xcore.xcell[175].qb)=0
.ic v(xarr.xcore.xcell[176].q)=0 v(xarr.xcore.xcell[176].qb)={vdd} v(xarr.xcore.xcell[177].q)={vdd} v(xarr.xcore.xcell[177].qb)=0 v(xarr.xcore.xcell[178].q)=0 v(xarr.xcore.xcell[178].qb)={vdd} v(xarr.xcore.xcell[179].q)={vdd} v(xarr.xcore.xcell[179].qb)=0
.ic v(xarr.xcore.xcell[180].q)=0 v(xarr.xcore.xcell[180].qb)={vdd} v(xarr.xcore.xcell[181].q)={vdd} v(xarr.xcore.xcell[181].qb)=0 v(xarr.xcore.xcell[182].q)=0 v(xarr.xcore.xcell[182].qb)={vdd} v(xarr.xcore.xcell[183].q)={vdd} v(xarr.xcore.xcell[183].qb)=0
.ic v(xarr.xcore.xcell[184].q)=0 v(xarr.xcore.xcell[184].qb)={vdd} v(xarr.xcore.xcell[185].q)={vdd} v(xarr.xcore.xcell[185].qb)=0 v(xarr.xcore.xcell[186].q)=0 v(xarr.xcore.xcell[186].qb)={vdd} v(xarr.xcore.xcell[187].q)={vdd} v(xarr.xcore.xcell[187].qb)=0
.ic v(xarr.xcore.xcell[188].q)=0 v(xarr.xcore.xcell[188].qb)={vdd} v(xarr.xcore.xcell[189].q)={vdd} v(xarr.xcore.xcell[189].qb)=0 v(xarr.xcore.xcell[190].q)=0 v(xarr.xcore.xcell[190].qb)={vdd} v(xarr.xcore.xcell[191].q)={vdd} v(xarr.xcore.xcell[191].qb)=0
.ic v(xarr.xcore.xcell[192].q)=0 v(xarr.xcore.xcell[192].qb)={vdd} v(xarr.xcore.xcell[193].q)={vdd} v(xarr.xcore.xcell[193].qb)=0 v(xarr.xcore.xcell[194].q)=0 v(xarr.xcore.xcell[194].qb)={vdd} v(xarr.xcore.xcell[195].q)={vdd} v(xarr.xcore.xcell[195].qb)=0
.ic v(xarr.xcore.xcell[196].q)=0 v(xarr.xcore.xcell[196].qb)={vdd} v(xarr.xcore.xcell[197].q)={vdd} v(xarr.xcore.xcell[197].qb)=0 v(xarr.xcore.xcell[198].q)=0 v(xarr.xcore.xcell[198].qb)={vdd} v(xarr.xcore.xcell[199].q)={vdd} v(xarr.xcore.xcell[199].qb)=0
.ic v(xarr.xcore.xcell[200].q)=0 v(xarr.xcore.xcell[200].qb)={vdd} v(xarr.xcore.xcell[201].q)={vdd} v(xarr.xcore.xcell[201].qb)=0 v(xarr.xcore.xcell[202].q)=0 v(xarr.xcore.xcell[202].qb)={vdd} v(xarr.xcore.xcell[203].q)={vdd} v(xarr.xcore.xcell[203].qb)=0
.ic v(xarr.xcore.xcell[204].q)=0 v(xarr.xcore.xcell[204].qb)={vdd} v(xarr.xcore.xcell[205].q)={vdd} v(xarr.xcore.xcell[205].qb)=0 v(xarr.xcore.xcell[206].q)=0 v(xarr.xcore.xcell[206].qb)={vdd} v(xarr.xcore.xcell[207].q)={vdd} v(xarr.xcore.xcell[207].qb)=0
.ic v(xarr.xcore.xcell[208].q)=0 v(xarr.xcore.xcell[208].qb)={vdd} v(xarr.xcore.xcell[209].q)={vdd} v(xarr.xcore.xcell[209].qb)=0 v(xarr.xcore.xcell[210].q)=0 v(xarr.xcore.xcell[210].qb)={vdd} v(xarr.xcore.xcell[211].q)={vdd} v(xarr.xcore.xcell[211].qb)=0
.ic v(xarr.xcore.xcell[212].q)=0 v(xarr.xcore.xcell[212].qb)={vdd} v(xarr.xcore.xcell[213].q)={vdd} v(xarr.xcore.xcell[213].qb)=0 v(xarr.xcore.xcell[214].q)=0 v(xarr.xcore.xcell[214].qb)={vdd} v(xarr.xcore.xcell[215].q)={vdd} v(xarr.xcore.xcell[215].qb)=0
.ic v(xarr.xcore.xcell[216].q)=0 v(xarr.xcore.xcell[216].qb)={vdd} v(xarr.xcore.xcell[217].q)={vdd} v(xarr.xcore.xcell[217].qb)=0 v(xarr.xcore.xcell[218].q)=0 v(xarr.xcore.xcell[218].qb)={vdd} v(xarr.xcore.xcell[219].q)={vdd} v(xarr.xcore.xcell[219].qb)=0
.ic v(xarr.xcore.xcell[220].q)=0 v(xarr.xcore.xcell[220].qb)={vdd} v(xarr.xcore.xcell[221].q)={vdd} v(xarr.xcore.xcell[221].qb)=0 v(xarr.xcore.xcell[222].q)=0 v(xarr.xcore.xcell[222].qb)={vdd} v(xarr.xcore.xcell[223].q)={vdd} v(xarr.xcore.xcell[223].qb)=0
.ic v(xarr.xcore.xcell[224].q)=0 v(xarr.xcore.xcell[224].qb)={vdd} v(xarr.xcore.xcell[225].q)={vdd} v(xarr.xcore.xcell[225].qb)=0 v(xarr.xcore.xcell[226].q)=0 v(xarr.xcore.xcell[226].qb)={vdd} v(xarr.xcore.xcell[227].q)={vdd} v(xarr.xcore.xcell[227].qb)=0
.ic v(xarr.xcore.xcell[228].q)=0 v(xarr.xcore.xcell[228].qb)={vdd} v(xarr.xcore.xcell[229].q)={vdd} v(xarr.xcore.xcell[229].qb)=0 v(xarr.xcore.xcell[230].q)=0 v(xarr.xcore.xcell[230].qb)={vdd} v(xarr.xcore.xcell[231].q)={vdd} v(xarr.xcore.xcell[231].qb)=0
.ic v(xarr.xcore.xcell[232].q)=0 v(xarr.xcore.xcell[232].qb)={vdd} v(xarr.xcore.xcell[233].q)={vdd} v(xarr.xcore.xcell[233].qb)=0 v(xarr.xcore.xcell[234].q)=0 v(xarr.xcore.xcell[234].qb)={vdd} v(xarr.xcore.xcell[235].q)={vdd} v(xarr.xcore.xcell[235].qb)=0
.ic v(xarr.xcore.xcell[236].q)=0 v(xarr.xcore.xcell[236].qb)={vdd} v(xarr.xcore.xcell[237].q)={vdd} v(xarr.xcore.xcell[237].qb)=0 v(xarr.xcore.xcell[238].q)=0 v(xarr.xcore.xcell[238].qb)={vdd} v(xarr.xcore.xcell[239].q)={vdd} v(xarr.xcore.xcell[239].qb)=0
.ic v(xarr.xcore.xcell[240].q)=0 v(xarr.xcore.xcell[240].qb)={vdd} v(xarr.xcore.xcell[241].q)={vdd} v(xarr.xcore.xcell[241].qb)=0 v(xarr.xcore.xcell[242].q)=0 v(xarr.xcore.xcell[242].qb)={vdd} v(xarr.xcore.xcell[243].q)={vdd} v(xarr.xcore.xcell[243].qb)=0
.ic v(xarr.xcore.xcell[244].q)=0 v(xarr.xcore.xcell[244].qb)={vdd} v(xarr.xcore.xcell[245].q)={vdd} v(xarr.xcore.xcell[245].qb)=0 v(xarr.xcore.xcell[246].q)=0 v(xarr.xcore.xcell[246].qb)={vdd} v(xarr.xcore.xcell[247].q)={vdd} v(xarr.xcore.xcell[247].qb)=0
.ic v(xarr.xcore.xcell[248].q)=0 v(xarr.xcore.xcell[248].qb)={vdd} v(xarr.xcore.xcell[249].q)={vdd} v(xarr.xcore.xcell[249].qb)=0 v(xarr.xcore.xcell[250].q)=0 v(xarr.xcore.xcell[250].qb)={vdd} v(xarr.xcore.xcell[251].q)={vdd} v(xarr.xcore.xcell[251].qb)=0
.ic v(xarr.xcore.xcell[252].q)=0 v(xarr.xcore.xcell[252].qb)={vdd} v(xarr.xcore.xcell[253].q)={vdd} v(xarr.xcore.xcell[253].qb)=0 v(xarr.xcore.xcell[254].q)=0 v(xarr.xcore.xcell[254].qb)={vdd} v(xarr.xcore.xcell[255].q)=0 v(xarr.xcore.xcell[255].qb)={vdd}
.ic v(xarr.xcol.xva[0].v)={vdd} v(xarr.xcol.xva[0].vb)=0 v(xarr.ml[0])={vdd}
.ic v(xarr.xcol.xva[1].v)={vdd} v(xarr.xcol.xva[1].vb)=0 v(xarr.ml[1])={vdd}
.ic v(xarr.xcol.xva[2].v)={vdd} v(xarr.xcol.xva[2].vb)=0 v(xarr.ml[2])={vdd}
.ic v(xarr.xcol.xva[3].v)={vdd} v(xarr.xcol.xva[3].vb)=0 v(xarr.ml[3])={vdd}
.ic v(xarr.xcol.xva[4].v)={vdd} v(xarr.xcol.xva[4].vb)=0 v(xarr.ml[4])={vdd}
.ic v(xarr.xcol.xva[5].v)={vdd} v(xarr.xcol.xva[5].vb)=0 v(xarr.ml[5])={vdd}
.ic v(xarr.xcol.xva[6].v)={vdd} v(xarr.xcol.xva[6].vb)=0 v(xarr.ml[6])={vdd}
.ic v(xarr.xcol.xva[7].v)={vdd} v(xarr.xcol.xva[7].vb)=0 v(xarr.ml[7])={vdd}
.ic v(xarr.xcol.xva[8].v)={vdd} v(xarr.xcol.xva[8].vb)=0 v(xarr.ml[8])={vdd}
.ic v(xarr.xcol.xva[9].v)={vdd} v(xarr.xcol.xva[9].vb)=0 v(xarr.ml[9])={vdd}
.ic v(xarr.xcol.xva[10].v)={vdd} v(xarr.xcol.xva[10].vb)=0 v(xarr.ml[10])={vdd}
.ic v(xarr.xcol.xva[11].v)={vdd} v(xarr.xcol.xva[11].vb)=0 v(xarr.ml[11])={vdd}
.ic v(xarr.xcol.xva[12].v)={vdd} v(xarr.xcol.xva[12].vb)=0 v(xarr.ml[12])={vdd}
.ic v(xarr.xcol.xva[13].v)={vdd} v(xarr.xcol.xva[13].vb)=0 v(xarr.ml[13])={vdd}
.ic v(xarr.xcol.xva[14].v)={vdd} v(xarr.xcol.xva[14].vb)=0 v(xarr.ml[14])={vdd}
.ic v(xarr.xcol.xva[15].v)={vdd} v(xarr.xcol.xva[15].vb)=0 v(xarr.ml[15])={vdd}
.ic v(xarr.rml)={vdd}

.tran 50p 3.3n 0 50p uic

.control
set num_threads=1
save v(sen) v(xarr.se) v(vdd) v(match0) v(match1) v(match2) v(match3) v(match4) v(match5) v(match6) v(match7) v(match8) v(match9) v(match10) v(match11) v(match12) v(match13) v(match14) v(match15)
run
rusage trantime
meas tran supply find v(vdd) at=3.2n
let half = 0.5 * supply
meas tran t_sen when v(sen)=$&half rise=1 from=1.1n
meas tran t_se when v(xarr.se)=$&half rise=1 from=1.1n
let correct = 0
let last = 0
meas tran flag0 find v(match0) at=3.2n
if flag0 > half
  let correct = correct + 1
  meas tran rise0 when v(match0)=$&half rise=1 from=1.1n
  if rise0 > last
    let last = rise0
  end
end
meas tran flag1 find v(match1) at=3.2n
if flag1 > half
  let correct = correct + 1
  meas tran rise1 when v(match1)=$&half rise=1 from=1.1n
  if rise1 > last
    let last = rise1
  end
end
meas tran flag2 find v(match2) at=3.2n
if flag2 > half
  let correct = correct + 1
  meas tran rise2 when v(match2)=$&half rise=1 from=1.1n
  if rise2 > last
    let last = rise2
  end
end
meas tran flag3 find v(match3) at=3.2n
if flag3 > half
  let correct = correct + 1
  meas tran rise3 when v(match3)=$&half rise=1 from=1.1n
  if rise3 > last
    let last = rise3
  end
end
meas tran flag4 find v(match4) at=3.2n
if flag4 > half
  let correct = correct + 1
  meas tran rise4 when v(match4)=$&half rise=1 from=1.1n
  if rise4 > last
    let last = rise4
  end
end
meas tran flag5 find v(match5) at=3.2n
if flag5 > half
  let correct = correct + 1
  meas tran rise5 when v(match5)=$&half rise=1 from=1.1n
  if rise5 > last
    let last = rise5
  end
end
meas tran flag6 find v(match6) at=3.2n
if flag6 > half
  let correct = correct + 1
  meas tran rise6 when v(match6)=$&half rise=1 from=1.1n
  if rise6 > last
    let last = rise6
  end
end
meas tran flag7 find v(match7) at=3.2n
if flag7 < half
  let correct = correct + 1
end
meas tran flag8 find v(match8) at=3.2n
if flag8 > half
  let correct = correct + 1
  meas tran rise8 when v(match8)=$&half rise=1 from=1.1n
  if rise8 > last
    let last = rise8
  end
end
meas tran flag9 find v(match9) at=3.2n
if flag9 > half
  let correct = correct + 1
  meas tran rise9 when v(match9)=$&half rise=1 from=1.1n
  if rise9 > last
    let last = rise9
  end
end
meas tran flag10 find v(match10) at=3.2n
if flag10 > half
  let correct = correct + 1
  meas tran rise10 when v(match10)=$&half rise=1 from=1.1n
  if rise10 > last
    let last = rise10
  end
end
meas tran flag11 find v(match11) at=3.2n
if flag11 > half
  let correct = correct + 1
  meas tran rise11 when v(match11)=$&half rise=1 from=1.1n
  if rise11 > last
    let last = rise11
  end
end
meas tran flag12 find v(match12) at=3.2n
if flag12 > half
  let correct = correct + 1
  meas tran rise12 when v(match12)=$&half rise=1 from=1.1n
  if rise12 > last
    let last = rise12
  end
end
meas tran flag13 find v(match13) at=3.2n
if flag13 > half
  let correct = correct + 1
  meas tran rise13 when v(match13)=$&half rise=1 from=1.1n
  if rise13 > last
    let last = rise13
  end
end
meas tran flag14 find v(match14) at=3.2n
if flag14 > half
  let correct = correct + 1
  meas tran rise14 when v(match14)=$&half rise=1 from=1.1n
  if rise14 > last
    let last = rise14
  end
end
meas tran flag15 find v(match15) at=3.2n
if flag15 < half
  let correct = correct + 1
end
let se_delay_ps = (t_se - t_sen) * 1e12
let se_to_flag_ps = (last - t_se) * 1e12
echo "correct_flags = $&correct"
echo "se_delay_ps = $&se_delay_ps"
echo "se_to_flag_ps = $&se_to_flag_ps"
.endc

.end
