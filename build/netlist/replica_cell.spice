.subckt replica_cell rml sl slb bl blb dg vdd vss
*.PININFO rml:B sl:I slb:I bl:B blb:B dg:I vdd:B vss:B
XMPU1 q vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPD1 q vdd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPU2 qb vss vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPD2 qb vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMAX1 bl vss q vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMAX2 blb vss qb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMD1 rml dg mid1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS1 mid1 sl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMD2 rml dg mid2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS2 mid2 slb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
