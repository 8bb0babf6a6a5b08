* Stand-in cells for the cmlbuf bench
* The buffer has ideal loads and a tanh pair whose tail carries VBN / 1.5 kOhm,
* so VBN = VDD / 3 gives a swing of VSW. The deck that includes this file
* sets three parameters. The pair switches where INP - INN equals offset,
* sense = -1 crosses the outputs, and tail = 0 leaves the buffer without
* current.
.subckt bislice_cmlbuf_1 INP INN OUTP OUTN VBN VDD VSS
Rload_p VDD OUTP 1.5k
Rload_n VDD OUTN 1.5k
Cout_p OUTP VSS 10f
Cout_n OUTN VSS 10f
Cin_p INP VSS 5f
Cin_n INN VSS 5f
Bpair_p OUTN VSS I = v(VBN, VSS) / 3k * (1 + {sense} * tanh((v(INP, INN) - {offset}) / 0.1))
Bpair_n OUTP VSS I = v(VBN, VSS) / 3k * (1 - {sense} * tanh((v(INP, INN) - {offset}) / 0.1))
.ends bislice_cmlbuf_1

.subckt bislice_bias VBN VBNL VDD VSS
Evbn VBN VSS VDD VSS {tail / 3}
Evbnl VBNL VSS VDD VSS 0.333333333333
.ends bislice_bias
