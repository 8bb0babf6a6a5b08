* kpex_case
* A two-finger switch, its tail and its load, for the klayout-pex conversion tests.
.SUBCKT kpex_case INP OUT VBN VDD VSS
*.PININFO INP:I OUT:O VBN:I VDD:B VSS:B
Mpair OUT INP TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2
Mtail TAIL VBN VSS VSS sg13_lv_nmos w=2u l=0.26u ng=1
Rload VDD OUT VDD rppd w=0.5u l=2.65u
.ENDS
