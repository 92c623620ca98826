.subckt cam_cell ml sl slb bl blb wl vdd vss
*.PININFO ml:B sl:I slb:I bl:B blb:B wl:I vdd:B vss:B
XMPU1 q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPD1 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMPU2 qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMPD2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMAX1 bl wl q vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMAX2 blb wl qb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMD1 ml qb mid1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS1 mid1 sl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMD2 ml q mid2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMS2 mid2 slb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
