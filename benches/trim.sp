CENTAM trim bench: replica delay over codes 0 to 15, first and settled search

* Cycle k: clk rises at 2 ns + 10 ns k. Code c is searched in cycles 2c and 2c + 1 and is
* applied at the clk falling edge before cycle 2c, while rml is still low.

.param half = {vdd/2}

* supplies and ties
Vvdd vdd 0 {vdd}
Vlow low_in 0 0
Vhigh high_in 0 {vdd}
xlow quiet low_in vdd 0 sg13g2_buf_1
xhigh bitline high_in vdd 0 sg13g2_buf_1

* control phases
Vse_en se_en_in 0 pwl(0 0 2n 0 2.05n {vdd} 7.05n {vdd} 7.1n 0 10n 0) r=0
Vpre pre_b_in 0 pwl(0 0 2.15n 0 2.2n {vdd} 7.2n {vdd} 7.25n 0 10n 0) r=0
xse_en se_en se_en_in vdd 0 sg13g2_buf_1
xpre pre_b pre_b_in vdd 0 sg13g2_buf_4

* search data, key bit 15 = 1
Vsl sl15_in 0 pwl(0 0 2.3n 0 2.35n {vdd} 7n {vdd} 7.05n 0 10n 0) r=0
Vslb slb15_in 0 0
xsl sl15 sl15_in vdd 0 sg13g2_buf_8
xslb slb15 slb15_in vdd 0 sg13g2_buf_8
Csl sl15 0 12f
Cslb slb15 0 12f

* trim code, changed 100 ps after each clk falling edge in restore
Vtrim0 trim0_in 0 pwl(0 0 17.1n 0 17.15n {vdd} 37.1n {vdd} 37.15n 0 57.1n 0 57.15n {vdd} 77.1n {vdd}
+ 77.15n 0 97.1n 0 97.15n {vdd} 117.1n {vdd} 117.15n 0 137.1n 0 137.15n {vdd} 157.1n {vdd} 157.15n 0
+ 177.1n 0 177.15n {vdd} 197.1n {vdd} 197.15n 0 217.1n 0 217.15n {vdd} 237.1n {vdd} 237.15n 0
+ 257.1n 0 257.15n {vdd} 277.1n {vdd} 277.15n 0 297.1n 0 297.15n {vdd})
Vtrim1 trim1_in 0 pwl(0 0 37.1n 0 37.15n {vdd} 77.1n {vdd} 77.15n 0 117.1n 0 117.15n {vdd} 157.1n {vdd}
+ 157.15n 0 197.1n 0 197.15n {vdd} 237.1n {vdd} 237.15n 0 277.1n 0 277.15n {vdd})
Vtrim2 trim2_in 0 pwl(0 0 77.1n 0 77.15n {vdd} 157.1n {vdd} 157.15n 0 237.1n 0 237.15n {vdd})
Vtrim3 trim3_in 0 pwl(0 0 157.1n 0 157.15n {vdd})
xtrim0 trim0 trim0_in vdd 0 sg13g2_buf_1
xtrim1 trim1 trim1_in vdd 0 sg13g2_buf_1
xtrim2 trim2 trim2_in vdd 0 sg13g2_buf_1
xtrim3 trim3 trim3_in vdd 0 sg13g2_buf_1

* replica row: always-miss bit, rml load cells, pad cells
xrep15 rml sl15 slb15 bitline bitline vdd vdd 0 replica_cell
xrep14 rml quiet quiet bitline bitline 0 vdd 0 replica_cell
xrep13 rml quiet quiet bitline bitline 0 vdd 0 replica_cell
xrep12 rml quiet quiet bitline bitline 0 vdd 0 replica_cell
xrep11 rml quiet quiet bitline bitline 0 vdd 0 replica_cell
xrep10 rml quiet quiet bitline bitline 0 vdd 0 replica_cell
xrep9 rml quiet quiet bitline bitline 0 vdd 0 replica_cell
xrep8 rml quiet quiet bitline bitline 0 vdd 0 replica_cell
xrep7 vdd quiet quiet bitline bitline 0 vdd 0 replica_cell
xrep6 vdd quiet quiet bitline bitline 0 vdd 0 replica_cell
xrep5 vdd quiet quiet bitline bitline 0 vdd 0 replica_cell
xrep4 vdd quiet quiet bitline bitline 0 vdd 0 replica_cell
xrep3 vdd quiet quiet bitline bitline 0 vdd 0 replica_cell
xrep2 vdd quiet quiet bitline bitline 0 vdd 0 replica_cell
xrep1 vdd quiet quiet bitline bitline 0 vdd 0 replica_cell
xrep0 vdd quiet quiet bitline bitline 0 vdd 0 replica_cell
Crml rml 0 6f

