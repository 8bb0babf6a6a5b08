* stand-in ports of the buffer for deck tests
.subckt bislice_cmlbuf_1 INP INN OUTP OUTN VBN VDD VSS
.ends
