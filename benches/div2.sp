bislice_cmldiv2_1: division from both start states, swing and first toggle

* clock_ghz is set by every row of this bench. The clock is an ideal CML
* clock at the shifted levels with linear ramps of 20 ps, as in the latch
* bench, so that the divider is judged alone and its clock reaches its
* levels at 10 GHz. The clock buffer's own edges into one latch are slower,
* 39 to 66 ps from 10% to 90% in a schematic run.
.param period = {1n / clock_ghz}
.param ramp = 20p
.param clock_high = {vdd * 6 / 7}
.param clock_low = {vdd * 6 / 7 - vdd / 3}

* Supply and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
Xbias vbn vbnl vdd vss bislice_bias

* Clock, low for the first half period, first rising edge at period / 2
Vckp ckp 0 PULSE({clock_low} {clock_high} {period / 2} {ramp} {ramp} {period / 2 - ramp} {period})
Vckn ckn 0 PULSE({clock_high} {clock_low} {period / 2} {ramp} {ramp} {period / 2 - ramp} {period})

* Divider in start state 0, the sign-off's, with QP low
Xdiv_a ckp ckn qp_a qn_a vbnl vdd vss bislice_cmldiv2_1
Xload_a qp_a qn_a load_p_a load_n_a vbn vdd vss bislice_cmlbuf_1
.ic v(qp_a)={vdd - vdd / 3} v(qn_a)={vdd}

* Divider in start state 1
Xdiv_b ckp ckn qp_b qn_b vbnl vdd vss bislice_cmldiv2_1
Xload_b qp_b qn_b load_p_b load_n_b vbn vdd vss bislice_cmlbuf_1
.ic v(qp_b)={vdd} v(qn_b)={vdd - vdd / 3}

* Divider with no start state, for the design review's finding R9. It may
* rest at its metastable point for the whole run.
Xdiv_u ckp ckn qp_u qn_u vbnl vdd vss bislice_cmldiv2_1
Xload_u qp_u qn_u load_p_u load_n_u vbn vdd vss bislice_cmlbuf_1

.csparam clock_ghz = {clock_ghz}
.csparam ramp = {ramp}

.control
* One start cycle and the ten input periods that the post judges. The run
* ends once the last rising edge has reached its high level.
let start_cycles = 1
let judged_cycles = 10
let period = 1e-9 / clock_ghz
let stop = period / 2 + (start_cycles + judged_cycles) * period + ramp
let step = period / 100
tran $&step $&stop 0 $&step

* Waveforms for the post
set wr_singlescale
set wr_vecnames
wrdata div2_waves.txt v(vdd) v(ckp) v(ckn) v(qp_a) v(qn_a) v(qp_b) v(qn_b) v(qp_u) v(qn_u)
.endc

.end
