Tail candidates for bislice_cmlbuf_1 under the replica bias

.option num_threads=1
.include corner.inc
.include cml.inc

vsupply vdd 0 {supply}
vhigh high 0 {supply}
vmid mid 0 {supply-swing/2}
vlow low 0 {supply-swing}

* 1.0 um fingers, ng=2
xbias_f1p0_ng2 vdd vbn_f1p0_ng2 cmlbias tail_w=2u tail_ng=2
xswitched_f1p0_ng2 high low outp_switched_f1p0_ng2 outn_switched_f1p0_ng2 vdd vbn_f1p0_ng2 cmlbuf tail_w=2u tail_ng=2
xbalance_f1p0_ng2 mid mid outp_balance_f1p0_ng2 outn_balance_f1p0_ng2 vdd vbn_f1p0_ng2 cmlbuf tail_w=2u tail_ng=2
xlow_f1p0_ng2 low low outp_low_f1p0_ng2 outn_low_f1p0_ng2 vdd vbn_f1p0_ng2 cmlbuf tail_w=2u tail_ng=2

* 1.5 um fingers, ng=2
xbias_f1p5_ng2 vdd vbn_f1p5_ng2 cmlbias tail_w=3u tail_ng=2
xswitched_f1p5_ng2 high low outp_switched_f1p5_ng2 outn_switched_f1p5_ng2 vdd vbn_f1p5_ng2 cmlbuf tail_w=3u tail_ng=2
xbalance_f1p5_ng2 mid mid outp_balance_f1p5_ng2 outn_balance_f1p5_ng2 vdd vbn_f1p5_ng2 cmlbuf tail_w=3u tail_ng=2
xlow_f1p5_ng2 low low outp_low_f1p5_ng2 outn_low_f1p5_ng2 vdd vbn_f1p5_ng2 cmlbuf tail_w=3u tail_ng=2

* 2.0 um fingers, ng=2
xbias_f2p0_ng2 vdd vbn_f2p0_ng2 cmlbias tail_w=4u tail_ng=2
xswitched_f2p0_ng2 high low outp_switched_f2p0_ng2 outn_switched_f2p0_ng2 vdd vbn_f2p0_ng2 cmlbuf tail_w=4u tail_ng=2
xbalance_f2p0_ng2 mid mid outp_balance_f2p0_ng2 outn_balance_f2p0_ng2 vdd vbn_f2p0_ng2 cmlbuf tail_w=4u tail_ng=2
xlow_f2p0_ng2 low low outp_low_f2p0_ng2 outn_low_f2p0_ng2 vdd vbn_f2p0_ng2 cmlbuf tail_w=4u tail_ng=2

* 2.5 um fingers, ng=2
xbias_f2p5_ng2 vdd vbn_f2p5_ng2 cmlbias tail_w=5u tail_ng=2
xswitched_f2p5_ng2 high low outp_switched_f2p5_ng2 outn_switched_f2p5_ng2 vdd vbn_f2p5_ng2 cmlbuf tail_w=5u tail_ng=2
xbalance_f2p5_ng2 mid mid outp_balance_f2p5_ng2 outn_balance_f2p5_ng2 vdd vbn_f2p5_ng2 cmlbuf tail_w=5u tail_ng=2
xlow_f2p5_ng2 low low outp_low_f2p5_ng2 outn_low_f2p5_ng2 vdd vbn_f2p5_ng2 cmlbuf tail_w=5u tail_ng=2

* 3.0 um fingers, ng=2
xbias_f3p0_ng2 vdd vbn_f3p0_ng2 cmlbias tail_w=6u tail_ng=2
xswitched_f3p0_ng2 high low outp_switched_f3p0_ng2 outn_switched_f3p0_ng2 vdd vbn_f3p0_ng2 cmlbuf tail_w=6u tail_ng=2
xbalance_f3p0_ng2 mid mid outp_balance_f3p0_ng2 outn_balance_f3p0_ng2 vdd vbn_f3p0_ng2 cmlbuf tail_w=6u tail_ng=2
xlow_f3p0_ng2 low low outp_low_f3p0_ng2 outn_low_f3p0_ng2 vdd vbn_f3p0_ng2 cmlbuf tail_w=6u tail_ng=2

