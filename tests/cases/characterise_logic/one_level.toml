name = "bislice"

[library]
cells = ["bislice_cmos2cml_1"]

# A CMOS input with a single level instead of a low and a high
[[cell]]
name = "bislice_cmos2cml_1"
ports = "A OUTP OUTN VBN VDD VSS"
levels = {A = ["vdd"]}
