* bislice_cmlbuf_1
* The buffer with one tail device longer than drawn, which LVS must not match.
.SUBCKT bislice_cmlbuf_1 INP INN OUTP OUTN VBN VDD VSS
*.PININFO INP:I INN:I OUTP:O OUTN:O VBN:I VDD:B VSS:B
Mpair_p OUTN INP TAIL VSS sg13_lv_nmos w=6u l=0.13u ng=2
Mpair_n OUTP INN TAIL VSS sg13_lv_nmos w=6u l=0.13u ng=2
Mtail_a TAIL VBN VSS VSS sg13_lv_nmos w=6u l=0.3u ng=3
Mtail_b TAIL VBN VSS VSS sg13_lv_nmos w=6u l=0.26u ng=3
Rload_p VDD OUTP VDD rppd w=0.5u l=2.65u
Rload_n VDD OUTN VDD rppd w=0.5u l=2.65u
.ENDS