* 1.0 um fingers, ng=4
xbias_f1p0_ng4 vdd vbn_f1p0_ng4 cmlbias tail_w=4u tail_ng=4
xswitched_f1p0_ng4 high low outp_switched_f1p0_ng4 outn_switched_f1p0_ng4 vdd vbn_f1p0_ng4 cmlbuf tail_w=4u tail_ng=4
xbalance_f1p0_ng4 mid mid outp_balance_f1p0_ng4 outn_balance_f1p0_ng4 vdd vbn_f1p0_ng4 cmlbuf tail_w=4u tail_ng=4
xlow_f1p0_ng4 low low outp_low_f1p0_ng4 outn_low_f1p0_ng4 vdd vbn_f1p0_ng4 cmlbuf tail_w=4u tail_ng=4

* 1.5 um fingers, ng=4
xbias_f1p5_ng4 vdd vbn_f1p5_ng4 cmlbias tail_w=6u tail_ng=4
xswitched_f1p5_ng4 high low outp_switched_f1p5_ng4 outn_switched_f1p5_ng4 vdd vbn_f1p5_ng4 cmlbuf tail_w=6u tail_ng=4
xbalance_f1p5_ng4 mid mid outp_balance_f1p5_ng4 outn_balance_f1p5_ng4 vdd vbn_f1p5_ng4 cmlbuf tail_w=6u tail_ng=4
xlow_f1p5_ng4 low low outp_low_f1p5_ng4 outn_low_f1p5_ng4 vdd vbn_f1p5_ng4 cmlbuf tail_w=6u tail_ng=4

* 2.0 um fingers, ng=4
xbias_f2p0_ng4 vdd vbn_f2p0_ng4 cmlbias tail_w=8u tail_ng=4
xswitched_f2p0_ng4 high low outp_switched_f2p0_ng4 outn_switched_f2p0_ng4 vdd vbn_f2p0_ng4 cmlbuf tail_w=8u tail_ng=4
xbalance_f2p0_ng4 mid mid outp_balance_f2p0_ng4 outn_balance_f2p0_ng4 vdd vbn_f2p0_ng4 cmlbuf tail_w=8u tail_ng=4
xlow_f2p0_ng4 low low outp_low_f2p0_ng4 outn_low_f2p0_ng4 vdd vbn_f2p0_ng4 cmlbuf tail_w=8u tail_ng=4

* 2.5 um fingers, ng=4
xbias_f2p5_ng4 vdd vbn_f2p5_ng4 cmlbias tail_w=10u tail_ng=4
xswitched_f2p5_ng4 high low outp_switched_f2p5_ng4 outn_switched_f2p5_ng4 vdd vbn_f2p5_ng4 cmlbuf tail_w=10u tail_ng=4
xbalance_f2p5_ng4 mid mid outp_balance_f2p5_ng4 outn_balance_f2p5_ng4 vdd vbn_f2p5_ng4 cmlbuf tail_w=10u tail_ng=4
xlow_f2p5_ng4 low low outp_low_f2p5_ng4 outn_low_f2p5_ng4 vdd vbn_f2p5_ng4 cmlbuf tail_w=10u tail_ng=4

* 3.0 um fingers, ng=4
xbias_f3p0_ng4 vdd vbn_f3p0_ng4 cmlbias tail_w=12u tail_ng=4
xswitched_f3p0_ng4 high low outp_switched_f3p0_ng4 outn_switched_f3p0_ng4 vdd vbn_f3p0_ng4 cmlbuf tail_w=12u tail_ng=4
xbalance_f3p0_ng4 mid mid outp_balance_f3p0_ng4 outn_balance_f3p0_ng4 vdd vbn_f3p0_ng4 cmlbuf tail_w=12u tail_ng=4
xlow_f3p0_ng4 low low outp_low_f3p0_ng4 outn_low_f3p0_ng4 vdd vbn_f3p0_ng4 cmlbuf tail_w=12u tail_ng=4

