* bislice_cmldiv2_1: the schematic in the spice dialect, written by bislice.schematic, standing for an extracted netlist in the characteriser's tests
.SUBCKT bislice_cmldiv2_1 CKP CKN QP QN VBNL VDD VSS
Xmaster_track_p MN QN MASTER_TRACK VSS sg13_lv_nmos w=5u l=0.13u ng=2
Xmaster_track_n MP QP MASTER_TRACK VSS sg13_lv_nmos w=5u l=0.13u ng=2
Xmaster_hold_p MN MP MASTER_HOLD VSS sg13_lv_nmos w=6u l=0.13u ng=2
Xmaster_hold_n MP MN MASTER_HOLD VSS sg13_lv_nmos w=6u l=0.13u ng=2
Xmaster_clock_p MASTER_TRACK CKN MASTER_TAIL VSS sg13_lv_nmos w=6u l=0.13u ng=2
Xmaster_clock_n MASTER_HOLD CKP MASTER_TAIL VSS sg13_lv_nmos w=6u l=0.13u ng=2
Xmaster_tail_a MASTER_TAIL VBNL VSS VSS sg13_lv_nmos w=6u l=0.26u ng=3
Xmaster_tail_b MASTER_TAIL VBNL VSS VSS sg13_lv_nmos w=6u l=0.26u ng=3
Xmaster_load_p VDD MP VDD rppd w=0.5u l=2.65u
Xmaster_load_n VDD MN VDD rppd w=0.5u l=2.65u
Xslave_track_p QN MP SLAVE_TRACK VSS sg13_lv_nmos w=5u l=0.13u ng=2
Xslave_track_n QP MN SLAVE_TRACK VSS sg13_lv_nmos w=5u l=0.13u ng=2
Xslave_hold_p QN QP SLAVE_HOLD VSS sg13_lv_nmos w=6u l=0.13u ng=2
Xslave_hold_n QP QN SLAVE_HOLD VSS sg13_lv_nmos w=6u l=0.13u ng=2
Xslave_clock_p SLAVE_TRACK CKP SLAVE_TAIL VSS sg13_lv_nmos w=6u l=0.13u ng=2
Xslave_clock_n SLAVE_HOLD CKN SLAVE_TAIL VSS sg13_lv_nmos w=6u l=0.13u ng=2
Xslave_tail_a SLAVE_TAIL VBNL VSS VSS sg13_lv_nmos w=6u l=0.26u ng=3
Xslave_tail_b SLAVE_TAIL VBNL VSS VSS sg13_lv_nmos w=6u l=0.26u ng=3
Xslave_load_p VDD QP VDD rppd w=0.5u l=2.65u
Xslave_load_n VDD QN VDD rppd w=0.5u l=2.65u
.ENDS
