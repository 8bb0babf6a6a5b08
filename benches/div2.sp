bislice_cmldiv2_1: division from both start states, swing and first toggle

* clock_ghz is set by every row of this bench. Each divider is clocked as
* its pin table says, by its own bislice_cmlclk_1, which a bislice_cmlbuf_1
* drives from ideal CML edges of 20 ps. The lag allows for the delay of the
* buffer and the clock buffer, so that the run reaches the divider's last
* rising clock edge.
.param period = {1n / clock_ghz}
.param ramp = 20p
.param lag = 200p
.param wire = 5f

* Supply and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
Xbias vbn vbnl vdd vss bislice_bias

* Ideal CML clock at the data levels, low for the first half period, first
* rising edge at period / 2
Vinp inp 0 PULSE({vdd - vdd / 3} {vdd} {period / 2} {ramp} {ramp} {period / 2 - ramp} {period})
Vinn inn 0 PULSE({vdd} {vdd - vdd / 3} {period / 2} {ramp} {ramp} {period / 2 - ramp} {period})

* Divider in start state 0, the sign-off's, with QP low
Xdrive_a inp inn drive_p_a drive_n_a vbn vdd vss bislice_cmlbuf_1
Cdrive_p_a drive_p_a 0 {wire}
Cdrive_n_a drive_n_a 0 {wire}
Xclock_a drive_p_a drive_n_a ckp_a ckn_a vbn vdd vss bislice_cmlclk_1
Xdiv_a ckp_a ckn_a qp_a qn_a vbnl vdd vss bislice_cmldiv2_1
Xload_a qp_a qn_a load_p_a load_n_a vbn vdd vss bislice_cmlbuf_1
.ic v(qp_a)={vdd - vdd / 3} v(qn_a)={vdd}

* Divider in start state 1
Xdrive_b inp inn drive_p_b drive_n_b vbn vdd vss bislice_cmlbuf_1
Cdrive_p_b drive_p_b 0 {wire}
Cdrive_n_b drive_n_b 0 {wire}
Xclock_b drive_p_b drive_n_b ckp_b ckn_b vbn vdd vss bislice_cmlclk_1
Xdiv_b ckp_b ckn_b qp_b qn_b vbnl vdd vss bislice_cmldiv2_1
Xload_b qp_b qn_b load_p_b load_n_b vbn vdd vss bislice_cmlbuf_1
.ic v(qp_b)={vdd} v(qn_b)={vdd - vdd / 3}

* Divider with no start state, for the design review's finding R9. It may
* rest at its metastable point for the whole run.
Xdrive_u inp inn drive_p_u drive_n_u vbn vdd vss bislice_cmlbuf_1
Cdrive_p_u drive_p_u 0 {wire}
Cdrive_n_u drive_n_u 0 {wire}
Xclock_u drive_p_u drive_n_u ckp_u ckn_u vbn vdd vss bislice_cmlclk_1
Xdiv_u ckp_u ckn_u qp_u qn_u vbnl vdd vss bislice_cmldiv2_1
Xload_u qp_u qn_u load_p_u load_n_u vbn vdd vss bislice_cmlbuf_1

.csparam clock_ghz = {clock_ghz}
.csparam ramp = {ramp}
.csparam lag = {lag}

.control
* One start cycle and the ten input periods that the post judges. The run
* ends once the last rising edge at the divider has reached its high level.
let start_cycles = 1
let judged_cycles = 10
let period = 1e-9 / clock_ghz
let stop = period / 2 + (start_cycles + judged_cycles) * period + ramp + lag
let step = period / 100
tran $&step $&stop 0 $&step

* Waveforms for the post
set wr_singlescale
set wr_vecnames
wrdata div2_waves.txt v(vdd) v(ckp_a) v(ckn_a) v(qp_a) v(qn_a) v(ckp_b) v(ckn_b) v(qp_b) v(qn_b) v(ckp_u) v(ckn_u) v(qp_u) v(qn_u)
.endc

.end
