[library]
cells = ["bislice_cmlbuf_1", "bislice_bias", "bislice_cmos2cml_1", "bislice_cml2cmos_1", "bislice_tap", "bislice_lane3"]

# A fixture with a bias slice on its own supply, which the lane must not take
[[cell]]
name = "bislice_lane3"
ports = "D[0] D[1] D[2] Q[0] Q[1] Q[2] VDD VSS"
fixture = """
xbias VBN bias_vbnl bias_vdd VSS bislice_bias
vbias_supply bias_vdd 0 {vdd}
"""
