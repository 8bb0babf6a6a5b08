# Kit design rules that the generators draw to, in um (SG13G2 layout rules)
CONT = 0.16
CONT_SPACE = 0.18
POLY_OVER_CONT = 0.07
METAL1_OVER_CONT = 0.05
METAL1_WIDTH = 0.16
METAL1_SPACE = 0.18
VIA = 0.19
VIA_SPACE = 0.22
METAL_OVER_VIA = 0.05
METAL_WIDTH = 0.20
METAL_SPACE = 0.21
# a lone pad must meet the minimum metal area of 0.144 um2 (M2.d and up)
LONE_PAD = 0.39
ACTIV_OVER_CONT = 0.07
GATE_ENDCAP = 0.18
