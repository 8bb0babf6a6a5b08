bislice_cmllatch_1: tail current, tail node and swing in track and hold, and swing at rate

* The rate rows set clock_ghz. The other rows run with the default 0, which
* clocks the latch at static_ghz, slowly enough for every level to settle
* (within 0.1% of a run at 0.1 GHz). The clock is an ideal CML clock at the
* shifted levels with linear ramps of 20 ps, so that the latch is judged
* alone and its clock reaches the levels that the rows name at every rate.
.param clock_ghz = 0
.param static_ghz = 0.25
.param rate_ghz = {clock_ghz > 0 ? clock_ghz : static_ghz}
.param period = {1n / rate_ghz}
.param ramp = 20p
.param clock_high = {vdd * 6 / 7}
.param clock_low = {vdd * 6 / 7 - vdd / 3}

* Supply and bias
Vsupply vdd 0 {vdd}
Vground vss 0 0
Xbias vbn vbnl vdd vss bislice_bias

* Clock, low for the first half period, then tracking from period / 2 for
* the first half of every period
Vckp ckp 0 PULSE({clock_low} {clock_high} {period / 2} {ramp} {ramp} {period / 2 - ramp} {period})
Vckn ckn 0 PULSE({clock_high} {clock_low} {period / 2} {ramp} {ramp} {period / 2 - ramp} {period})

* Data at half the clock rate, changing in the middle of each hold phase
* and so after the clock has closed. DP is high in the track phase of
* cycle 0 and low in that of cycle 1.
Vdp dp 0 PULSE({vdd - vdd / 3} {vdd} {period / 4} {ramp} {ramp} {period - ramp} {2 * period})
Vdn dn 0 PULSE({vdd} {vdd - vdd / 3} {period / 4} {ramp} {ramp} {period - ramp} {2 * period})

* Latch on a supply source of its own, loaded by one buffer
Vlatch vdd vdd_latch 0
Xlatch dp dn ckp ckn qp qn vbnl vdd_latch vss bislice_cmllatch_1
Xload qp qn load_p load_n vbn vdd vss bislice_cmlbuf_1

* R_L at this corner: one load-sized rppd with VSW / 2 across it, the drop
* of each of the two loads of the VBNL replica
Xresistor vdd resistor_low vdd rppd w=0.5u l=2.65u
Vresistor resistor_low resistor_bottom 0
Eresistor resistor_bottom 0 vdd 0 0.833333333333

.csparam clock_ghz = {clock_ghz}
.csparam period = {period}

.control
if clock_ghz > 0
  * Swing at rate: QP at the ends of the hold phases of cycles 4, 5 and 6,
  * just before the clock opens again. Cycles 0 to 3 are the start. At
  * 10 GHz the held levels came within 1% of those of a sixteen-cycle run
  * from the end of cycle 2 on. Both swings are judged.
  let cycles = 7
  let step = period / 100
  let held_0_at = period / 2 + (cycles - 2) * period
  let held_1_at = period / 2 + (cycles - 1) * period
  let held_2_at = period / 2 + cycles * period

  * One step past the last reading, since a find at the very last time
  * point can fall out of the run by rounding
  let stop = held_2_at + step
  tran $&step $&stop 0 $&step
  meas tran supply find v(vdd) at=0
  meas tran held_0 find v(qp) at=$&held_0_at
  meas tran held_1 find v(qp) at=$&held_1_at
  meas tran held_2 find v(qp) at=$&held_2_at
  let vsw = supply / 3
  let swing_0 = 100 * abs(held_1 - held_0) / vsw
  let swing_1 = 100 * abs(held_2 - held_1) / vsw
  echo "swing_pct_of_vsw = $&swing_0"
  echo "swing_pct_of_vsw = $&swing_1"
