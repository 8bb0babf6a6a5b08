bislice_cmlclk_1: common-mode shift, swing into a latch and high level against VCKH

* Supply and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
Xbias vbn vbnl vdd vss bislice_bias

* Ideal CML inputs at the data levels. Vstate 0 puts INP high and 1 puts
* it low, so one dc sweep of two points gives both settled states.
Vstate state 0 0
Binp inp 0 V = v(vdd) - v(vdd) / 3 * v(state)
Binn inn 0 V = v(vdd) - v(vdd) / 3 * (1 - v(state))

* Clock buffer into the clock inputs of one latch, whose data is held
Xclock inp inn ckp ckn vbn vdd vss bislice_cmlclk_1
Vdp dp 0 {vdd}
Vdn dn 0 {vdd - vdd / 3}
Xlatch dp dn ckp ckn qp qn vbnl vdd vss bislice_cmllatch_1

* Buffer on the same VBN and inputs, for the common-mode shift
Xbuffer inp inn outp outn vbn vdd vss bislice_cmlbuf_1

.control
* The rows are settled levels, so no transient is run
dc vstate 0 1 1

let supply = v(vdd)[0]
let vsw = supply / 3

* Levels, OUTP and CKP high at point 0 and low at point 1
let clock_p_high = v(ckp)[0]
let clock_p_low = v(ckp)[1]
let clock_n_high = v(ckn)[1]
let clock_n_low = v(ckn)[0]
let buffer_p_high = v(outp)[0]
let buffer_p_low = v(outp)[1]
let buffer_n_high = v(outn)[1]
let buffer_n_low = v(outn)[0]

* Figures
let swing_p = 100 * (clock_p_high - clock_p_low) / vsw
let swing_n = 100 * (clock_n_high - clock_n_low) / vsw
let clock_mode = (clock_p_high + clock_p_low + clock_n_high + clock_n_low) / 4
let buffer_mode = (buffer_p_high + buffer_p_low + buffer_n_high + buffer_n_low) / 4
let shift = 1000 * (buffer_mode - clock_mode)
let high_error_p = 1000 * (clock_p_high - v(xbias.vckh)[0])
let high_error_n = 1000 * (clock_n_high - v(xbias.vckh)[1])

* Each output is printed under the row's name, so both are judged
echo "common_mode_shift_mv = $&shift"
echo "swing_pct_of_vsw = $&swing_p"
echo "swing_pct_of_vsw = $&swing_n"
echo "high_level_error_mv = $&high_error_p"
echo "high_level_error_mv = $&high_error_n"
.endc

.end