* replica timing
xbank rml trim3 trim2 trim1 trim0 vdd 0 trim_bank
xsegen rml pre_b se_en se vdd 0 se_gen
Cse se 0 10f

* word 0 misses the key in bit 15 only
xw0c15 ml0 sl15 slb15 bitline bitline quiet vdd 0 cam_cell
xw0c14 ml0 quiet quiet bitline bitline quiet vdd 0 cam_cell
xw0c13 ml0 quiet quiet bitline bitline quiet vdd 0 cam_cell
xw0c12 ml0 quiet quiet bitline bitline quiet vdd 0 cam_cell
xw0c11 ml0 quiet quiet bitline bitline quiet vdd 0 cam_cell
xw0c10 ml0 quiet quiet bitline bitline quiet vdd 0 cam_cell
xw0c9 ml0 quiet quiet bitline bitline quiet vdd 0 cam_cell
xw0c8 ml0 quiet quiet bitline bitline quiet vdd 0 cam_cell
xw0c7 ml0 quiet quiet bitline bitline quiet vdd 0 cam_cell
xw0c6 ml0 quiet quiet bitline bitline quiet vdd 0 cam_cell
xw0c5 ml0 quiet quiet bitline bitline quiet vdd 0 cam_cell
xw0c4 ml0 quiet quiet bitline bitline quiet vdd 0 cam_cell
xw0c3 ml0 quiet quiet bitline bitline quiet vdd 0 cam_cell
xw0c2 ml0 quiet quiet bitline bitline quiet vdd 0 cam_cell
xw0c1 ml0 quiet quiet bitline bitline quiet vdd 0 cam_cell
xw0c0 ml0 quiet quiet bitline bitline quiet vdd 0 cam_cell
Cml0 ml0 0 13f
xlatch0 ml0 pre_b se 0 0 match0 vdd 0 sense_latch
xflag0 flag0 match0 vdd 0 sg13g2_buf_2
Cflag0 match0 0 20f

* column 15 of words 1 to 15, matching the key
xw1c15 vdd sl15 slb15 bitline bitline quiet vdd 0 cam_cell
xw2c15 vdd sl15 slb15 bitline bitline quiet vdd 0 cam_cell
xw3c15 vdd sl15 slb15 bitline bitline quiet vdd 0 cam_cell
xw4c15 vdd sl15 slb15 bitline bitline quiet vdd 0 cam_cell
xw5c15 vdd sl15 slb15 bitline bitline quiet vdd 0 cam_cell
xw6c15 vdd sl15 slb15 bitline bitline quiet vdd 0 cam_cell
xw7c15 vdd sl15 slb15 bitline bitline quiet vdd 0 cam_cell
xw8c15 vdd sl15 slb15 bitline bitline quiet vdd 0 cam_cell
xw9c15 vdd sl15 slb15 bitline bitline quiet vdd 0 cam_cell
xw10c15 vdd sl15 slb15 bitline bitline quiet vdd 0 cam_cell
xw11c15 vdd sl15 slb15 bitline bitline quiet vdd 0 cam_cell
xw12c15 vdd sl15 slb15 bitline bitline quiet vdd 0 cam_cell
xw13c15 vdd sl15 slb15 bitline bitline quiet vdd 0 cam_cell
xw14c15 vdd sl15 slb15 bitline bitline quiet vdd 0 cam_cell
xw15c15 vdd sl15 slb15 bitline bitline quiet vdd 0 cam_cell

* se load: the latches of words 1 to 15 on matched matchlines
xlatch1 vdd pre_b se 0 0 match1 vdd 0 sense_latch
xlatch2 vdd pre_b se 0 0 match2 vdd 0 sense_latch
xlatch3 vdd pre_b se 0 0 match3 vdd 0 sense_latch
xlatch4 vdd pre_b se 0 0 match4 vdd 0 sense_latch
xlatch5 vdd pre_b se 0 0 match5 vdd 0 sense_latch
xlatch6 vdd pre_b se 0 0 match6 vdd 0 sense_latch
xlatch7 vdd pre_b se 0 0 match7 vdd 0 sense_latch
xlatch8 vdd pre_b se 0 0 match8 vdd 0 sense_latch
xlatch9 vdd pre_b se 0 0 match9 vdd 0 sense_latch
xlatch10 vdd pre_b se 0 0 match10 vdd 0 sense_latch
xlatch11 vdd pre_b se 0 0 match11 vdd 0 sense_latch
xlatch12 vdd pre_b se 0 0 match12 vdd 0 sense_latch
xlatch13 vdd pre_b se 0 0 match13 vdd 0 sense_latch
xlatch14 vdd pre_b se 0 0 match14 vdd 0 sense_latch
xlatch15 vdd pre_b se 0 0 match15 vdd 0 sense_latch

