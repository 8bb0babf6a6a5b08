Tail of bislice_cmlbuf_1 under the replica bias

.option num_threads=1
.include corner.inc
.include cml.inc

.param tail_w=12u tail_ng=4

vsupply vdd 0 {supply}
vhigh high 0 {supply}
vmid mid 0 {supply-swing/2}
vlow low 0 {supply-swing}

xbias vdd vbn cmlbias tail_w={tail_w} tail_ng={tail_ng}

* input states
xswitched high low outp_switched outn_switched vdd vbn cmlbuf tail_w={tail_w} tail_ng={tail_ng}
xbalance mid mid outp_balance outn_balance vdd vbn cmlbuf tail_w={tail_w} tail_ng={tail_ng}
xlow low low outp_low outn_low vdd vbn cmlbuf tail_w={tail_w} tail_ng={tail_ng}

.control
save all
save @n.xbias.xtail.nsg13_lv_nmos[ids]
save @n.xswitched.xtail.nsg13_lv_nmos[ids] @n.xswitched.xtail.nsg13_lv_nmos[vdss]
save @n.xbalance.xtail.nsg13_lv_nmos[ids] @n.xbalance.xtail.nsg13_lv_nmos[vdss]
save @n.xbalance.xtail.nsg13_lv_nmos[gds]
save @n.xlow.xtail.nsg13_lv_nmos[ids] @n.xlow.xtail.nsg13_lv_nmos[vdss]
op

let vbn = v(vbn)
let i_bias = @n.xbias.xtail.nsg13_lv_nmos[ids]
print vbn i_bias

let vtail_switched = v(xswitched.tail)
let vtail_balance = v(xbalance.tail)
let vtail_low = v(xlow.tail)
print vtail_switched vtail_balance vtail_low

let itail_switched = @n.xswitched.xtail.nsg13_lv_nmos[ids]
let itail_balance = @n.xbalance.xtail.nsg13_lv_nmos[ids]
let itail_low = @n.xlow.xtail.nsg13_lv_nmos[ids]
print itail_switched itail_balance itail_low

let margin_switched = vtail_switched - @n.xswitched.xtail.nsg13_lv_nmos[vdss]
let margin_balance = vtail_balance - @n.xbalance.xtail.nsg13_lv_nmos[vdss]
let margin_low = vtail_low - @n.xlow.xtail.nsg13_lv_nmos[vdss]
print margin_switched margin_balance margin_low

let rout_tail = 1 / @n.xbalance.xtail.nsg13_lv_nmos[gds]
print rout_tail
.endc

.end