* 3.0 um fingers, ng=6
xbias_f3p0_ng6 vdd vbn_f3p0_ng6 cmlbias tail_w=18u tail_ng=6
xswitched_f3p0_ng6 high low outp_switched_f3p0_ng6 outn_switched_f3p0_ng6 vdd vbn_f3p0_ng6 cmlbuf tail_w=18u tail_ng=6
xbalance_f3p0_ng6 mid mid outp_balance_f3p0_ng6 outn_balance_f3p0_ng6 vdd vbn_f3p0_ng6 cmlbuf tail_w=18u tail_ng=6
xlow_f3p0_ng6 low low outp_low_f3p0_ng6 outn_low_f3p0_ng6 vdd vbn_f3p0_ng6 cmlbuf tail_w=18u tail_ng=6

* 3.0 um fingers, ng=8
xbias_f3p0_ng8 vdd vbn_f3p0_ng8 cmlbias tail_w=24u tail_ng=8
xswitched_f3p0_ng8 high low outp_switched_f3p0_ng8 outn_switched_f3p0_ng8 vdd vbn_f3p0_ng8 cmlbuf tail_w=24u tail_ng=8
xbalance_f3p0_ng8 mid mid outp_balance_f3p0_ng8 outn_balance_f3p0_ng8 vdd vbn_f3p0_ng8 cmlbuf tail_w=24u tail_ng=8
xlow_f3p0_ng8 low low outp_low_f3p0_ng8 outn_low_f3p0_ng8 vdd vbn_f3p0_ng8 cmlbuf tail_w=24u tail_ng=8

