.subckt bislice_tap VDD VSS
.ends
