.subckt bislice_cmlbuf_1 INP INN OUTP OUTN VBN VDD VSS
.ends
