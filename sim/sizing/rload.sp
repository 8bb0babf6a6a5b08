Load resistor R_L, rppd w=0.5u l=2.65u with heads

.option num_threads=1
.include corner.inc

vsupply vdd 0 {supply}

* load at the CML low level
xload vdd load 0 rppd w=0.5u l=2.65u
vload load 0 {supply-swing}

* twice the length, to split body and heads
xlong vdd long 0 rppd w=0.5u l=5.3u
vlong long 0 {supply-swing}

.control
op
let r_load = (v(vdd) - v(load)) / i(vload)
let r_heads = 2 * r_load - (v(vdd) - v(long)) / i(vlong)
let i_tail = i(vload)
print r_load
print r_heads
print i_tail
.endc

.end
