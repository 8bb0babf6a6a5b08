* bislice_cmllatch_1: the schematic in the spice dialect, written by bislice.schematic, standing for an extracted netlist in the characteriser's tests
.SUBCKT bislice_cmllatch_1 DP DN CKP CKN QP QN VBNL VDD VSS
Xtrack_p QN DP TRACK VSS sg13_lv_nmos w=5u l=0.13u ng=2
Xtrack_n QP DN TRACK VSS sg13_lv_nmos w=5u l=0.13u ng=2
Xhold_p QN QP HOLD VSS sg13_lv_nmos w=6u l=0.13u ng=2
Xhold_n QP QN HOLD VSS sg13_lv_nmos w=6u l=0.13u ng=2
Xclock_p TRACK CKP TAIL VSS sg13_lv_nmos w=6u l=0.13u ng=2
Xclock_n HOLD CKN TAIL VSS sg13_lv_nmos w=6u l=0.13u ng=2
Xtail_a TAIL VBNL VSS VSS sg13_lv_nmos w=6u l=0.26u ng=3
Xtail_b TAIL VBNL VSS VSS sg13_lv_nmos w=6u l=0.26u ng=3
Xload_p VDD QP VDD rppd w=0.5u l=2.65u
Xload_n VDD QN VDD rppd w=0.5u l=2.65u
.ENDS
