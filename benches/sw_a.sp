ps_sw_a on-resistance, each switch alone with 10 mA forced through it

* RAILS
Vv9 v9 0 {v9}
Vv7 v7 0 {v9-d7}
Vv4 v4 0 {v9-d4}

* One switch on in each copy, the bleeder shorted by rb on out.
xhi v4 v9 out_hi v9 v7 out_hi v9 0 ps_sw_a
Ihi out_hi 0 10m
xlo v9 v4 out_lo v9 v7 out_lo v9 0 ps_sw_a
Ilo out_lo 0 10m

.control
op
let r_on_a_hi_ohm = (v(v9) - v(out_hi))/10m
let r_on_a_lo_ohm = (v(v7) - v(out_lo))/10m
print r_on_a_hi_ohm r_on_a_lo_ohm
.endc
.end
