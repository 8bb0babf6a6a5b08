* CLK pin load against a data pin at tt

* run.py writes the deck into runs/case1 with @KIT@ replaced by the kit path.
.lib @KIT@/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include @KIT@/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param supply=1.2
* Wire is taken at 0.18 fF/um, the Metal2 and Metal3 figure of the platform's
* setRC.tcl. A 20 um feed across the lane head is common to every pin, and the
* CLK net runs about 10 um further (one row pitch and a stub) to the divider
* row's converter.
.param feed=3.6f
.param riser=1.8f
.param extra=4f
.temp 25

* converter input
.subckt converter_input a front vdd vss
Xfront front a vdd vss sg13g2_inv_1
Xsecond true front vdd vss sg13g2_inv_1
.ends

Vdd vdd 0 {supply}
Vss vss 0 0
Vedge edge 0 pulse(0 {supply} 0.5n 20p 20p 0.98n 2n)
Vclock clock 0 pulse(0 {supply} 0.5n 20p 20p 0.48n 1n)
Vdata data 0 pulse(0 {supply} 1.2n 20p 20p 0.98n 2n)

* buffer driver, one input
Xshape1 a1 edge vdd vss sg13g2_buf_1
Xdrive1 pin1 a1 vdd vss sg13g2_buf_1
Cfeed1 pin1 0 {feed}
Xload1 pin1 front1 vdd vss converter_input

* buffer driver, two inputs and the riser
Xshape2 a2 edge vdd vss sg13g2_buf_1
Xdrive2 pin2 a2 vdd vss sg13g2_buf_1
Cfeed2 pin2 0 {feed}
Xload2 pin2 front2 vdd vss converter_input
Criser2 pin2 0 {riser}
Xload2b pin2 front2b vdd vss converter_input

* buffer driver, one input and the case's 4 fF
Xshape3 a3 edge vdd vss sg13g2_buf_1
Xdrive3 pin3 a3 vdd vss sg13g2_buf_1
Cfeed3 pin3 0 {feed}
Xload3 pin3 front3 vdd vss converter_input
Cextra3 pin3 0 {extra}

* register driver, one input
Xclock4 c4 clock vdd vss sg13g2_buf_1
Xdata4 d4 data vdd vss sg13g2_buf_1
Xreg4 pin4 qn4 c4 d4 vdd vdd vss sg13g2_dfrbp_1
Cfeed4 pin4 0 {feed}
Xload4 pin4 front4 vdd vss converter_input

* register driver, two inputs and the riser
Xclock5 c5 clock vdd vss sg13g2_buf_1
Xdata5 d5 data vdd vss sg13g2_buf_1
Xreg5 pin5 qn5 c5 d5 vdd vdd vss sg13g2_dfrbp_1
Cfeed5 pin5 0 {feed}
Xload5 pin5 front5 vdd vss converter_input
Criser5 pin5 0 {riser}
Xload5b pin5 front5b vdd vss converter_input

* register driver, one input and the case's 4 fF
Xclock6 c6 clock vdd vss sg13g2_buf_1
Xdata6 d6 data vdd vss sg13g2_buf_1
Xreg6 pin6 qn6 c6 d6 vdd vdd vss sg13g2_dfrbp_1
Cfeed6 pin6 0 {feed}
Xload6 pin6 front6 vdd vss converter_input
Cextra6 pin6 0 {extra}


* buffer edges in the second period
.meas tran buf1_pin_rise trig v(a1) val=0.6 rise=2 targ v(pin1) val=0.6 rise=2
.meas tran buf2_pin_rise trig v(a2) val=0.6 rise=2 targ v(pin2) val=0.6 rise=2
.meas tran buf3_pin_rise trig v(a3) val=0.6 rise=2 targ v(pin3) val=0.6 rise=2
.meas tran buf1_pin_fall trig v(a1) val=0.6 fall=1 targ v(pin1) val=0.6 fall=1
.meas tran buf2_pin_fall trig v(a2) val=0.6 fall=1 targ v(pin2) val=0.6 fall=1
.meas tran buf3_pin_fall trig v(a3) val=0.6 fall=1 targ v(pin3) val=0.6 fall=1
.meas tran buf1_front_rise trig v(a1) val=0.6 rise=2 targ v(front1) val=0.6 fall=2
.meas tran buf2_front_rise trig v(a2) val=0.6 rise=2 targ v(front2) val=0.6 fall=2
.meas tran buf3_front_rise trig v(a3) val=0.6 rise=2 targ v(front3) val=0.6 fall=2
.meas tran buf1_front_fall trig v(a1) val=0.6 fall=1 targ v(front1) val=0.6 rise=1
.meas tran buf2_front_fall trig v(a2) val=0.6 fall=1 targ v(front2) val=0.6 rise=1
.meas tran buf3_front_fall trig v(a3) val=0.6 fall=1 targ v(front3) val=0.6 rise=1
.meas tran buf1_slew_rise trig v(pin1) val=0.24 rise=2 targ v(pin1) val=0.96 rise=2
.meas tran buf2_slew_rise trig v(pin2) val=0.24 rise=2 targ v(pin2) val=0.96 rise=2

* register edges, Q rises at 1.5 ns and falls at 2.5 ns
.meas tran reg4_pin_rise trig v(c4) val=0.6 rise=2 targ v(pin4) val=0.6 rise=1
.meas tran reg5_pin_rise trig v(c5) val=0.6 rise=2 targ v(pin5) val=0.6 rise=1
.meas tran reg6_pin_rise trig v(c6) val=0.6 rise=2 targ v(pin6) val=0.6 rise=1
.meas tran reg4_pin_fall trig v(c4) val=0.6 rise=3 targ v(pin4) val=0.6 fall=1
.meas tran reg5_pin_fall trig v(c5) val=0.6 rise=3 targ v(pin5) val=0.6 fall=1
.meas tran reg6_pin_fall trig v(c6) val=0.6 rise=3 targ v(pin6) val=0.6 fall=1
.meas tran reg4_front_rise trig v(c4) val=0.6 rise=2 targ v(front4) val=0.6 fall=1
.meas tran reg5_front_rise trig v(c5) val=0.6 rise=2 targ v(front5) val=0.6 fall=1
.meas tran reg6_front_rise trig v(c6) val=0.6 rise=2 targ v(front6) val=0.6 fall=1
.meas tran reg4_front_fall trig v(c4) val=0.6 rise=3 targ v(front4) val=0.6 rise=1
.meas tran reg5_front_fall trig v(c5) val=0.6 rise=3 targ v(front5) val=0.6 rise=1
.meas tran reg6_front_fall trig v(c6) val=0.6 rise=3 targ v(front6) val=0.6 rise=1

.control
set num_threads=1
pre_osdi @KIT@/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi @KIT@/libs.tech/ngspice/osdi/psp103_nqs.osdi
tran 0.2p 2.8n
quit
.endc

.end
