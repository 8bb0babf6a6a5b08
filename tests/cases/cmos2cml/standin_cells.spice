* Stand-in cells for the cmos2cml bench
* The converter follows A through an RC whose resistor is rise_r while A
* is above the node and fall_r while it is below, so the two edges have
* delays of their own. Its outputs are the buffer stand-in's: ideal loads
* and a tanh pair whose tail carries VBN / 1.5 kOhm, so VBN = VDD / 3 gives
* a swing of VSW. sense = -1 crosses the outputs and tail scales the current.
.subckt bislice_cmos2cml_1 A OUTP OUTN VBN VDD VSS
Bfollow VSS X I = (v(A, VSS) - v(X, VSS)) / (v(A, VSS) > v(X, VSS) ? {rise_r} : {fall_r})
Cfollow X VSS 10f
Rleak X VSS 1g
Rload_p VDD OUTP 1.5k
Rload_n VDD OUTN 1.5k
Cout_p OUTP VSS 10f
Cout_n OUTN VSS 10f
Bpair_p OUTN VSS I = v(VBN, VSS) / 3k * (1 + {sense} * tanh((v(X, VSS) - v(VDD, VSS) / 2) / 0.05))
Bpair_n OUTP VSS I = v(VBN, VSS) / 3k * (1 - {sense} * tanh((v(X, VSS) - v(VDD, VSS) / 2) / 0.05))
.ends bislice_cmos2cml_1

.subckt bislice_cmlbuf_1 INP INN OUTP OUTN VBN VDD VSS
Rload_p VDD OUTP 1.5k
Rload_n VDD OUTN 1.5k
Cin_p INP VSS 5f
Cin_n INN VSS 5f
Bpair_p OUTN VSS I = v(VBN, VSS) / 3k * (1 + tanh(v(INP, INN) / 0.1))
Bpair_n OUTP VSS I = v(VBN, VSS) / 3k * (1 - tanh(v(INP, INN) / 0.1))
.ends bislice_cmlbuf_1

.subckt bislice_bias VBN VBNL VDD VSS
Evbn VBN VSS VDD VSS {tail / 3}
Evbnl VBNL VSS VDD VSS 0.333333333333
.ends bislice_bias
