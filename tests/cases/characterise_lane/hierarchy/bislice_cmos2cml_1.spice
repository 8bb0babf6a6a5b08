.subckt bislice_cmos2cml_1 A OUTP OUTN VBN VDD VSS
.ends