.control
save all
save @n.xbias_f1p0_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xswitched_f1p0_ng2.xtail.nsg13_lv_nmos[vdss] @n.xswitched_f1p0_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xbalance_f1p0_ng2.xtail.nsg13_lv_nmos[vdss] @n.xbalance_f1p0_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xlow_f1p0_ng2.xtail.nsg13_lv_nmos[vdss] @n.xlow_f1p0_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xbias_f1p5_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xswitched_f1p5_ng2.xtail.nsg13_lv_nmos[vdss] @n.xswitched_f1p5_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xbalance_f1p5_ng2.xtail.nsg13_lv_nmos[vdss] @n.xbalance_f1p5_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xlow_f1p5_ng2.xtail.nsg13_lv_nmos[vdss] @n.xlow_f1p5_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xbias_f2p0_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xswitched_f2p0_ng2.xtail.nsg13_lv_nmos[vdss] @n.xswitched_f2p0_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xbalance_f2p0_ng2.xtail.nsg13_lv_nmos[vdss] @n.xbalance_f2p0_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xlow_f2p0_ng2.xtail.nsg13_lv_nmos[vdss] @n.xlow_f2p0_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xbias_f2p5_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xswitched_f2p5_ng2.xtail.nsg13_lv_nmos[vdss] @n.xswitched_f2p5_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xbalance_f2p5_ng2.xtail.nsg13_lv_nmos[vdss] @n.xbalance_f2p5_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xlow_f2p5_ng2.xtail.nsg13_lv_nmos[vdss] @n.xlow_f2p5_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xbias_f3p0_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xswitched_f3p0_ng2.xtail.nsg13_lv_nmos[vdss] @n.xswitched_f3p0_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xbalance_f3p0_ng2.xtail.nsg13_lv_nmos[vdss] @n.xbalance_f3p0_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xlow_f3p0_ng2.xtail.nsg13_lv_nmos[vdss] @n.xlow_f3p0_ng2.xtail.nsg13_lv_nmos[ids]
save @n.xbias_f1p0_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xswitched_f1p0_ng4.xtail.nsg13_lv_nmos[vdss] @n.xswitched_f1p0_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xbalance_f1p0_ng4.xtail.nsg13_lv_nmos[vdss] @n.xbalance_f1p0_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xlow_f1p0_ng4.xtail.nsg13_lv_nmos[vdss] @n.xlow_f1p0_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xbias_f1p5_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xswitched_f1p5_ng4.xtail.nsg13_lv_nmos[vdss] @n.xswitched_f1p5_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xbalance_f1p5_ng4.xtail.nsg13_lv_nmos[vdss] @n.xbalance_f1p5_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xlow_f1p5_ng4.xtail.nsg13_lv_nmos[vdss] @n.xlow_f1p5_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xbias_f2p0_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xswitched_f2p0_ng4.xtail.nsg13_lv_nmos[vdss] @n.xswitched_f2p0_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xbalance_f2p0_ng4.xtail.nsg13_lv_nmos[vdss] @n.xbalance_f2p0_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xlow_f2p0_ng4.xtail.nsg13_lv_nmos[vdss] @n.xlow_f2p0_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xbias_f2p5_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xswitched_f2p5_ng4.xtail.nsg13_lv_nmos[vdss] @n.xswitched_f2p5_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xbalance_f2p5_ng4.xtail.nsg13_lv_nmos[vdss] @n.xbalance_f2p5_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xlow_f2p5_ng4.xtail.nsg13_lv_nmos[vdss] @n.xlow_f2p5_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xbias_f3p0_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xswitched_f3p0_ng4.xtail.nsg13_lv_nmos[vdss] @n.xswitched_f3p0_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xbalance_f3p0_ng4.xtail.nsg13_lv_nmos[vdss] @n.xbalance_f3p0_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xlow_f3p0_ng4.xtail.nsg13_lv_nmos[vdss] @n.xlow_f3p0_ng4.xtail.nsg13_lv_nmos[ids]
save @n.xbias_f3p0_ng6.xtail.nsg13_lv_nmos[ids]
save @n.xswitched_f3p0_ng6.xtail.nsg13_lv_nmos[vdss] @n.xswitched_f3p0_ng6.xtail.nsg13_lv_nmos[ids]
save @n.xbalance_f3p0_ng6.xtail.nsg13_lv_nmos[vdss] @n.xbalance_f3p0_ng6.xtail.nsg13_lv_nmos[ids]
save @n.xlow_f3p0_ng6.xtail.nsg13_lv_nmos[vdss] @n.xlow_f3p0_ng6.xtail.nsg13_lv_nmos[ids]
save @n.xbias_f3p0_ng8.xtail.nsg13_lv_nmos[ids]
save @n.xswitched_f3p0_ng8.xtail.nsg13_lv_nmos[vdss] @n.xswitched_f3p0_ng8.xtail.nsg13_lv_nmos[ids]
save @n.xbalance_f3p0_ng8.xtail.nsg13_lv_nmos[vdss] @n.xbalance_f3p0_ng8.xtail.nsg13_lv_nmos[ids]
save @n.xlow_f3p0_ng8.xtail.nsg13_lv_nmos[vdss] @n.xlow_f3p0_ng8.xtail.nsg13_lv_nmos[ids]
op

let vbn_f1p0_ng2 = v(vbn_f1p0_ng2)
let margin_switched_f1p0_ng2 = v(xswitched_f1p0_ng2.tail) - @n.xswitched_f1p0_ng2.xtail.nsg13_lv_nmos[vdss]
let margin_balance_f1p0_ng2 = v(xbalance_f1p0_ng2.tail) - @n.xbalance_f1p0_ng2.xtail.nsg13_lv_nmos[vdss]
let margin_low_f1p0_ng2 = v(xlow_f1p0_ng2.tail) - @n.xlow_f1p0_ng2.xtail.nsg13_lv_nmos[vdss]
let ratio_low_f1p0_ng2 = @n.xlow_f1p0_ng2.xtail.nsg13_lv_nmos[ids] / @n.xbias_f1p0_ng2.xtail.nsg13_lv_nmos[ids]
print vbn_f1p0_ng2 margin_switched_f1p0_ng2 margin_balance_f1p0_ng2 margin_low_f1p0_ng2 ratio_low_f1p0_ng2

