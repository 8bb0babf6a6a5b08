.subckt bislice_bias VBN VBNL VDD VSS
.ends
