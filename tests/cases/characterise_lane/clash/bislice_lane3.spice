* A lane with a port D0 beside D[0], which would share a node in a deck
.SUBCKT bislice_lane3 D[0] D0 D[1] D[2] Q[0] Q[1] Q[2] VDD VSS
.ENDS
