bislice_cmlbuf_1: swing, swing along a chain, gain at balance, delay and common mode

* Supply and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
Xbias vbn vbnl vdd vss bislice_bias

* Ideal CML source: INP falls at 0.1 ns and rises at 0.9 ns
Vinp inp 0 PULSE({vdd} {vdd - vdd / 3} 0.1n 10p 10p 790p 2n)
Vinn inn 0 PULSE({vdd - vdd / 3} {vdd} 0.1n 10p 10p 790p 2n)

* Chain, each output loaded by the next buffer and 5 fF
* Stage 1 gives the swing and common mode, stage 3 the delay (driven by
* stage 2, loaded by stage 4) and stage 4 the swing along the chain.
* Stage 5 is the load of stage 4. The supply current of stage 1 is its
* tail current.
Vstage1 vdd vdd_stage1 0
X1 inp inn p1 n1 vbn vdd_stage1 vss bislice_cmlbuf_1
X2 p1 n1 p2 n2 vbn vdd vss bislice_cmlbuf_1
X3 p2 n2 p3 n3 vbn vdd vss bislice_cmlbuf_1
X4 p3 n3 p4 n4 vbn vdd vss bislice_cmlbuf_1
X5 p4 n4 p5 n5 vbn vdd vss bislice_cmlbuf_1
Cp1 p1 0 5f
Cn1 n1 0 5f
Cp2 p2 0 5f
Cn2 n2 0 5f
Cp3 p3 0 5f
Cn3 n3 0 5f
Cp4 p4 0 5f
Cn4 n4 0 5f
Cp5 p5 0 5f
Cn5 n5 0 5f

* Buffer at balance for the gain, loaded as the chain's stages are
Vgain_p gain_inp 0 DC {vdd - vdd / 6} AC 0.5
Vgain_n gain_inn 0 DC {vdd - vdd / 6} AC -0.5
Xgain gain_inp gain_inn gain_p gain_n vbn vdd vss bislice_cmlbuf_1
Xgain_load gain_p gain_n gain_load_p gain_load_n vbn vdd vss bislice_cmlbuf_1
Cgain_p gain_p 0 5f
Cgain_n gain_n 0 5f

.control
tran 1p 1.7n 0 1p

let supply = v(vdd)[0]
let vsw = supply / 3
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)

* Settled levels, INP low at 0.85 ns and high at 1.65 ns
meas tran stage1_p_low find v(p1) at=0.85n
meas tran stage1_n_high find v(n1) at=0.85n
meas tran stage1_p_high find v(p1) at=1.65n
meas tran stage1_n_low find v(n1) at=1.65n
meas tran stage4_p_low find v(p4) at=0.85n
meas tran stage4_n_high find v(n4) at=0.85n
meas tran stage4_p_high find v(p4) at=1.65n
meas tran stage4_n_low find v(n4) at=1.65n
meas tran stage1_current_low find i(vstage1) at=0.85n
meas tran stage1_current_high find i(vstage1) at=1.65n

* Delay of stage 3 on each edge
* OUTP follows INP, so each crossing is timed against the crossing of the
* same sense. A buffer of the wrong sense crosses only after the next edge.
meas tran delay_fall trig d2 val=0 fall=1 targ d3 val=0 fall=1
meas tran delay_rise trig d2 val=0 rise=1 targ d3 val=0 rise=1

* Figures
let swing_p = 100 * (stage1_p_high - stage1_p_low) / vsw
let swing_n = 100 * (stage1_n_high - stage1_n_low) / vsw
let stage4_p = 100 * (stage4_p_high - stage4_p_low) / vsw
let stage4_n = 100 * (stage4_n_high - stage4_n_low) / vsw
let common_mode = (stage1_p_high + stage1_p_low + stage1_n_high + stage1_n_low) / 4
let common_mode_error = 1000 * (common_mode - (supply - vsw / 2))
let tail_current_ua = 1e6 * (stage1_current_low + stage1_current_high) / 2
let delay_rise_ps = 1e12 * delay_rise
let delay_fall_ps = 1e12 * delay_fall

* Slower edge
let delay = 1e12 * (delay_rise + delay_fall + abs(delay_rise - delay_fall)) / 2

* Each output's swing is printed under the row's name, so both are judged
echo "swing_pct_of_vsw = $&swing_p"
echo "swing_pct_of_vsw = $&swing_n"
echo "stage4_swing_pct_of_vsw = $&stage4_p"
echo "stage4_swing_pct_of_vsw = $&stage4_n"
echo "common_mode_error_mv = $&common_mode_error"
echo "tail_current_ua = $&tail_current_ua"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_ps = $&delay"

* Gain at balance
ac dec 10 100k 10meg
let gain_ac = mag(v(gain_p) - v(gain_n))
meas ac gain_low find gain_ac at=1meg
echo "gain = $&gain_low"
.endc

.end
