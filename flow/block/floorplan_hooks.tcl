# The lane's Liberty gives Q = D, so the resizer would take it for a buffer
# and remove it (design review, finding K3).
set_dont_touch [get_cells u_lane]
