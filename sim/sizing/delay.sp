Delay of bislice_cmlbuf_1 driving one buffer and 5 fF per output

.option num_threads=1
.include corner.inc
.include cml.inc

.param tail_w=12u tail_ng=4

vsupply vdd 0 {supply}
vlow low 0 {supply-swing}
xref vdd it tailref
xbias vdd vbn cmlbias tail_w={tail_w} tail_ng={tail_ng}

* differential source
vinp inp 0 pulse({supply-swing} {supply} 100p 20p 20p 480p 1n)
vinn inn 0 pulse({supply} {supply-swing} 100p 20p 20p 480p 1n)

* ideal tails
* Stage 3 is the one measured. Stages 1 and 2 shape its input edges, and
* stage 5 gives stage 4, the load of stage 3, a load of its own.
x1 inp inn p1 n1 vdd it cmlbuf_ideal
x2 p1 n1 p2 n2 vdd it cmlbuf_ideal
x3 p2 n2 p3 n3 vdd it cmlbuf_ideal
x4 p3 n3 p4 n4 vdd it cmlbuf_ideal
x5 p4 n4 p5 n5 vdd it cmlbuf_ideal
cp1 p1 0 5f
cn1 n1 0 5f
cp2 p2 0 5f
cn2 n2 0 5f
cp3 p3 0 5f
cn3 n3 0 5f
cp4 p4 0 5f
cn4 n4 0 5f
cp5 p5 0 5f
cn5 n5 0 5f

* NMOS tails under the replica bias
x1t inp inn p1t n1t vdd vbn cmlbuf tail_w={tail_w} tail_ng={tail_ng}
x2t p1t n1t p2t n2t vdd vbn cmlbuf tail_w={tail_w} tail_ng={tail_ng}
x3t p2t n2t p3t n3t vdd vbn cmlbuf tail_w={tail_w} tail_ng={tail_ng}
x4t p3t n3t p4t n4t vdd vbn cmlbuf tail_w={tail_w} tail_ng={tail_ng}
x5t p4t n4t p5t n5t vdd vbn cmlbuf tail_w={tail_w} tail_ng={tail_ng}
cp1t p1t 0 5f
cn1t n1t 0 5f
cp2t p2t 0 5f
cn2t n2t 0 5f
cp3t p3t 0 5f
cn3t n3t 0 5f
cp4t p4t 0 5f
cn4t n4t 0 5f
cp5t p5t 0 5f
cn5t n5t 0 5f

.control
tran 0.1p 2.2n

* differential outputs in units of VSW
let swing = v(vdd) - v(low)
let d2 = (v(p2) - v(n2)) / swing
let d3 = (v(p3) - v(n3)) / swing
let d2t = (v(p2t) - v(n2t)) / swing
let d3t = (v(p3t) - v(n3t)) / swing

* edges of the second period
meas tran tpd_rise trig d2 val=0 rise=2 targ d3 val=0 rise=2
meas tran tpd_fall trig d2 val=0 fall=2 targ d3 val=0 fall=2
meas tran trans_rise trig d3 val=-0.6 rise=2 targ d3 val=0.6 rise=2
meas tran trans_fall trig d3 val=0.6 fall=2 targ d3 val=-0.6 fall=2
meas tran tpd_rise_tail trig d2t val=0 rise=2 targ d3t val=0 rise=2
meas tran tpd_fall_tail trig d2t val=0 fall=2 targ d3t val=0 fall=2

* settled high level, near 1 without ringing
meas tran level find d3 at=1.55n
meas tran level_tail find d3t at=1.55n

let tpd = (tpd_rise + tpd_fall) / 2
let tpd_tail = (tpd_rise_tail + tpd_fall_tail) / 2
let vbn = v(vbn)[0]
print tpd tpd_tail vbn
.endc

.end
