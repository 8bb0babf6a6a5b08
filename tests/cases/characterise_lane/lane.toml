[library]
cells = ["bislice_cmlbuf_1", "bislice_bias", "bislice_cmos2cml_1", "bislice_cml2cmos_1", "bislice_tap", "bislice_lane3"]

[[cell]]
name = "bislice_lane3"
ports = "D[0] D[1] D[2] Q[0] Q[1] Q[2] VDD VSS"
