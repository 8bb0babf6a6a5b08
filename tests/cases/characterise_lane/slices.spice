* Empty slices for the lane's include case
.subckt bislice_bias VBN VBNL VDD VSS
.ends
.subckt bislice_tap VDD VSS
.ends
.subckt bislice_cmos2cml_1 A OUTP OUTN VBN VDD VSS
.ends
.subckt bislice_cmlbuf_1 INP INN OUTP OUTN VBN VDD VSS
.ends
.subckt bislice_cml2cmos_1 INP INN Y VBN VDD VSS
.ends
