* cells of the cut-down top
.subckt control clk search addr[0] ck pre_b sen a[0] vdd vss
*.PININFO clk:I search:I addr[0:0]:I ck:O pre_b:O sen:O a[0]:O vdd:B vss:B
xck ck clk vdd vss sg13g2_buf_8
.ends
.subckt sl_driver din clk sen q sl slb
+ vdd vss
*.PININFO din:I clk:I sen:I q:O sl:O slb:O vdd:B vss:B
XMCP1 clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends
