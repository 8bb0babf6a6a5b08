* Ports of bislice_lane3 in an order of their own, for the deck's port mapping
.subckt bislice_lane3 VSS Q[2] D[0] VDD Q[0] D[2] Q[1] D[1]
R1 VDD VSS 1meg
.ends
