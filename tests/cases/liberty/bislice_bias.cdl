* Port line of the bias slice's circuit description, for the model generator's tests
.SUBCKT bislice_bias VBN VBNL VDD VSS
*.PININFO VBN:O VBNL:O VDD:B VSS:B
.ENDS
