* case_load, extracted
.subckt case_load IN OUT VDD VSS
R1 IN OUT 1k
.ends case_load
