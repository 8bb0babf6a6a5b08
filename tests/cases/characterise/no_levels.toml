name = "bislice"

[library]
cells = ["bislice_cmlbuf_1"]

[[cell]]
name = "bislice_cmlbuf_1"
legal = "INP ^ INN"
