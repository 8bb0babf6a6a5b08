Small-signal gain of bislice_cmlbuf_1 at balance

.option num_threads=1
.include corner.inc
.include cml.inc

vsupply vdd 0 {supply}
xref vdd it tailref

* inputs at the CML common mode
vinp inp 0 dc {supply-swing/2} ac 0.5
vinn inn 0 dc {supply-swing/2} ac -0.5

* 6 um pair, loaded by one buffer and 5 fF
x1 inp inn p1 n1 vdd it cmlbuf_ideal
x2 p1 n1 p2 n2 vdd it cmlbuf_ideal
cp1 p1 0 5f
cn1 n1 0 5f

* 8 um pair in four fingers, same load
x1_w8 inp inn p1_w8 n1_w8 vdd it cmlbuf_ideal pair_w=8u pair_ng=4
x2_w8 p1_w8 n1_w8 p2_w8 n2_w8 vdd it cmlbuf_ideal pair_w=8u pair_ng=4
cp1_w8 p1_w8 0 5f
cn1_w8 n1_w8 0 5f

.control
ac dec 50 1meg 1t

let gain_ac = mag(v(p1) - v(n1))
meas ac gain find gain_ac at=1meg
let gain_db = 20 * log10(gain)
let corner_gain = gain / sqrt(2)
meas ac f3db when gain_ac = corner_gain fall=1
print gain_db

let gain_ac_w8 = mag(v(p1_w8) - v(n1_w8))
meas ac gain_w8 find gain_ac_w8 at=1meg
let corner_gain_w8 = gain_w8 / sqrt(2)
meas ac f3db_w8 when gain_ac_w8 = corner_gain_w8 fall=1
.endc

.end
