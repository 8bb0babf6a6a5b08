* A netlist that holds another cell only
.subckt bislice_lane2 D[0] D[1] Q[0] Q[1] VDD VSS
R1 VDD VSS 1meg
.ends
