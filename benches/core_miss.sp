CENTAM core: one-bit miss, search line to matchline at the latch trip level

* Word 15 holds KEY xor 0x8000 and misses KEY (0xAAAA) in bit 15 only, the column
* farthest from the latches. Every other word matches. Matchlines and rml start
* precharged, bit lines are held high and word lines low. The latch trip level is
* taken as 0.625 vdd (0.75 V at 1.2 V).

Vvdd vdd 0 {vdd}
Vrise rise 0 pwl(0 0 100p 0 150p {vdd})
Vlow low 0 0

xcore ml15 ml14 ml13 ml12 ml11 ml10 ml9 ml8 ml7 ml6 ml5 ml4 ml3 ml2 ml1 ml0 rml sl15 sl14 sl13 sl12
+ sl11 sl10 sl9 sl8 sl7 sl6 sl5 sl4 sl3 sl2 sl1 sl0 slb15 slb14 slb13 slb12 slb11 slb10 slb9 slb8
+ slb7 slb6 slb5 slb4 slb3 slb2 slb1 slb0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd 0 cam_core

* search-line drivers
xsl15 sl15 rise vdd 0 sg13g2_buf_4
xslb15 slb15 low vdd 0 sg13g2_buf_4
xsl14 sl14 low vdd 0 sg13g2_buf_4
xslb14 slb14 rise vdd 0 sg13g2_buf_4
xsl13 sl13 rise vdd 0 sg13g2_buf_4
xslb13 slb13 low vdd 0 sg13g2_buf_4
xsl12 sl12 low vdd 0 sg13g2_buf_4
xslb12 slb12 rise vdd 0 sg13g2_buf_4
xsl11 sl11 rise vdd 0 sg13g2_buf_4
xslb11 slb11 low vdd 0 sg13g2_buf_4
xsl10 sl10 low vdd 0 sg13g2_buf_4
xslb10 slb10 rise vdd 0 sg13g2_buf_4
xsl9 sl9 rise vdd 0 sg13g2_buf_4
xslb9 slb9 low vdd 0 sg13g2_buf_4
xsl8 sl8 low vdd 0 sg13g2_buf_4
xslb8 slb8 rise vdd 0 sg13g2_buf_4
xsl7 sl7 rise vdd 0 sg13g2_buf_4
xslb7 slb7 low vdd 0 sg13g2_buf_4
xsl6 sl6 low vdd 0 sg13g2_buf_4
xslb6 slb6 rise vdd 0 sg13g2_buf_4
xsl5 sl5 rise vdd 0 sg13g2_buf_4
xslb5 slb5 low vdd 0 sg13g2_buf_4
xsl4 sl4 low vdd 0 sg13g2_buf_4
xslb4 slb4 rise vdd 0 sg13g2_buf_4
xsl3 sl3 rise vdd 0 sg13g2_buf_4
xslb3 slb3 low vdd 0 sg13g2_buf_4
xsl2 sl2 low vdd 0 sg13g2_buf_4
xslb2 slb2 rise vdd 0 sg13g2_buf_4
xsl1 sl1 rise vdd 0 sg13g2_buf_4
xslb1 slb1 low vdd 0 sg13g2_buf_4
xsl0 sl0 low vdd 0 sg13g2_buf_4
xslb0 slb0 rise vdd 0 sg13g2_buf_4

