bislice_cml2cmos_1: sense, output levels and delay, driven by a buffer as in a lane

* Supply and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
Xbias vbn vbnl vdd vss bislice_bias

* Ideal CML source, INP high from the operating point. Bits of 400 ps
* (2.5 Gb/s, the data lane's rate at ss) from 1 ns to 3.4 ns, then INP
* held low to 4.4 ns and high again to the end.
Vinp src_p 0 PWL(0 {vdd} 1n {vdd} 1.01n {vdd - vdd / 3} 1.4n {vdd - vdd / 3} 1.41n {vdd}
+ 1.8n {vdd} 1.81n {vdd - vdd / 3} 2.2n {vdd - vdd / 3} 2.21n {vdd}
+ 2.6n {vdd} 2.61n {vdd - vdd / 3} 3n {vdd - vdd / 3} 3.01n {vdd}
+ 3.4n {vdd} 3.41n {vdd - vdd / 3} 4.4n {vdd - vdd / 3} 4.41n {vdd})
Vinn src_n 0 PWL(0 {vdd - vdd / 3} 1n {vdd - vdd / 3} 1.01n {vdd} 1.4n {vdd} 1.41n {vdd - vdd / 3}
+ 1.8n {vdd - vdd / 3} 1.81n {vdd} 2.2n {vdd} 2.21n {vdd - vdd / 3}
+ 2.6n {vdd - vdd / 3} 2.61n {vdd} 3n {vdd} 3.01n {vdd - vdd / 3}
+ 3.4n {vdd - vdd / 3} 3.41n {vdd} 4.4n {vdd} 4.41n {vdd - vdd / 3})

* The lane's last buffer drives the converter, whose Y carries 10 fF
Xdrive src_p src_n inp inn vbn vdd vss bislice_cmlbuf_1
Xdut inp inn y vbn vdd vss bislice_cml2cmos_1
Cy y 0 10f

.control
tran 1p 5.2n 0 1p

let supply = v(vdd)[0]
let d = v(inp) - v(inn)
let yc = v(y) - supply / 2

* Levels at the end of each bit, 10 ps before the source's next edge. The
* buffer has not yet moved, so INP and INN still hold the bit. Samples 1,
* 8 and 9 are the static states: the operating point, the long low bit and
* the high bit after it.
meas tran y1 find v(y) at=0.99n
meas tran y2 find v(y) at=1.39n
meas tran y3 find v(y) at=1.79n
meas tran y4 find v(y) at=2.19n
meas tran y5 find v(y) at=2.59n
meas tran y6 find v(y) at=2.99n
meas tran y7 find v(y) at=3.39n
meas tran y8 find v(y) at=4.39n
meas tran y9 find v(y) at=5.19n
meas tran d1 find d at=0.99n
meas tran d2 find d at=1.39n
meas tran d3 find d at=1.79n
meas tran d4 find d at=2.19n
meas tran d5 find d at=2.59n
meas tran d6 find d at=2.99n
meas tran d7 find d at=3.39n
meas tran d8 find d at=4.39n
meas tran d9 find d at=5.19n

* Delays from the crossing of INP and INN to Y at VDD / 2. Y follows INP,
* so each crossing is timed against Y's crossing of the same sense.
meas tran fall1 trig d val=0 fall=1 targ yc val=0 fall=1
meas tran fall2 trig d val=0 fall=2 targ yc val=0 fall=2
meas tran fall3 trig d val=0 fall=3 targ yc val=0 fall=3
meas tran fall4 trig d val=0 fall=4 targ yc val=0 fall=4
meas tran rise1 trig d val=0 rise=1 targ yc val=0 rise=1
meas tran rise2 trig d val=0 rise=2 targ yc val=0 rise=2
meas tran rise3 trig d val=0 rise=3 targ yc val=0 rise=3
meas tran rise4 trig d val=0 rise=4 targ yc val=0 rise=4

* Sense, 1 when Y is above VDD / 2 exactly while INP is above INN at every sample
let levels = vector(9)
let inputs = vector(9)
let levels[0] = y1
let levels[1] = y2
let levels[2] = y3
let levels[3] = y4
let levels[4] = y5
let levels[5] = y6
let levels[6] = y7
let levels[7] = y8
let levels[8] = y9
let inputs[0] = d1
let inputs[1] = d2
let inputs[2] = d3
let inputs[3] = d4
let inputs[4] = d5
let inputs[5] = d6
let inputs[6] = d7
let inputs[7] = d8
let inputs[8] = d9
let input_high = inputs gt 0
let output_high = levels gt supply / 2
let agree = input_high eq output_high
let sense = vecmin(agree)

* Levels by the input's state, so an inverted converter also fails them.
* A sample of the other state is moved past the rail it cannot set.
let high_levels = input_high * levels + (1 - input_high) * 2 * supply
let low_levels = (1 - input_high) * levels - input_high * 2 * supply
let high_pct_of_vdd = 100 * vecmin(high_levels) / supply
let low_pct_of_vdd = 100 * vecmax(low_levels) / supply

* Slower of each edge's four, then the slower edge
let rises = vector(4)
let falls = vector(4)
let rises[0] = rise1
let rises[1] = rise2
let rises[2] = rise3
let rises[3] = rise4
let falls[0] = fall1
let falls[1] = fall2
let falls[2] = fall3
let falls[3] = fall4
let delay_rise_ps = 1e12 * vecmax(rises)
let delay_fall_ps = 1e12 * vecmax(falls)
let delay = 1e12 * vecmax(rises) + 1e12 * vecmax(falls)
let delay_ps = (delay + abs(delay_rise_ps - delay_fall_ps)) / 2
let delay_mismatch_pct = 100 * abs(delay_rise_ps - delay_fall_ps) / (delay / 2)

echo "sense = $&sense"
echo "high_pct_of_vdd = $&high_pct_of_vdd"
echo "low_pct_of_vdd = $&low_pct_of_vdd"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_ps = $&delay_ps"
echo "delay_mismatch_pct = $&delay_mismatch_pct"
.endc

.end
