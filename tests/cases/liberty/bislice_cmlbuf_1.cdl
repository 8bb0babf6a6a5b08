* Port line of the buffer's circuit description, for the model generator's tests
.SUBCKT bislice_cmlbuf_1 INP INN OUTP OUTN VBN VDD VSS
*.PININFO INP:I INN:I OUTP:O OUTN:O VBN:I VDD:B VSS:B
.ENDS