let vbn_f1p5_ng2 = v(vbn_f1p5_ng2)
let margin_switched_f1p5_ng2 = v(xswitched_f1p5_ng2.tail) - @n.xswitched_f1p5_ng2.xtail.nsg13_lv_nmos[vdss]
let margin_balance_f1p5_ng2 = v(xbalance_f1p5_ng2.tail) - @n.xbalance_f1p5_ng2.xtail.nsg13_lv_nmos[vdss]
let margin_low_f1p5_ng2 = v(xlow_f1p5_ng2.tail) - @n.xlow_f1p5_ng2.xtail.nsg13_lv_nmos[vdss]
let ratio_low_f1p5_ng2 = @n.xlow_f1p5_ng2.xtail.nsg13_lv_nmos[ids] / @n.xbias_f1p5_ng2.xtail.nsg13_lv_nmos[ids]
print vbn_f1p5_ng2 margin_switched_f1p5_ng2 margin_balance_f1p5_ng2 margin_low_f1p5_ng2 ratio_low_f1p5_ng2

let vbn_f2p0_ng2 = v(vbn_f2p0_ng2)
let margin_switched_f2p0_ng2 = v(xswitched_f2p0_ng2.tail) - @n.xswitched_f2p0_ng2.xtail.nsg13_lv_nmos[vdss]
let margin_balance_f2p0_ng2 = v(xbalance_f2p0_ng2.tail) - @n.xbalance_f2p0_ng2.xtail.nsg13_lv_nmos[vdss]
let margin_low_f2p0_ng2 = v(xlow_f2p0_ng2.tail) - @n.xlow_f2p0_ng2.xtail.nsg13_lv_nmos[vdss]
let ratio_low_f2p0_ng2 = @n.xlow_f2p0_ng2.xtail.nsg13_lv_nmos[ids] / @n.xbias_f2p0_ng2.xtail.nsg13_lv_nmos[ids]
print vbn_f2p0_ng2 margin_switched_f2p0_ng2 margin_balance_f2p0_ng2 margin_low_f2p0_ng2 ratio_low_f2p0_ng2

let vbn_f2p5_ng2 = v(vbn_f2p5_ng2)
let margin_switched_f2p5_ng2 = v(xswitched_f2p5_ng2.tail) - @n.xswitched_f2p5_ng2.xtail.nsg13_lv_nmos[vdss]
let margin_balance_f2p5_ng2 = v(xbalance_f2p5_ng2.tail) - @n.xbalance_f2p5_ng2.xtail.nsg13_lv_nmos[vdss]
let margin_low_f2p5_ng2 = v(xlow_f2p5_ng2.tail) - @n.xlow_f2p5_ng2.xtail.nsg13_lv_nmos[vdss]
let ratio_low_f2p5_ng2 = @n.xlow_f2p5_ng2.xtail.nsg13_lv_nmos[ids] / @n.xbias_f2p5_ng2.xtail.nsg13_lv_nmos[ids]
print vbn_f2p5_ng2 margin_switched_f2p5_ng2 margin_balance_f2p5_ng2 margin_low_f2p5_ng2 ratio_low_f2p5_ng2