else
  * Static levels, each averaged over the end of its phase: track from 0.3
  * to 0.45 of a period after the clock opens, and hold from 0.85 to 0.95,
  * after the data has flipped at 0.75
  let stop = period / 2 + 2 * period
  let step = 10p
  tran $&step $&stop 0 $&step
  let track_0_from = period / 2 + 0.3 * period
  let track_0_to = period / 2 + 0.45 * period
  let hold_0_from = period / 2 + 0.85 * period
  let hold_0_to = period / 2 + 0.95 * period
  let track_1_from = track_0_from + period
  let track_1_to = track_0_to + period
  let hold_1_from = hold_0_from + period
  let hold_1_to = hold_0_to + period

  * R_L from the bench resistor. The VBNL replica is half a latch and
  * carries I_T / 2 through its two loads in series, so twice its current
  * is the drop from VDD to REPL over R_L, and each current row is
  * 100 I(Vlatch) R_L / (VDD - V(REPL)).
  meas tran supply find v(vdd) at=0
  meas tran resistor_current find i(vresistor) at=0
  let vsw = supply / 3
  let resistance = (supply / 6) / resistor_current
  let replica_drop = supply - v(xbias.repl)

  meas tran track_0_current avg i(vlatch) from=$&track_0_from to=$&track_0_to
  meas tran track_0_replica avg replica_drop from=$&track_0_from to=$&track_0_to
  meas tran track_0_tail avg v(xlatch.tail) from=$&track_0_from to=$&track_0_to
  meas tran track_0_p avg v(qp) from=$&track_0_from to=$&track_0_to
  meas tran track_0_n avg v(qn) from=$&track_0_from to=$&track_0_to
  meas tran hold_0_current avg i(vlatch) from=$&hold_0_from to=$&hold_0_to
  meas tran hold_0_replica avg replica_drop from=$&hold_0_from to=$&hold_0_to
  meas tran hold_0_tail avg v(xlatch.tail) from=$&hold_0_from to=$&hold_0_to
  meas tran hold_0_p avg v(qp) from=$&hold_0_from to=$&hold_0_to
  meas tran hold_0_n avg v(qn) from=$&hold_0_from to=$&hold_0_to
  meas tran track_1_current avg i(vlatch) from=$&track_1_from to=$&track_1_to
  meas tran track_1_replica avg replica_drop from=$&track_1_from to=$&track_1_to
  meas tran track_1_tail avg v(xlatch.tail) from=$&track_1_from to=$&track_1_to
  meas tran track_1_p avg v(qp) from=$&track_1_from to=$&track_1_to
  meas tran track_1_n avg v(qn) from=$&track_1_from to=$&track_1_to
  meas tran hold_1_current avg i(vlatch) from=$&hold_1_from to=$&hold_1_to
  meas tran hold_1_replica avg replica_drop from=$&hold_1_from to=$&hold_1_to
  meas tran hold_1_tail avg v(xlatch.tail) from=$&hold_1_from to=$&hold_1_to
  meas tran hold_1_p avg v(qp) from=$&hold_1_from to=$&hold_1_to
  meas tran hold_1_n avg v(qn) from=$&hold_1_from to=$&hold_1_to

  * Tail current as a share of twice the replica's. The latch's supply
  * current is its tail current, since its loads are all that VDD feeds.
  let track_0_pct = 100 * track_0_current * resistance / track_0_replica
  let track_1_pct = 100 * track_1_current * resistance / track_1_replica
  let hold_0_pct = 100 * hold_0_current * resistance / hold_0_replica
  let hold_1_pct = 100 * hold_1_current * resistance / hold_1_replica
  let track_0_vds = 1000 * track_0_tail
  let track_1_vds = 1000 * track_1_tail
  let hold_0_vds = 1000 * hold_0_tail
  let hold_1_vds = 1000 * hold_1_tail

  * QP is high in cycle 0 and low in cycle 1, in track and in hold alike
  let track_swing_p = 100 * (track_0_p - track_1_p) / vsw
  let track_swing_n = 100 * (track_1_n - track_0_n) / vsw
  let hold_swing_p = 100 * (hold_0_p - hold_1_p) / vsw
  let hold_swing_n = 100 * (hold_1_n - hold_0_n) / vsw

  * Each state and output is printed under the row's name, so all are judged
  echo "track_current_pct_of_replica = $&track_0_pct"
  echo "track_current_pct_of_replica = $&track_1_pct"
  echo "hold_current_pct_of_replica = $&hold_0_pct"
  echo "hold_current_pct_of_replica = $&hold_1_pct"
  echo "track_tail_vds_mv = $&track_0_vds"
  echo "track_tail_vds_mv = $&track_1_vds"
  echo "hold_tail_vds_mv = $&hold_0_vds"
  echo "hold_tail_vds_mv = $&hold_1_vds"
  echo "track_swing_pct_of_vsw = $&track_swing_p"
  echo "track_swing_pct_of_vsw = $&track_swing_n"
  echo "hold_swing_pct_of_vsw = $&hold_swing_p"
  echo "hold_swing_pct_of_vsw = $&hold_swing_n"
end
.endc

.end
