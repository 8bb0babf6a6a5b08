# The lane sits on the width grid in x and on an even row boundary in y, so
# its VSS rail meets the cell rows' VSS at its lower edge.
place_macro -macro_name u_lane -location {42.24 56.7} -orientation R0 -exact
