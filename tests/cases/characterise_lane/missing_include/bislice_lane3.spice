* A lane whose slices' file is not there
.include "slices.spice"
.SUBCKT bislice_lane3 D[0] D[1] D[2] Q[0] Q[1] Q[2] VDD VSS
Xbias VBN VBNL VDD VSS bislice_bias
.ENDS
