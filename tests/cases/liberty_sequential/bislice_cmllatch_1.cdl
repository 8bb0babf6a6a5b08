* Port line of the latch's circuit description, for the model generator's tests
.SUBCKT bislice_cmllatch_1 DP DN CKP CKN QP QN VBNL VDD VSS
*.PININFO DP:I DN:I CKP:I CKN:I QP:O QN:O VBNL:I VDD:B VSS:B
.ENDS
