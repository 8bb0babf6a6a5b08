bislice_bias: replica regulation, tail current, start-up and a 5% supply step

* The run's times are written out as numbers because the control section
* reads no parameters. The post of bench bias in signoff/bislice.toml names
* the same ramp end, step and stop, and tests/test_waveforms.py holds the
* two to each other.
.param vdd=1.2

* Supply: 1 us ramp, hold, 5% step in 100 ps
Vsupply vdd 0 PWL(0 0 1u {vdd} 1.3u {vdd} 1.3001u {1.05*vdd})
Vground vss 0 0

* Switched inputs of every buffer: INP at VDD, INN at VDD - VDD / 3
Einp inp 0 vdd 0 1
Einn inn 0 vdd 0 0.666666666667

* Clock for counting periods, first rising edge at the end of the ramp
Vclock clock 0 PULSE(0 1 1u 10p 10p 490p 1n)

Xbias vbn vbnl vdd vss bislice_bias

* Buffer whose supply current is the tail current
Vmeasured vdd vdd_measured 0
Xmeasured inp inn outp0 outn0 vbn vdd_measured vss bislice_cmlbuf_1

* VBN load of one data lane: fifteen buffer tails. The lane's VBN strap
* adds no element here, since each extracted buffer's VBN track already
* carries the strap's wire.
Xlane1 inp inn outp1 outn1 vbn vdd vss bislice_cmlbuf_1
Xlane2 inp inn outp2 outn2 vbn vdd vss bislice_cmlbuf_1
Xlane3 inp inn outp3 outn3 vbn vdd vss bislice_cmlbuf_1
Xlane4 inp inn outp4 outn4 vbn vdd vss bislice_cmlbuf_1
Xlane5 inp inn outp5 outn5 vbn vdd vss bislice_cmlbuf_1
Xlane6 inp inn outp6 outn6 vbn vdd vss bislice_cmlbuf_1
Xlane7 inp inn outp7 outn7 vbn vdd vss bislice_cmlbuf_1
Xlane8 inp inn outp8 outn8 vbn vdd vss bislice_cmlbuf_1
Xlane9 inp inn outp9 outn9 vbn vdd vss bislice_cmlbuf_1
Xlane10 inp inn outp10 outn10 vbn vdd vss bislice_cmlbuf_1
Xlane11 inp inn outp11 outn11 vbn vdd vss bislice_cmlbuf_1
Xlane12 inp inn outp12 outn12 vbn vdd vss bislice_cmlbuf_1
Xlane13 inp inn outp13 outn13 vbn vdd vss bislice_cmlbuf_1
Xlane14 inp inn outp14 outn14 vbn vdd vss bislice_cmlbuf_1
Xlane15 inp inn outp15 outn15 vbn vdd vss bislice_cmlbuf_1

* R_L at this corner: one load-sized rppd with VSW across it, hanging
* from VDD as the loads do
Xload vdd load_low vdd rppd w=0.5u l=2.65u
Vload load_low load_bottom 0
Eload load_bottom 0 vdd 0 0.666666666667

.control
* The 300 ns hold and the 200 ns after the step reach more than a third past
* the start-up and settling limits, since the post takes each final value from
* the last quarter of its window. A largest step of 200 ps gave the figures of
* a 50 ps step within 2% in a third of the time, as the loop settles over
* nanoseconds.
tran 200p 1.5u 0 200p

* Regulation, over the last 100 ns before the step
meas tran supply avg v(vdd) from=1.2u to=1.3u
meas tran buffer_current avg i(vmeasured) from=1.2u to=1.3u
meas tran load_current avg i(vload) from=1.2u to=1.3u
meas tran replica avg v(xbias.rep) from=1.2u to=1.3u
meas tran latch_replica avg v(xbias.repl) from=1.2u to=1.3u

let swing = supply / 3
let tail_current_pct = 100 * buffer_current / load_current
let vbn_replica_drop_pct = 100 * (supply - replica) / swing
let vbnl_replica_drop_pct = 100 * (supply - latch_replica) / swing
echo "tail_current_pct = $&tail_current_pct"
echo "vbn_replica_drop_pct = $&vbn_replica_drop_pct"
echo "vbnl_replica_drop_pct = $&vbnl_replica_drop_pct"

* Waveforms for the post
set wr_singlescale
set wr_vecnames
wrdata bias_waves.txt v(vdd) v(vbn) v(vbnl) v(clock)
.endc

.end
