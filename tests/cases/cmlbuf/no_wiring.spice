* The wiring reader's case without wiring capacitance
.subckt bislice_cmlbuf_1 INP INN OUTP OUTN VBN VDD VSS
X0 tail INN OUTP VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X5 VDD OUTN VDD rppd l=2.65u w=0.5u
Rfloat0 net_0_2_37_m3 0 1e15
.ends bislice_cmlbuf_1
