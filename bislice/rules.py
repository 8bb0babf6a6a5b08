# Kit design rules that the generators draw to, in um (SG13G2 layout rules)
CONT = 0.16
POLY_OVER_CONT = 0.07
ACTIV_OVER_CONT = 0.07
METAL1_OVER_CONT = 0.05
VIA = 0.19
METAL_OVER_VIA = 0.05
GATE_ENDCAP = 0.18
# a lone pad must meet the minimum metal area of 0.144 um2 (M2.d and up)
LONE_PAD = 0.39
# a via's square pad, and a gate contact's pad stretched along x to meet the
# Metal1 area rule of 0.09 um2
VIA_PAD = VIA + 2 * METAL_OVER_VIA
GATE_VIA_PAD = (0.34, VIA_PAD)
