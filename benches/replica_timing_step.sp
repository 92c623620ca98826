CENTAM replica timing block: one trim step, code 7 to code 8, on the extracted block

* Three search cycles of 8 ns at codes 8, 7 and 8. The first only settles the floating plates
* from the operating point, and the step is taken from the second and third. Each cycle
* precharges rml (pre_b low), raises se_en, then raises the always-miss cell's search line,
* and se's delay is measured from that line at half supply to se at half supply.
*
* rml carries the core's load as extracted (signoff extract, cam_core): 5.99 fF of wiring lumped
* to ground, the fourteen hit stacks of the replica row with their search lines high, and the
* always-miss cell's two stacks (replica_cell, 0.5 um each). se drives the sixteen sense latches'
* se inverters (sense_latch XMPSEB 0.3 um, XMNSEB 0.6 um). Unlike the macro, se has no wire down
* the sense column (26 fF in wire_loads) and rml no strap over the replica row. On the schematic,
* 26 fF more on se delays both searches by 20 ps, and 8 fF more on rml by 53 ps, while the step
* moves by less than 1 ps.

Vvdd vdd 0 {vdd}
Vpre pre_in 0 pwl(0 0 0.4n 0 0.43n {vdd} 3.4n {vdd} 3.43n 0 8.4n 0 8.43n {vdd} 11.4n {vdd}
+ 11.43n 0 16.4n 0 16.43n {vdd})
Ven en_in 0 pwl(0 0 0.5n 0 0.53n {vdd} 3.3n {vdd} 3.33n 0 8.5n 0 8.53n {vdd} 11.3n {vdd} 11.33n
+ 0 16.5n 0 16.53n {vdd})
Vsl sl_in 0 pwl(0 0 0.8n 0 0.83n {vdd} 3.3n {vdd} 3.33n 0 8.8n 0 8.83n {vdd} 11.3n {vdd} 11.33n
+ 0 16.8n 0 16.83n {vdd})
Vlow low 0 0

* Code 8, then 7 from 5.5 ns, then 8 from 13.5 ns. A code changes 2 ns into a precharge,
* once rml is back at the supply: a plate released while rml still rises would be pushed
* above vddp. The precharge lasts 5 ns: through the 0.8 um precharge switch, rml and its
* selected units settle with a time constant near 0.5 ns.
Vt3 t3 0 pwl(0 {vdd} 5.5n {vdd} 5.53n 0 13.5n 0 13.53n {vdd})
Vt2 t2 0 pwl(0 0 5.5n 0 5.53n {vdd} 13.5n {vdd} 13.53n 0)
Vt1 t1 0 pwl(0 0 5.5n 0 5.53n {vdd} 13.5n {vdd} 13.53n 0)
Vt0 t0 0 pwl(0 0 5.5n 0 5.53n {vdd} 13.5n {vdd} 13.53n 0)

xdut rml t3 t2 t1 t0 pre_b se_en se vdd 0 replica_timing

xpre pre_b pre_in vdd 0 sg13g2_buf_4
xen se_en en_in vdd 0 sg13g2_buf_4
xsl sl sl_in vdd 0 sg13g2_buf_4
xslb slb low vdd 0 sg13g2_buf_4

* rml load from the core
Cwire rml 0 5.99f
XMD1 rml vdd mid1 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.125p pd=1u as=45f ps=0.68u
XMS1 mid1 sl 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=45f pd=0.68u as=0.17p ps=1.68u
XMD2 rml vdd mid2 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.125p pd=1u as=45f ps=0.68u
XMS2 mid2 slb 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=45f pd=0.68u as=0.17p ps=1.68u
XMH1 rml 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.125p pd=1u as=45f ps=0.68u
XMH2 rml 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.125p pd=1u as=45f ps=0.68u
XMH3 rml 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.125p pd=1u as=45f ps=0.68u
XMH4 rml 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.125p pd=1u as=45f ps=0.68u
XMH5 rml 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.125p pd=1u as=45f ps=0.68u
XMH6 rml 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.125p pd=1u as=45f ps=0.68u
XMH7 rml 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.125p pd=1u as=45f ps=0.68u
XMH8 rml 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.125p pd=1u as=45f ps=0.68u
XMH9 rml 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.125p pd=1u as=45f ps=0.68u
XMH10 rml 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.125p pd=1u as=45f ps=0.68u
XMH11 rml 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.125p pd=1u as=45f ps=0.68u
XMH12 rml 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.125p pd=1u as=45f ps=0.68u
XMH13 rml 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.125p pd=1u as=45f ps=0.68u
XMH14 rml 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.125p pd=1u as=45f ps=0.68u

* se load: the sixteen latches' se inverters, one instance each
XMPSEB0 seb0 se vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNSEB0 seb0 se 0 0 sg13_lv_nmos w=0.6u l=0.13u
XMPSEB1 seb1 se vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNSEB1 seb1 se 0 0 sg13_lv_nmos w=0.6u l=0.13u
XMPSEB2 seb2 se vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNSEB2 seb2 se 0 0 sg13_lv_nmos w=0.6u l=0.13u
XMPSEB3 seb3 se vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNSEB3 seb3 se 0 0 sg13_lv_nmos w=0.6u l=0.13u
XMPSEB4 seb4 se vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNSEB4 seb4 se 0 0 sg13_lv_nmos w=0.6u l=0.13u
XMPSEB5 seb5 se vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNSEB5 seb5 se 0 0 sg13_lv_nmos w=0.6u l=0.13u
XMPSEB6 seb6 se vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNSEB6 seb6 se 0 0 sg13_lv_nmos w=0.6u l=0.13u
XMPSEB7 seb7 se vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNSEB7 seb7 se 0 0 sg13_lv_nmos w=0.6u l=0.13u
XMPSEB8 seb8 se vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNSEB8 seb8 se 0 0 sg13_lv_nmos w=0.6u l=0.13u
XMPSEB9 seb9 se vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNSEB9 seb9 se 0 0 sg13_lv_nmos w=0.6u l=0.13u
XMPSEB10 seb10 se vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNSEB10 seb10 se 0 0 sg13_lv_nmos w=0.6u l=0.13u
XMPSEB11 seb11 se vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNSEB11 seb11 se 0 0 sg13_lv_nmos w=0.6u l=0.13u
XMPSEB12 seb12 se vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNSEB12 seb12 se 0 0 sg13_lv_nmos w=0.6u l=0.13u
XMPSEB13 seb13 se vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNSEB13 seb13 se 0 0 sg13_lv_nmos w=0.6u l=0.13u
XMPSEB14 seb14 se vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNSEB14 seb14 se 0 0 sg13_lv_nmos w=0.6u l=0.13u
XMPSEB15 seb15 se vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNSEB15 seb15 se 0 0 sg13_lv_nmos w=0.6u l=0.13u

.tran 10p 19.6n

.control
set num_threads=1
save v(sl) v(se) v(rml) v(vdd)
run
rusage trantime
meas tran supply find v(vdd) at=1n
let half = 0.5 * supply
meas tran t_sl7 when v(sl)=$&half rise=2
meas tran t_se7 when v(se)=$&half rise=2
meas tran t_sl8 when v(sl)=$&half rise=3
meas tran t_se8 when v(se)=$&half rise=3
let delay7_ps = (t_se7 - t_sl7) * 1e12
let delay8_ps = (t_se8 - t_sl8) * 1e12
let step_ps = delay8_ps - delay7_ps
echo "delay7_ps = $&delay7_ps"
echo "delay8_ps = $&delay8_ps"
echo "step_ps = $&step_ps"
.endc

.end
