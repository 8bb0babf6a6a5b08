* a lane extracted with its hierarchy, its slices in files of their own
.SUBCKT bislice_lane3 D[0] D[1] D[2] Q[0] Q[1] Q[2] VDD VSS
Xbias VBN VBNL VDD VSS bislice_bias
Xtap VDD VSS bislice_tap
Xbit0_convert_in D[0] BIT0_P0 BIT0_N0 VBN VDD VSS bislice_cmos2cml_1
Xbit0_buffer_1 BIT0_P0 BIT0_N0 BIT0_P1 BIT0_N1 VBN VDD VSS bislice_cmlbuf_1
Xbit0_buffer_2 BIT0_P1 BIT0_N1 BIT0_P2 BIT0_N2 VBN VDD VSS
+ bislice_cmlbuf_1
Xbit0_buffer_3 BIT0_P2 BIT0_N2 BIT0_P3 BIT0_N3 VBN VDD VSS bislice_cmlbuf_1
Xbit0_convert_out BIT0_P3 BIT0_N3 Q[0] VBN VDD VSS bislice_cml2cmos_1
Xbit1_convert_in D[1] BIT1_P0 BIT1_N0 VBN VDD VSS bislice_cmos2cml_1
Xbit1_buffer_1 BIT1_P0 BIT1_N0 BIT1_P1 BIT1_N1 VBN VDD VSS bislice_cmlbuf_1
Xbit1_buffer_2 BIT1_P1 BIT1_N1 BIT1_P2 BIT1_N2 VBN VDD VSS bislice_cmlbuf_1
Xbit1_buffer_3 BIT1_P2 BIT1_N2 BIT1_P3 BIT1_N3 VBN VDD VSS bislice_cmlbuf_1
Xbit1_convert_out BIT1_P3 BIT1_N3 Q[1] VBN VDD VSS bislice_cml2cmos_1
Xbit2_convert_in D[2] BIT2_P0 BIT2_N0 VBN VDD VSS bislice_cmos2cml_1
Xbit2_buffer_1 BIT2_P0 BIT2_N0 BIT2_P1 BIT2_N1 VBN VDD VSS bislice_cmlbuf_1
Xbit2_buffer_2 BIT2_P1 BIT2_N1 BIT2_P2 BIT2_N2 VBN VDD VSS bislice_cmlbuf_1
Xbit2_buffer_3 BIT2_P2 BIT2_N2 BIT2_P3 BIT2_N3 VBN VDD VSS bislice_cmlbuf_1
Xbit2_convert_out BIT2_P3 BIT2_N3 Q[2] VBN VDD VSS bislice_cml2cmos_1
Xpad VSS VDD sg13_lv_nmos w=1u l=0.13u
.ENDS
