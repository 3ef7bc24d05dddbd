# Routing tracks on the cells' grid

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

# Take the top metals' pitches from the LEF, because routing stops at Metal5
make_tracks TopMetal1
make_tracks TopMetal2
