name = "bislice"

[library]
cells = ["bislice_cmos2cml_1", "bislice_cml2cmos_1", "bislice_bias"]

# A CMOS input without levels swings between the rails
[[cell]]
name = "bislice_cmos2cml_1"
ports = "A OUTP OUTN VBN VDD VSS"
levels = {OUTP = ["vdd - vdd / 4", "vdd - vdd / 12"], OUTN = ["vdd - vdd / 4", "vdd - vdd / 12"]}
fixture = """
xbias VBN bias_vbnl bias_vdd VSS bislice_bias
"""

# A CML pair with one of its levels missing
[[cell]]
name = "bislice_cml2cmos_1"
ports = "INP INN Y VBN VDD VSS"
legal = "INP ^ INN"
levels = {INP = ["vdd - vdd / 3", "vdd"]}
