* case_cell, extracted
.subckt case_cell IN OUT VDD VSS
R1 IN OUT 1k
.ends case_cell
