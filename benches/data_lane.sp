bislice_lane3: supply current with the inputs held

* Two lanes, each on a supply source of its own, one with every D low and
* one with every D high. The Q pins carry no load, since nothing moves.
Vsupply vdd 0 {vdd}
Vground vss 0 0
Vlow_meter vdd vdd_low 0
Vhigh_meter vdd vdd_high 0
Xlow vss vss vss q0_low q1_low q2_low vdd_low vss bislice_lane3
Xhigh vdd vdd vdd q0_high q1_high q2_high vdd_high vss bislice_lane3

.control
op

* Each state is printed under the row's name, so both are judged
let low_ma = 1e3 * i(vlow_meter)
let high_ma = 1e3 * i(vhigh_meter)
echo "supply_current_ma = $&low_ma"
echo "supply_current_ma = $&high_ma"
.endc
.end
