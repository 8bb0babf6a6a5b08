* bislice_lane3 without its Q[2] port
.subckt bislice_lane3 D[0] D[1] D[2] Q[0] Q[1] Q[3] VDD VSS
R1 VDD VSS 1meg
.ends
