* tt
.param corner_factor=1
.temp 27
.param vdd=1.8
.param v9=9.0
.param d7=2.0
.param d4=5.0
.param v5=5.0
.param v2=2.0
