* ff
.option seed=1 reltol=1e-4 method=gear
.temp 85
.param vdd=1.32
.param trim_vdd=1.2
.param trim_temp=27
