# Routing tracks on the template's grids. Metal2 and Metal4 run upright on
# the width grid, offset by half a pitch so that a track passes through the
# centre of every macro pin stub (template, pin_tracks). Metal1, Metal3 and
# Metal5 run across on the row grid of 0.42 um, on which the template puts
# its signal tracks. The platform's own file has Metal2 on 0.42 um, which
# misses both the technology LEF's pitch and the macro's pins.
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42

# Top metals as the platform has them
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