* stored words: word 0 holds 0 in bit 15, the others hold 1 there
.ic v(xw0c15.q)=0 v(xw0c15.qb)={vdd}
.ic v(xw0c14.q)=0 v(xw0c14.qb)={vdd} v(xw0c13.q)=0 v(xw0c13.qb)={vdd}
.ic v(xw0c12.q)=0 v(xw0c12.qb)={vdd} v(xw0c11.q)=0 v(xw0c11.qb)={vdd}
.ic v(xw0c10.q)=0 v(xw0c10.qb)={vdd} v(xw0c9.q)=0 v(xw0c9.qb)={vdd}
.ic v(xw0c8.q)=0 v(xw0c8.qb)={vdd} v(xw0c7.q)=0 v(xw0c7.qb)={vdd}
.ic v(xw0c6.q)=0 v(xw0c6.qb)={vdd} v(xw0c5.q)=0 v(xw0c5.qb)={vdd}
.ic v(xw0c4.q)=0 v(xw0c4.qb)={vdd} v(xw0c3.q)=0 v(xw0c3.qb)={vdd}
.ic v(xw0c2.q)=0 v(xw0c2.qb)={vdd} v(xw0c1.q)=0 v(xw0c1.qb)={vdd}
.ic v(xw0c0.q)=0 v(xw0c0.qb)={vdd}
.ic v(xw1c15.q)={vdd} v(xw1c15.qb)=0 v(xw2c15.q)={vdd} v(xw2c15.qb)=0
.ic v(xw3c15.q)={vdd} v(xw3c15.qb)=0 v(xw4c15.q)={vdd} v(xw4c15.qb)=0
.ic v(xw5c15.q)={vdd} v(xw5c15.qb)=0 v(xw6c15.q)={vdd} v(xw6c15.qb)=0
.ic v(xw7c15.q)={vdd} v(xw7c15.qb)=0 v(xw8c15.q)={vdd} v(xw8c15.qb)=0
.ic v(xw9c15.q)={vdd} v(xw9c15.qb)=0 v(xw10c15.q)={vdd} v(xw10c15.qb)=0
.ic v(xw11c15.q)={vdd} v(xw11c15.qb)=0 v(xw12c15.q)={vdd} v(xw12c15.qb)=0
.ic v(xw13c15.q)={vdd} v(xw13c15.qb)=0 v(xw14c15.q)={vdd} v(xw14c15.qb)=0
.ic v(xw15c15.q)={vdd} v(xw15c15.qb)=0

.control
set num_threads=1
save vdd sl15 se ml0 xlatch0.sense match0
tran 50p 317.5n 0 0.5n
rusage trantime tranpoints
let half = v(vdd)[0]/2
let failed = 0

* replica delay and word 0 flag, per search
let c = 0
while c < 16
  let n = 2*c + 1
  let t_sl = -1
  let t_se = -1
  meas tran t_sl when v(sl15)=$&half rise=$&n
  meas tran t_se when v(se)=$&half rise=$&n
  if t_sl < 0 or t_se < 0
    echo "missing first-search delay at code $&c"
    let failed = 1
  end
  let d = (t_se - t_sl)*1e12
  echo "delay_first_c{$&c}_ps = $&d"

  let n = n + 1
  let t_sl = -1
  let t_se = -1
  meas tran t_sl when v(sl15)=$&half rise=$&n
  meas tran t_se when v(se)=$&half rise=$&n
  if t_sl < 0 or t_se < 0
    echo "missing settled delay at code $&c"
    let failed = 1
  end
  let d = (t_se - t_sl)*1e12
  echo "delay_settled_c{$&c}_ps = $&d"

  let v_flag = -1
  let t_flag = t_se + 2e-9
  meas tran v_flag find v(match0) at=$&t_flag
  if v_flag < 0
    echo "missing flag at code $&c"
    let failed = 1
  end
  let hit = v_flag gt half
  echo "hit_settled_c{$&c} = $&hit"
  let c = c + 1
end

* one-bit miss, settled code-0 search and the restore after it
* The post script takes the trip point from these waveforms.
let t_sl = -1
let t_sense = -1
meas tran t_sl when v(sl15)=$&half rise=2
meas tran t_sense when v(xlatch0.sense)=$&half rise=2
if t_sl < 0 or t_sense < 0
  echo "missing one-bit-miss sense edge"
  let failed = 1
end
let d = (t_sense - t_sl)*1e12
echo "miss_sense_ps = $&d"
set wr_singlescale
set wr_vecnames
wrdata miss_c0.txt v(sl15) v(se) v(ml0) v(xlatch0.sense)

if failed > 0
  echo "trim bench: a measurement failed"
  quit 1
end
.endc

.end
