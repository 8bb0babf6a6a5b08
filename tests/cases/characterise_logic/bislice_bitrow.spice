.subckt bislice_bitrow A Y VBN VDD VSS
.ends
