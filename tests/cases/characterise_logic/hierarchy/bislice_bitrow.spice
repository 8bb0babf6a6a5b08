* a bit row extracted with its hierarchy
.subckt bislice_bitrow A Y VBN VDD VSS
Xconvert_in A P0 N0 VBN VDD VSS bislice_cmos2cml_1
Xbuffer_1 P0 N0 P1 N1 VBN VDD VSS bislice_cmlbuf_1
Xbuffer_2 P1 N1 P2 N2 VBN VDD VSS
+ bislice_cmlbuf_1
Xbuffer_3 P2 N2 P3 N3 VBN VDD VSS bislice_cmlbuf_1
Xconvert_out P3 N3 Y VBN VDD VSS bislice_cml2cmos_1
Xpad VSS VDD sg13_lv_nmos w=1u l=0.13u
.ends
