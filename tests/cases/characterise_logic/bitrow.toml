name = "bislice"

[library]
cells = ["bislice_cmlbuf_1", "bislice_bias", "bislice_cmos2cml_1", "bislice_cml2cmos_1", "bislice_bitrow"]

[[cell]]
name = "bislice_bitrow"
ports = "A Y VBN VDD VSS"
fixture = """
xbias VBN bias_vbnl bias_vdd VSS bislice_bias
"""