* stored words and precharged matchlines
.ic v(xcore.xcell[0].q)=0 v(xcore.xcell[0].qb)={vdd} v(xcore.xcell[1].q)={vdd} v(xcore.xcell[1].qb)=0 v(xcore.xcell[2].q)=0 v(xcore.xcell[2].qb)={vdd} v(xcore.xcell[3].q)={vdd} v(xcore.xcell[3].qb)=0
.ic v(xcore.xcell[4].q)=0 v(xcore.xcell[4].qb)={vdd} v(xcore.xcell[5].q)={vdd} v(xcore.xcell[5].qb)=0 v(xcore.xcell[6].q)=0 v(xcore.xcell[6].qb)={vdd} v(xcore.xcell[7].q)={vdd} v(xcore.xcell[7].qb)=0
.ic v(xcore.xcell[8].q)=0 v(xcore.xcell[8].qb)={vdd} v(xcore.xcell[9].q)={vdd} v(xcore.xcell[9].qb)=0 v(xcore.xcell[10].q)=0 v(xcore.xcell[10].qb)={vdd} v(xcore.xcell[11].q)={vdd} v(xcore.xcell[11].qb)=0
.ic v(xcore.xcell[12].q)=0 v(xcore.xcell[12].qb)={vdd} v(xcore.xcell[13].q)={vdd} v(xcore.xcell[13].qb)=0 v(xcore.xcell[14].q)=0 v(xcore.xcell[14].qb)={vdd} v(xcore.xcell[15].q)={vdd} v(xcore.xcell[15].qb)=0
.ic v(xcore.xcell[16].q)=0 v(xcore.xcell[16].qb)={vdd} v(xcore.xcell[17].q)={vdd} v(xcore.xcell[17].qb)=0 v(xcore.xcell[18].q)=0 v(xcore.xcell[18].qb)={vdd} v(xcore.xcell[19].q)={vdd} v(xcore.xcell[19].qb)=0
.ic v(xcore.xcell[20].q)=0 v(xcore.xcell[20].qb)={vdd} v(xcore.xcell[21].q)={vdd} v(xcore.xcell[21].qb)=0 v(xcore.xcell[22].q)=0 v(xcore.xcell[22].qb)={vdd} v(xcore.xcell[23].q)={vdd} v(xcore.xcell[23].qb)=0
.ic v(xcore.xcell[24].q)=0 v(xcore.xcell[24].qb)={vdd} v(xcore.xcell[25].q)={vdd} v(xcore.xcell[25].qb)=0 v(xcore.xcell[26].q)=0 v(xcore.xcell[26].qb)={vdd} v(xcore.xcell[27].q)={vdd} v(xcore.xcell[27].qb)=0
.ic v(xcore.xcell[28].q)=0 v(xcore.xcell[28].qb)={vdd} v(xcore.xcell[29].q)={vdd} v(xcore.xcell[29].qb)=0 v(xcore.xcell[30].q)=0 v(xcore.xcell[30].qb)={vdd} v(xcore.xcell[31].q)={vdd} v(xcore.xcell[31].qb)=0
.ic v(xcore.xcell[32].q)=0 v(xcore.xcell[32].qb)={vdd} v(xcore.xcell[33].q)={vdd} v(xcore.xcell[33].qb)=0 v(xcore.xcell[34].q)=0 v(xcore.xcell[34].qb)={vdd} v(xcore.xcell[35].q)={vdd} v(xcore.xcell[35].qb)=0
.ic v(xcore.xcell[36].q)=0 v(xcore.xcell[36].qb)={vdd} v(xcore.xcell[37].q)={vdd} v(xcore.xcell[37].qb)=0 v(xcore.xcell[38].q)=0 v(xcore.xcell[38].qb)={vdd} v(xcore.xcell[39].q)={vdd} v(xcore.xcell[39].qb)=0
.ic v(xcore.xcell[40].q)=0 v(xcore.xcell[40].qb)={vdd} v(xcore.xcell[41].q)={vdd} v(xcore.xcell[41].qb)=0 v(xcore.xcell[42].q)=0 v(xcore.xcell[42].qb)={vdd} v(xcore.xcell[43].q)={vdd} v(xcore.xcell[43].qb)=0
.ic v(xcore.xcell[44].q)=0 v(xcore.xcell[44].qb)={vdd} v(xcore.xcell[45].q)={vdd} v(xcore.xcell[45].qb)=0 v(xcore.xcell[46].q)=0 v(xcore.xcell[46].qb)={vdd} v(xcore.xcell[47].q)={vdd} v(xcore.xcell[47].qb)=0
.ic v(xcore.xcell[48].q)=0 v(xcore.xcell[48].qb)={vdd} v(xcore.xcell[49].q)={vdd} v(xcore.xcell[49].qb)=0 v(xcore.xcell[50].q)=0 v(xcore.xcell[50].qb)={vdd} v(xcore.xcell[51].q)={vdd} v(xcore.xcell[51].qb)=0
.ic v(xcore.xcell[52].q)=0 v(xcore.xcell[52].qb)={vdd} v(xcore.xcell[53].q)={vdd} v(xcore.xcell[53].qb)=0 v(xcore.xcell[54].q)=0 v(xcore.xcell[54].qb)={vdd} v(xcore.xcell[55].q)={vdd} v(xcore.xcell[55].qb)=0
.ic v(xcore.xcell[56].q)=0 v(xcore.xcell[56].qb)={vdd} v(xcore.xcell[57].q)={vdd} v(xcore.xcell[57].qb)=0 v(xcore.xcell[58].q)=0 v(xcore.xcell[58].qb)={vdd} v(xcore.xcell[59].q)={vdd} v(xcore.xcell[59].qb)=0
.ic v(xcore.xcell[60].q)=0 v(xcore.xcell[60].qb)={vdd} v(xcore.xcell[61].q)={vdd} v(xcore.xcell[61].qb)=0 v(xcore.xcell[62].q)=0 v(xcore.xcell[62].qb)={vdd} v(xcore.xcell[63].q)={vdd} v(xcore.xcell[63].qb)=0
.ic v(xcore.xcell[64].q)=0 v(xcore.xcell[64].qb)={vdd} v(xcore.xcell[65].q)={vdd} v(xcore.xcell[65].qb)=0 v(xcore.xcell[66].q)=0 v(xcore.xcell[66].qb)={vdd} v(xcore.xcell[67].q)={vdd} v(xcore.xcell[67].qb)=0
.ic v(xcore.xcell[68].q)=0 v(xcore.xcell[68].qb)={vdd} v(xcore.xcell[69].q)={vdd} v(xcore.xcell[69].qb)=0 v(xcore.xcell[70].q)=0 v(xcore.xcell[70].qb)={vdd} v(xcore.xcell[71].q)={vdd} v(xcore.xcell[71].qb)=0
.ic v(xcore.xcell[72].q)=0 v(xcore.xcell[72].qb)={vdd} v(xcore.xcell[73].q)={vdd} v(xcore.xcell[73].qb)=0 v(xcore.xcell[74].q)=0 v(xcore.xcell[74].qb)={vdd} v(xcore.xcell[75].q)={vdd} v(xcore.xcell[75].qb)=0
.ic v(xcore.xcell[76].q)=0 v(xcore.xcell[76].qb)={vdd} v(xcore.xcell[77].q)={vdd} v(xcore.xcell[77].qb)=0 v(xcore.xcell[78].q)=0 v(xcore.xcell[78].qb)={vdd} v(xcore.xcell[79].q)={vdd} v(xcore.xcell[79].qb)=0
.ic v(xcore.xcell[80].q)=0 v(xcore.xcell[80].qb)={vdd} v(xcore.xcell[81].q)={vdd} v(xcore.xcell[81].qb)=0 v(xcore.xcell[82].q)=0 v(xcore.xcell[82].qb)={vdd} v(xcore.xcell[83].q)={vdd} v(xcore.xcell[83].qb)=0
.ic v(xcore.xcell[84].q)=0 v(xcore.xcell[84].qb)={vdd} v(xcore.xcell[85].q)={vdd} v(xcore.xcell[85].qb)=0 v(xcore.xcell[86].q)=0 v(xcore.xcell[86].qb)={vdd} v(xcore.xcell[87].q)={vdd} v(xcore.xcell[87].qb)=0
.ic v(xcore.xcell[88].q)=0 v(xcore.xcell[88].qb)={vdd} v(xcore.xcell[89].q)={vdd} v(xcore.xcell[89].qb)=0 v(xcore.xcell[90].q)=0 v(xcore.xcell[90].qb)={vdd} v(xcore.xcell[91].q)={vdd} v(xcore.xcell[91].qb)=0
.ic v(xcore.xcell[92].q)=0 v(xcore.xcell[92].qb)={vdd} v(xcore.xcell[93].q)={vdd} v(xcore.xcell[93].qb)=0 v(xcore.xcell[94].q)=0 v(xcore.xcell[94].qb)={vdd} v(xcore.xcell[95].q)={vdd} v(xcore.xcell[95].qb)=0
.ic v(xcore.xcell[96].q)=0 v(xcore.xcell[96].qb)={vdd} v(xcore.xcell[97].q)={vdd} v(xcore.xcell[97].qb)=0 v(xcore.xcell[98].q)=0 v(xcore.xcell[98].qb)={vdd} v(xcore.xcell[99].q)={vdd} v(xcore.xcell[99].qb)=0
.ic v(xcore.xcell[100].q)=0 v(xcore.xcell[100].qb)={vdd} v(xcore.xcell[101].q)={vdd} v(xcore.xcell[101].qb)=0 v(xcore.xcell[102].q)=0 v(xcore.xcell[102].qb)={vdd} v(xcore.xcell[103].q)={vdd} v(xcore.xcell[103].qb)=0
.ic v(xcore.xcell[104].q)=0 v(xcore.xcell[104].qb)={vdd} v(xcore.xcell[105].q)={vdd} v(xcore.xcell[105].qb)=0 v(xcore.xcell[106].q)=0 v(xcore.xcell[106].qb)={vdd} v(xcore.xcell[107].q)={vdd} v(xcore.xcell[107].qb)=0
.ic v(xcore.xcell[108].q)=0 v(xcore.xcell[108].qb)={vdd} v(xcore.xcell[109].q)={vdd} v(xcore.xcell[109].qb)=0 v(xcore.xcell[110].q)=0 v(xcore.xcell[110].qb)={vdd} v(xcore.xcell[111].q)={vdd} v(xcore.xcell[111].qb)=0
.ic v(xcore.xcell[112].q)=0 v(xcore.xcell[112].qb)={vdd} v(xcore.xcell[113].q)={vdd} v(xcore.xcell[113].qb)=0 v(xcore.xcell[114].q)=0 v(xcore.xcell[114].qb)={vdd} v(xcore.xcell[115].q)={vdd} v(xcore.xcell[115].qb)=0
.ic v(xcore.xcell[116].q)=0 v(xcore.xcell[116].qb)={vdd} v(xcore.xcell[117].q)={vdd} v(xcore.xcell[117].qb)=0 v(xcore.xcell[118].q)=0 v(xcore.xcell[118].qb)={vdd} v(xcore.xcell[119].q)={vdd} v(xcore.xcell[119].qb)=0
.ic v(xcore.xcell[120].q)=0 v(xcore.xcell[120].qb)={vdd} v(xcore.xcell[121].q)={vdd} v(xcore.xcell[121].qb)=0 v(xcore.xcell[122].q)=0 v(xcore.xcell[122].qb)={vdd} v(xcore.xcell[123].q)={vdd} v(xcore.xcell[123].qb)=0
.ic v(xcore.xcell[124].q)=0 v(xcore.xcell[124].qb)={vdd} v(xcore.xcell[125].q)={vdd} v(xcore.xcell[125].qb)=0 v(xcore.xcell[126].q)=0 v(xcore.xcell[126].qb)={vdd} v(xcore.xcell[127].q)={vdd} v(xcore.xcell[127].qb)=0
.ic v(xcore.xcell[128].q)=0 v(xcore.xcell[128].qb)={vdd} v(xcore.xcell[129].q)={vdd} v(xcore.xcell[129].qb)=0 v(xcore.xcell[130].q)=0 v(xcore.xcell[130].qb)={vdd} v(xcore.xcell[131].q)={vdd} v(xcore.xcell[131].qb)=0
.ic v(xcore.xcell[132].q)=0 v(xcore.xcell[132].qb)={vdd} v(xcore.xcell[133].q)={vdd} v(xcore.xcell[133].qb)=0 v(xcore.xcell[134].q)=0 v(xcore.xcell[134].qb)={vdd} v(xcore.xcell[135].q)={vdd} v(xcore.xcell[135].qb)=0
.ic v(xcore.xcell[136].q)=0 v(xcore.xcell[136].qb)={vdd} v(xcore.xcell[137].q)={vdd} v(xcore.xcell[137].qb)=0 v(xcore.xcell[138].q)=0 v(xcore.xcell[138].qb)={vdd} v(xcore.xcell[139].q)={vdd} v(xcore.xcell[139].qb)=0
.ic v(xcore.xcell[140].q)=0 v(xcore.xcell[140].qb)={vdd} v(xcore.xcell[141].q)={vdd} v(xcore.xcell[141].qb)=0 v(xcore.xcell[142].q)=0 v(xcore.xcell[142].qb)={vdd} v(xcore.xcell[143].q)={vdd} v(xcore.xcell[143].qb)=0
.ic v(xcore.xcell[144].q)=0 v(xcore.xcell[144].qb)={vdd} v(xcore.xcell[145].q)={vdd} v(xcore.xcell[145].qb)=0 v(xcore.xcell[146].q)=0 v(xcore.xcell[146].qb)={vdd} v(xcore.xcell[147].q)={vdd} v(xcore.xcell[147].qb)=0
.ic v(xcore.xcell[148].q)=0 v(xcore.xcell[148].qb)={vdd} v(xcore.xcell[149].q)={vdd} v(xcore.xcell[149].qb)=0 v(xcore.xcell[150].q)=0 v(xcore.xcell[150].qb)={vdd} v(xcore.xcell[151].q)={vdd} v(xcore.xcell[151].qb)=0
.ic v(xcore.xcell[152].q)=0 v(xcore.xcell[152].qb)={vdd} v(xcore.xcell[153].q)={vdd} v(xcore.xcell[153].qb)=0 v(xcore.xcell[154].q)=0 v(xcore.xcell[154].qb)={vdd} v(xcore.xcell[155].q)={vdd} v(xcore.xcell[155].qb)=0
.ic v(xcore.xcell[156].q)=0 v(xcore.xcell[156].qb)={vdd} v(xcore.xcell[157].q)={vdd} v(xcore.xcell[157].qb)=0 v(xcore.xcell[158].q)=0 v(xcore.xcell[158].qb)={vdd} v(xcore.xcell[159].q)={vdd} v(xcore.xcell[159].qb)=0
.ic v(xcore.xcell[160].q)=0 v(xcore.xcell[160].qb)={vdd} v(xcore.xcell[161].q)={vdd} v(xcore.xcell[161].qb)=0 v(xcore.xcell[162].q)=0 v(xcore.xcell[162].qb)={vdd} v(xcore.xcell[163].q)={vdd} v(xcore.xcell[163].qb)=0
.ic v(xcore.xcell[164].q)=0 v(xcore.xcell[164].qb)={vdd} v(xcore.xcell[165].q)={vdd} v(xcore.xcell[165].qb)=0 v(xcore.xcell[166].q)=0 v(xcore.xcell[166].qb)={vdd} v(xcore.xcell[167].q)={vdd} v(xcore.xcell[167].qb)=0
.ic v(xcore.xcell[168].q)=0 v(xcore.xcell[168].qb)={vdd} v(xcore.xcell[169].q)={vdd} v(xcore.xcell[169].qb)=0 v(xcore.xcell[170].q)=0 v(xcore.xcell[170].qb)={vdd} v(xcore.xcell[171].q)={vdd} v(xcore.xcell[171].qb)=0
.ic v(xcore.xcell[172].q)=0 v(xcore.xcell[172].qb)={vdd} v(xcore.xcell[173].q)={vdd} v(xcore.xcell[173].qb)=0 v(xcore.xcell[174].q)=0 v(xcore.xcell[174].qb)={vdd} v(xcore.xcell[175].q)={vdd} v(xcore.xcell[175].qb)=0
.ic v(xcore.xcell[176].q)=0 v(xcore.xcell[176].qb)={vdd} v(xcore.xcell[177].q)={vdd} v(xcore.xcell[177].qb)=0 v(xcore.xcell[178].q)=0 v(xcore.xcell[178].qb)={vdd} v(xcore.xcell[179].q)={vdd} v(xcore.xcell[179].qb)=0
.ic v(xcore.xcell[180].q)=0 v(xcore.xcell[180].qb)={vdd} v(xcore.xcell[181].q)={vdd} v(xcore.xcell[181].qb)=0 v(xcore.xcell[182].q)=0 v(xcore.xcell[182].qb)={vdd} v(xcore.xcell[183].q)={vdd} v(xcore.xcell[183].qb)=0
.ic v(xcore.xcell[184].q)=0 v(xcore.xcell[184].qb)={vdd} v(xcore.xcell[185].q)={vdd} v(xcore.xcell[185].qb)=0 v(xcore.xcell[186].q)=0 v(xcore.xcell[186].qb)={vdd} v(xcore.xcell[187].q)={vdd} v(xcore.xcell[187].qb)=0
.ic v(xcore.xcell[188].q)=0 v(xcore.xcell[188].qb)={vdd} v(xcore.xcell[189].q)={vdd} v(xcore.xcell[189].qb)=0 v(xcore.xcell[190].q)=0 v(xcore.xcell[190].qb)={vdd} v(xcore.xcell[191].q)={vdd} v(xcore.xcell[191].qb)=0
.ic v(xcore.xcell[192].q)=0 v(xcore.xcell[192].qb)={vdd} v(xcore.xcell[193].q)={vdd} v(xcore.xcell[193].qb)=0 v(xcore.xcell[194].q)=0 v(xcore.xcell[194].qb)={vdd} v(xcore.xcell[195].q)={vdd} v(xcore.xcell[195].qb)=0
.ic v(xcore.xcell[196].q)=0 v(xcore.xcell[196].qb)={vdd} v(xcore.xcell[197].q)={vdd} v(xcore.xcell[197].qb)=0 v(xcore.xcell[198].q)=0 v(xcore.xcell[198].qb)={vdd} v(xcore.xcell[199].q)={vdd} v(xcore.xcell[199].qb)=0
.ic v(xcore.xcell[200].q)=0 v(xcore.xcell[200].qb)={vdd} v(xcore.xcell[201].q)={vdd} v(xcore.xcell[201].qb)=0 v(xcore.xcell[202].q)=0 v(xcore.xcell[202].qb)={vdd} v(xcore.xcell[203].q)={vdd} v(xcore.xcell[203].qb)=0
.ic v(xcore.xcell[204].q)=0 v(xcore.xcell[204].qb)={vdd} v(xcore.xcell[205].q)={vdd} v(xcore.xcell[205].qb)=0 v(xcore.xcell[206].q)=0 v(xcore.xcell[206].qb)={vdd} v(xcore.xcell[207].q)={vdd} v(xcore.xcell[207].qb)=0
.ic v(xcore.xcell[208].q)=0 v(xcore.xcell[208].qb)={vdd} v(xcore.xcell[209].q)={vdd} v(xcore.xcell[209].qb)=0 v(xcore.xcell[210].q)=0 v(xcore.xcell[210].qb)={vdd} v(xcore.xcell[211].q)={vdd} v(xcore.xcell[211].qb)=0
.ic v(xcore.xcell[212].q)=0 v(xcore.xcell[212].qb)={vdd} v(xcore.xcell[213].q)={vdd} v(xcore.xcell[213].qb)=0 v(xcore.xcell[214].q)=0 v(xcore.xcell[214].qb)={vdd} v(xcore.xcell[215].q)={vdd} v(xcore.xcell[215].qb)=0
.ic v(xcore.xcell[216].q)=0 v(xcore.xcell[216].qb)={vdd} v(xcore.xcell[217].q)={vdd} v(xcore.xcell[217].qb)=0 v(xcore.xcell[218].q)=0 v(xcore.xcell[218].qb)={vdd} v(xcore.xcell[219].q)={vdd} v(xcore.xcell[219].qb)=0
.ic v(xcore.xcell[220].q)=0 v(xcore.xcell[220].qb)={vdd} v(xcore.xcell[221].q)={vdd} v(xcore.xcell[221].qb)=0 v(xcore.xcell[222].q)=0 v(xcore.xcell[222].qb)={vdd} v(xcore.xcell[223].q)={vdd} v(xcore.xcell[223].qb)=0
.ic v(xcore.xcell[224].q)=0 v(xcore.xcell[224].qb)={vdd} v(xcore.xcell[225].q)={vdd} v(xcore.xcell[225].qb)=0 v(xcore.xcell[226].q)=0 v(xcore.xcell[226].qb)={vdd} v(xcore.xcell[227].q)={vdd} v(xcore.xcell[227].qb)=0
.ic v(xcore.xcell[228].q)=0 v(xcore.xcell[228].qb)={vdd} v(xcore.xcell[229].q)={vdd} v(xcore.xcell[229].qb)=0 v(xcore.xcell[230].q)=0 v(xcore.xcell[230].qb)={vdd} v(xcore.xcell[231].q)={vdd} v(xcore.xcell[231].qb)=0
.ic v(xcore.xcell[232].q)=0 v(xcore.xcell[232].qb)={vdd} v(xcore.xcell[233].q)={vdd} v(xcore.xcell[233].qb)=0 v(xcore.xcell[234].q)=0 v(xcore.xcell[234].qb)={vdd} v(xcore.xcell[235].q)={vdd} v(xcore.xcell[235].qb)=0
.ic v(xcore.xcell[236].q)=0 v(xcore.xcell[236].qb)={vdd} v(xcore.xcell[237].q)={vdd} v(xcore.xcell[237].qb)=0 v(xcore.xcell[238].q)=0 v(xcore.xcell[238].qb)={vdd} v(xcore.xcell[239].q)={vdd} v(xcore.xcell[239].qb)=0
.ic v(xcore.xcell[240].q)=0 v(xcore.xcell[240].qb)={vdd} v(xcore.xcell[241].q)={vdd} v(xcore.xcell[241].qb)=0 v(xcore.xcell[242].q)=0 v(xcore.xcell[242].qb)={vdd} v(xcore.xcell[243].q)={vdd} v(xcore.xcell[243].qb)=0
.ic v(xcore.xcell[244].q)=0 v(xcore.xcell[244].qb)={vdd} v(xcore.xcell[245].q)={vdd} v(xcore.xcell[245].qb)=0 v(xcore.xcell[246].q)=0 v(xcore.xcell[246].qb)={vdd} v(xcore.xcell[247].q)={vdd} v(xcore.xcell[247].qb)=0
.ic v(xcore.xcell[248].q)=0 v(xcore.xcell[248].qb)={vdd} v(xcore.xcell[249].q)={vdd} v(xcore.xcell[249].qb)=0 v(xcore.xcell[250].q)=0 v(xcore.xcell[250].qb)={vdd} v(xcore.xcell[251].q)={vdd} v(xcore.xcell[251].qb)=0
.ic v(xcore.xcell[252].q)=0 v(xcore.xcell[252].qb)={vdd} v(xcore.xcell[253].q)={vdd} v(xcore.xcell[253].qb)=0 v(xcore.xcell[254].q)=0 v(xcore.xcell[254].qb)={vdd} v(xcore.xcell[255].q)=0 v(xcore.xcell[255].qb)={vdd}
.ic v(ml15)={vdd} v(ml14)={vdd} v(ml13)={vdd} v(ml12)={vdd} v(ml11)={vdd} v(ml10)={vdd} v(ml9)={vdd} v(ml8)={vdd}
.ic v(ml7)={vdd} v(ml6)={vdd} v(ml5)={vdd} v(ml4)={vdd} v(ml3)={vdd} v(ml2)={vdd} v(ml1)={vdd} v(ml0)={vdd} v(rml)={vdd}

.tran 10p 1.2n

.control
set num_threads=1
save v(sl15) v(ml15) v(ml14) v(rml) v(vdd)
run
rusage trantime
meas tran supply find v(vdd) at=1n
let half = 0.5 * supply
let trip = 0.625 * supply
meas tran t_sl when v(sl15)=$&half rise=1
meas tran t_ml when v(ml15)=$&trip fall=1
meas tran t_rml when v(rml)=$&trip fall=1
meas tran ml_hit_min min v(ml14)
let miss_fall_ps = (t_ml - t_sl) * 1e12
let rml_fall_ps = (t_rml - t_sl) * 1e12
let hit_droop_mv = (supply - ml_hit_min) * 1e3
echo "miss_fall_ps = $&miss_fall_ps"
echo "rml_fall_ps = $&rml_fall_ps"
echo "hit_droop_mv = $&hit_droop_mv"
.endc

.end
