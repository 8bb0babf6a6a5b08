* The wiring reader's case with a garbled capacitor value
.subckt bislice_cmlbuf_1 INP INN OUTP OUTN VBN VDD VSS
X0 tail INN OUTP VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X5 VDD OUTN VDD rppd l=2.65u w=0.5u
Cw0 INN INP 2e-16
Cw1 OUTP VDD 3,0e-16
Cw2 VSS OUTP
+ 1.5e-16
Cw3 OUTN OUTP 0.25f
Cw4 INP VSS 4e-16
Cw5 net_0_2_37_m3 OUTP 1e-17
Rfloat0 net_0_2_37_m3 0 1e15
.ends bislice_cmlbuf_1
