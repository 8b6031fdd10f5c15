# Grader test input: Lab 1, a cell 125 sites (60 um) wide: rails, boundary and the pin labels only.
drc off
snap internal
load sec_tglat_1 -silent
edit
box values 0um -0.220um 60um 0.220um
paint metal1
label VSS c metal1
port make 1
box values 0um 3.56um 60um 4.0um
paint metal1
label VDD c metal1
port make 2
box values 0um 0um 60um 3.78um
property FIXED_BBOX [box values]
