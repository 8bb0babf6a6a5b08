# The lane's rails alternate every 7.56 um and the cell rows' every 3.78 um,
# so no row may abut it. The halo clears its NWell, which reaches 0.24 um
# past its sides and 0.39 um above, and its Metal5 straps, 0.6 um past its
# lower and upper edges (design review, finding K2).
cut_rows -halo_width_x 4.8 -halo_width_y 3.78