let vbn_f3p0_ng2 = v(vbn_f3p0_ng2)
let margin_switched_f3p0_ng2 = v(xswitched_f3p0_ng2.tail) - @n.xswitched_f3p0_ng2.xtail.nsg13_lv_nmos[vdss]
let margin_balance_f3p0_ng2 = v(xbalance_f3p0_ng2.tail) - @n.xbalance_f3p0_ng2.xtail.nsg13_lv_nmos[vdss]
let margin_low_f3p0_ng2 = v(xlow_f3p0_ng2.tail) - @n.xlow_f3p0_ng2.xtail.nsg13_lv_nmos[vdss]
let ratio_low_f3p0_ng2 = @n.xlow_f3p0_ng2.xtail.nsg13_lv_nmos[ids] / @n.xbias_f3p0_ng2.xtail.nsg13_lv_nmos[ids]
print vbn_f3p0_ng2 margin_switched_f3p0_ng2 margin_balance_f3p0_ng2 margin_low_f3p0_ng2 ratio_low_f3p0_ng2

let vbn_f1p0_ng4 = v(vbn_f1p0_ng4)
let margin_switched_f1p0_ng4 = v(xswitched_f1p0_ng4.tail) - @n.xswitched_f1p0_ng4.xtail.nsg13_lv_nmos[vdss]
let margin_balance_f1p0_ng4 = v(xbalance_f1p0_ng4.tail) - @n.xbalance_f1p0_ng4.xtail.nsg13_lv_nmos[vdss]
let margin_low_f1p0_ng4 = v(xlow_f1p0_ng4.tail) - @n.xlow_f1p0_ng4.xtail.nsg13_lv_nmos[vdss]
let ratio_low_f1p0_ng4 = @n.xlow_f1p0_ng4.xtail.nsg13_lv_nmos[ids] / @n.xbias_f1p0_ng4.xtail.nsg13_lv_nmos[ids]
print vbn_f1p0_ng4 margin_switched_f1p0_ng4 margin_balance_f1p0_ng4 margin_low_f1p0_ng4 ratio_low_f1p0_ng4

let vbn_f1p5_ng4 = v(vbn_f1p5_ng4)
let margin_switched_f1p5_ng4 = v(xswitched_f1p5_ng4.tail) - @n.xswitched_f1p5_ng4.xtail.nsg13_lv_nmos[vdss]
let margin_balance_f1p5_ng4 = v(xbalance_f1p5_ng4.tail) - @n.xbalance_f1p5_ng4.xtail.nsg13_lv_nmos[vdss]
let margin_low_f1p5_ng4 = v(xlow_f1p5_ng4.tail) - @n.xlow_f1p5_ng4.xtail.nsg13_lv_nmos[vdss]
let ratio_low_f1p5_ng4 = @n.xlow_f1p5_ng4.xtail.nsg13_lv_nmos[ids] / @n.xbias_f1p5_ng4.xtail.nsg13_lv_nmos[ids]
print vbn_f1p5_ng4 margin_switched_f1p5_ng4 margin_balance_f1p5_ng4 margin_low_f1p5_ng4 ratio_low_f1p5_ng4

let vbn_f2p0_ng4 = v(vbn_f2p0_ng4)
let margin_switched_f2p0_ng4 = v(xswitched_f2p0_ng4.tail) - @n.xswitched_f2p0_ng4.xtail.nsg13_lv_nmos[vdss]
let margin_balance_f2p0_ng4 = v(xbalance_f2p0_ng4.tail) - @n.xbalance_f2p0_ng4.xtail.nsg13_lv_nmos[vdss]
let margin_low_f2p0_ng4 = v(xlow_f2p0_ng4.tail) - @n.xlow_f2p0_ng4.xtail.nsg13_lv_nmos[vdss]
let ratio_low_f2p0_ng4 = @n.xlow_f2p0_ng4.xtail.nsg13_lv_nmos[ids] / @n.xbias_f2p0_ng4.xtail.nsg13_lv_nmos[ids]
print vbn_f2p0_ng4 margin_switched_f2p0_ng4 margin_balance_f2p0_ng4 margin_low_f2p0_ng4 ratio_low_f2p0_ng4

