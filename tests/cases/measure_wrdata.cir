* wrdata header and column check
vin in 0 pwl(0 0 1n 1.2 2n 1.2 3n 0)
r1 in mid 1k
xdut mid divider
.subckt divider a
r3 a ml[3] 1k
r4 ml[3] 0 3k
.ends
.control
set num_threads=1
tran 0.5n 3n
set wr_singlescale
set wr_vecnames
wrdata measure_wrdata.txt v(mid) "xdut.ml[3]" v("xdut.ml[3]")
.endc
.end
