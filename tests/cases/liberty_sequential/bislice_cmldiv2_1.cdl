* Port line of the divider's circuit description, for the model generator's tests
.SUBCKT bislice_cmldiv2_1 CKP CKN QP QN VBNL VDD VSS
*.PININFO CKP:I CKN:I QP:O QN:O VBNL:I VDD:B VSS:B
.ENDS
