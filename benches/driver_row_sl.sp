CENTAM driver row: sen to sl at the far cell, into the core's load

* The row latches the key 0xAAAA, as in the core's own bench, with mask low: sl rises in
* the odd columns and slb in the even ones when sen rises. Column 15 is measured, and
* slb of column 14, its neighbour in the core, rises with it.
*
* The core is not simulated here: with it, the operating point alone ran past 90 s of CPU.
* Each rising line instead carries the charge it drew from its source in a run of the
* extracted core alone with the same lines ramped to vdd in 100 ps and every cell holding 0
* (the larger load on sl), so the 17 compare gates on it are included. The lines that stay
* low carry their wiring capacitance from the core's extracted netlist. Both come from the
* core as drawn by layout/cam_core.tcl and must be taken again if the core changes.
*
* sen is driven by an sg13g2_buf_16, close to the control block's sen output (16 and 8 um).

Vvdd vdd 0 {vdd}
Vvddp vddp 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0
Vck ck_in 0 pwl(0 0 100p 0 150p {vdd})
Vsen sen_in 0 pwl(0 0 300p 0 350p {vdd})

* kit buffers into the row
xbuf_ck ck ck_in vdd 0 sg13g2_buf_4
xbuf_sen sen sen_in vdd 0 sg13g2_buf_16
xbuf_din15 din15 high vdd 0 sg13g2_buf_2
xbuf_din14 din14 low vdd 0 sg13g2_buf_2
xbuf_din13 din13 high vdd 0 sg13g2_buf_2
xbuf_din12 din12 low vdd 0 sg13g2_buf_2
xbuf_din11 din11 high vdd 0 sg13g2_buf_2
xbuf_din10 din10 low vdd 0 sg13g2_buf_2
xbuf_din9 din9 high vdd 0 sg13g2_buf_2
xbuf_din8 din8 low vdd 0 sg13g2_buf_2
xbuf_din7 din7 high vdd 0 sg13g2_buf_2
xbuf_din6 din6 low vdd 0 sg13g2_buf_2
xbuf_din5 din5 high vdd 0 sg13g2_buf_2
xbuf_din4 din4 low vdd 0 sg13g2_buf_2
xbuf_din3 din3 high vdd 0 sg13g2_buf_2
xbuf_din2 din2 low vdd 0 sg13g2_buf_2
xbuf_din1 din1 high vdd 0 sg13g2_buf_2
xbuf_din0 din0 low vdd 0 sg13g2_buf_2

xrow din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 low low
+ low low low low low low low low low low low low low low ck sen low sl15 sl14 sl13 sl12 sl11 sl10
+ sl9 sl8 sl7 sl6 sl5 sl4 sl3 sl2 sl1 sl0 slb15 slb14 slb13 slb12 slb11 slb10 slb9 slb8 slb7 slb6
+ slb5 slb4 slb3 slb2 slb1 slb0 bl15 bl14 bl13 bl12 bl11 bl10 bl9 bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1
+ bl0 blb15 blb14 blb13 blb12 blb11 blb10 blb9 blb8 blb7 blb6 blb5 blb4 blb3 blb2 blb1 blb0 vddp 0
+ driver_row

* core load on each column
Csl15 sl15 0 34.73f
Cslb15 slb15 0 23.70f
Cbl15 bl15 0 22.45f
Cblb15 blb15 0 22.09f
Csl14 sl14 0 34.91f
Cslb14 slb14 0 32.14f
Cbl14 bl14 0 22.43f
Cblb14 blb14 0 22.09f
Csl13 sl13 0 34.58f
Cslb13 slb13 0 34.49f
Cbl13 bl13 0 22.43f
Cblb13 blb13 0 22.07f
Csl12 sl12 0 34.91f
Cslb12 slb12 0 32.12f
Cbl12 bl12 0 22.43f
Cblb12 blb12 0 22.07f
Csl11 sl11 0 34.58f
Cslb11 slb11 0 34.49f
Cbl11 bl11 0 22.43f
Cblb11 blb11 0 22.07f
Csl10 sl10 0 34.91f
Cslb10 slb10 0 32.12f
Cbl10 bl10 0 22.43f
Cblb10 blb10 0 22.07f
Csl9 sl9 0 34.58f
Cslb9 slb9 0 34.49f
Cbl9 bl9 0 22.43f
Cblb9 blb9 0 22.07f
Csl8 sl8 0 34.91f
Cslb8 slb8 0 32.12f
Cbl8 bl8 0 22.43f
Cblb8 blb8 0 22.07f
Csl7 sl7 0 34.58f
Cslb7 slb7 0 34.49f
Cbl7 bl7 0 22.43f
Cblb7 blb7 0 22.07f
Csl6 sl6 0 34.91f
Cslb6 slb6 0 32.12f
Cbl6 bl6 0 22.43f
Cblb6 blb6 0 22.07f
Csl5 sl5 0 34.58f
Cslb5 slb5 0 34.49f
Cbl5 bl5 0 22.43f
Cblb5 blb5 0 22.07f
Csl4 sl4 0 34.91f
Cslb4 slb4 0 32.12f
Cbl4 bl4 0 22.43f
Cblb4 blb4 0 22.07f
Csl3 sl3 0 34.58f
Cslb3 slb3 0 34.49f
Cbl3 bl3 0 22.43f
Cblb3 blb3 0 22.07f
Csl2 sl2 0 34.91f
Cslb2 slb2 0 32.12f
Cbl2 bl2 0 22.43f
Cblb2 blb2 0 22.07f
Csl1 sl1 0 34.58f
Cslb1 slb1 0 34.49f
Cbl1 bl1 0 22.43f
Cblb1 blb1 0 22.07f
Csl0 sl0 0 23.63f
Cslb0 slb0 0 32.12f
Cbl0 bl0 0 22.37f
Cblb0 blb0 0 22.07f

.tran 10p 1n

.control
set num_threads=1
save v(sen) v(sl15) v(slb14) v(vdd)
run
rusage trantime
meas tran supply find v(vdd) at=900p
let half = 0.5 * supply
meas tran t_sen when v(sen)=$&half rise=1
meas tran t_sl when v(sl15)=$&half rise=1
meas tran t_other when v(slb14)=$&half rise=1
let sl_rise_ps = (t_sl - t_sen) * 1e12
let slb14_rise_ps = (t_other - t_sen) * 1e12
echo "sl_rise_ps = $&sl_rise_ps"
echo "slb14_rise_ps = $&slb14_rise_ps"
.endc

.end
