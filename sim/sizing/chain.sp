Static swing along a chain of bislice_cmlbuf_1 with ideal tails

.option num_threads=1
.include corner.inc
.include cml.inc

vsupply vdd 0 {supply}
vhigh high 0 {supply}
vlow low 0 {supply-swing}
xref vdd it tailref

* 6 um pair, ng=2
x1_w6 high low p1_w6 n1_w6 vdd it cmlbuf_ideal pair_w=6u pair_ng=2
x2_w6 p1_w6 n1_w6 p2_w6 n2_w6 vdd it cmlbuf_ideal pair_w=6u pair_ng=2
x3_w6 p2_w6 n2_w6 p3_w6 n3_w6 vdd it cmlbuf_ideal pair_w=6u pair_ng=2
x4_w6 p3_w6 n3_w6 p4_w6 n4_w6 vdd it cmlbuf_ideal pair_w=6u pair_ng=2

* 4 um pair, ng=2
x1_w4 high low p1_w4 n1_w4 vdd it cmlbuf_ideal pair_w=4u pair_ng=2
x2_w4 p1_w4 n1_w4 p2_w4 n2_w4 vdd it cmlbuf_ideal pair_w=4u pair_ng=2
x3_w4 p2_w4 n2_w4 p3_w4 n3_w4 vdd it cmlbuf_ideal pair_w=4u pair_ng=2
x4_w4 p3_w4 n3_w4 p4_w4 n4_w4 vdd it cmlbuf_ideal pair_w=4u pair_ng=2

.control
save all
save @n.x1_w6.xinn.nsg13_lv_nmos[ids]
op

* hand figure
let i_tail = v(it) * 1m
let r_load = (v(vdd) - v(low)) / i_tail
let ir_drop = i_tail * r_load
print i_tail r_load ir_drop

let swing1_w6 = v(p1_w6) - v(n1_w6)
let ioff1_w6 = @n.x1_w6.xinn.nsg13_lv_nmos[ids]
let swing4_w6 = v(p4_w6) - v(n4_w6)
let ratio4_w6 = swing4_w6 / (v(vdd) - v(low))
let vtail1_w6 = v(x1_w6.tail)
print swing1_w6 ioff1_w6 swing4_w6 ratio4_w6 vtail1_w6

let swing1_w4 = v(p1_w4) - v(n1_w4)
let swing4_w4 = v(p4_w4) - v(n4_w4)
let ratio4_w4 = swing4_w4 / (v(vdd) - v(low))
print swing1_w4 swing4_w4 ratio4_w4
.endc

.end
