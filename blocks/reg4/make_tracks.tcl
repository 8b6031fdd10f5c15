# reg4's routing tracks, on the tech LEF's grid (sg13g2_tech.lef: Metal1/3/5 horizontal pitch 0.42,
# Metal2/4 vertical pitch 0.48, offset 0; TopMetal1 vertical 3.28 offset 1.64; TopMetal2 4.0 offset 2.0).
# The ORFS platform's make_tracks.tcl lays Metal2 on 0.42 and Metal1/3 on 0.48; our cells' and the
# kit's pins are drawn for the tech LEF's grid (see /work/shared/notes/toolchain.md).
make_tracks Metal1    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal2    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal3    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal4    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks Metal5    -x_offset 0.0  -x_pitch 0.48 -y_offset 0.0  -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