let vbn_f2p5_ng4 = v(vbn_f2p5_ng4)
let margin_switched_f2p5_ng4 = v(xswitched_f2p5_ng4.tail) - @n.xswitched_f2p5_ng4.xtail.nsg13_lv_nmos[vdss]
let margin_balance_f2p5_ng4 = v(xbalance_f2p5_ng4.tail) - @n.xbalance_f2p5_ng4.xtail.nsg13_lv_nmos[vdss]
let margin_low_f2p5_ng4 = v(xlow_f2p5_ng4.tail) - @n.xlow_f2p5_ng4.xtail.nsg13_lv_nmos[vdss]
let ratio_low_f2p5_ng4 = @n.xlow_f2p5_ng4.xtail.nsg13_lv_nmos[ids] / @n.xbias_f2p5_ng4.xtail.nsg13_lv_nmos[ids]
print vbn_f2p5_ng4 margin_switched_f2p5_ng4 margin_balance_f2p5_ng4 margin_low_f2p5_ng4 ratio_low_f2p5_ng4

let vbn_f3p0_ng4 = v(vbn_f3p0_ng4)
let margin_switched_f3p0_ng4 = v(xswitched_f3p0_ng4.tail) - @n.xswitched_f3p0_ng4.xtail.nsg13_lv_nmos[vdss]
let margin_balance_f3p0_ng4 = v(xbalance_f3p0_ng4.tail) - @n.xbalance_f3p0_ng4.xtail.nsg13_lv_nmos[vdss]
let margin_low_f3p0_ng4 = v(xlow_f3p0_ng4.tail) - @n.xlow_f3p0_ng4.xtail.nsg13_lv_nmos[vdss]
let ratio_low_f3p0_ng4 = @n.xlow_f3p0_ng4.xtail.nsg13_lv_nmos[ids] / @n.xbias_f3p0_ng4.xtail.nsg13_lv_nmos[ids]
print vbn_f3p0_ng4 margin_switched_f3p0_ng4 margin_balance_f3p0_ng4 margin_low_f3p0_ng4 ratio_low_f3p0_ng4

let vbn_f3p0_ng6 = v(vbn_f3p0_ng6)
let margin_switched_f3p0_ng6 = v(xswitched_f3p0_ng6.tail) - @n.xswitched_f3p0_ng6.xtail.nsg13_lv_nmos[vdss]
let margin_balance_f3p0_ng6 = v(xbalance_f3p0_ng6.tail) - @n.xbalance_f3p0_ng6.xtail.nsg13_lv_nmos[vdss]
let margin_low_f3p0_ng6 = v(xlow_f3p0_ng6.tail) - @n.xlow_f3p0_ng6.xtail.nsg13_lv_nmos[vdss]
let ratio_low_f3p0_ng6 = @n.xlow_f3p0_ng6.xtail.nsg13_lv_nmos[ids] / @n.xbias_f3p0_ng6.xtail.nsg13_lv_nmos[ids]
print vbn_f3p0_ng6 margin_switched_f3p0_ng6 margin_balance_f3p0_ng6 margin_low_f3p0_ng6 ratio_low_f3p0_ng6

let vbn_f3p0_ng8 = v(vbn_f3p0_ng8)
let margin_switched_f3p0_ng8 = v(xswitched_f3p0_ng8.tail) - @n.xswitched_f3p0_ng8.xtail.nsg13_lv_nmos[vdss]
let margin_balance_f3p0_ng8 = v(xbalance_f3p0_ng8.tail) - @n.xbalance_f3p0_ng8.xtail.nsg13_lv_nmos[vdss]
let margin_low_f3p0_ng8 = v(xlow_f3p0_ng8.tail) - @n.xlow_f3p0_ng8.xtail.nsg13_lv_nmos[vdss]
let ratio_low_f3p0_ng8 = @n.xlow_f3p0_ng8.xtail.nsg13_lv_nmos[ids] / @n.xbias_f3p0_ng8.xtail.nsg13_lv_nmos[ids]
print vbn_f3p0_ng8 margin_switched_f3p0_ng8 margin_balance_f3p0_ng8 margin_low_f3p0_ng8 ratio_low_f3p0_ng8
.endc

.end
