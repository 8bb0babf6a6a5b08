bislice_cmos2cml_1: sense, swing and delay into one buffer

* Supply and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
Xbias vbn vbnl vdd vss bislice_bias

* CMOS source with 50 ps edges: A rises at 0.2 ns and falls at 1.2 ns
Va a 0 PULSE(0 {vdd} 0.2n 50p 50p 950p 2n)

* Converter under test, loaded by one buffer and 5 fF on each output
Xdut a outp outn vbn vdd vss bislice_cmos2cml_1
Xload outp outn load_p load_n vbn vdd vss bislice_cmlbuf_1
Cp outp 0 5f
Cn outn 0 5f
Cload_p load_p 0 5f
Cload_n load_n 0 5f

* A second converter held with A high, loaded in the same way, gives the
* static high state; the first one starts from its static low state.
Xhigh vdd high_p high_n vbn vdd vss bislice_cmos2cml_1
Xhigh_load high_p high_n high_load_p high_load_n vbn vdd vss bislice_cmlbuf_1
Chigh_p high_p 0 5f
Chigh_n high_n 0 5f
Chigh_load_p high_load_p 0 5f
Chigh_load_n high_load_n 0 5f

.control
tran 1p 2.2n 0 1p

let supply = v(vdd)[0]
let vsw = supply / 3
let d = v(outp) - v(outn)
let d_high = v(high_p) - v(high_n)

* Levels in both static states and 0.95 ns after each edge starts
meas tran static_low find d at=0
meas tran static_high find d_high at=0
meas tran p_high find v(outp) at=1.15n
meas tran n_low find v(outn) at=1.15n
meas tran p_low find v(outp) at=2.15n
meas tran n_high find v(outn) at=2.15n

* Sense: OUTP must lead OUTN by at least VSW / 2 while A is high and trail
* it by as much while A is low, so a converter stuck near balance fails too
let margin = vsw / 2
let sense = 1
if static_low > -margin
  let sense = 0
end
if static_high < margin
  let sense = 0
end
if p_high - n_low < margin
  let sense = 0
end
if n_high - p_low < margin
  let sense = 0
end

* Delay from A at VDD / 2 to the differential crossing of the same sense.
* An inverted converter crosses only after the next edge, and sense fails.
let half = supply / 2
meas tran delay_rise trig v(a) val=$&half rise=1 targ d val=0 rise=1
meas tran delay_fall trig v(a) val=$&half fall=1 targ d val=0 fall=1

* Figures
let swing_p = 100 * (p_high - p_low) / vsw
let swing_n = 100 * (n_high - n_low) / vsw
let delay_rise_ps = 1e12 * delay_rise
let delay_fall_ps = 1e12 * delay_fall
let delay_mean = (delay_rise_ps + delay_fall_ps) / 2
let delay_mismatch_pct = 100 * abs(delay_rise_ps - delay_fall_ps) / delay_mean

* Slower edge
let delay = (delay_rise_ps + delay_fall_ps + abs(delay_rise_ps - delay_fall_ps)) / 2

* Each output's swing is printed under the row's name, so both are judged
echo "sense = $&sense"
echo "swing_pct_of_vsw = $&swing_p"
echo "swing_pct_of_vsw = $&swing_n"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_ps = $&delay"
echo "delay_mismatch_pct = $&delay_mismatch_pct"
.endc

.end
