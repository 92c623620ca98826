* a cut-down macro top: control, two search-line drivers and a block the pins bench leaves out
.subckt top clk search din[1] din[0] addr[0] match[0] vdd vss
*.PININFO clk:I search:I din[1:0]:I addr[0]:I match[0]:O vdd:B vss:B
xctl clk search addr[0]
+ ck pre_b sen a[0] vdd vss control
xsl[1] din[1] ck sen q[1] sl[1] slb[1] vdd vss sl_driver
xsl[0] din[0] ck sen q[0] sl[0] slb[0] vdd vss sl_driver
xbl[0] q[0] wen bl[0] blb[0] vdd vss bl_driver
.ends
