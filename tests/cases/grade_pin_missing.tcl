# Grader test input: Lab 1, pin GATE missing: rails and pin bars only.
drc off
snap internal
load sec_tglat_1 -silent
edit
box values 0um -0.220um 7.20um 0.220um
paint metal1
box values 0um 3.56um 7.20um 4.0um
paint metal1
box values 0um -0.220um 7.20um 0.220um
label VSS c metal1
port make 1
port class inout
port use ground
box values 0um 3.56um 7.20um 4.0um
label VDD c metal1
port make 2
port class inout
port use power
box values 0.855um 1.115um 1.065um 1.825um
paint metal1
label D c metal1
port make 3
port class input
port use signal
box values 2.295um 1.115um 2.505um 1.825um
paint metal1
label Q c metal1
port make 4
port class input
port use signal
box values 0um 0um 7.20um 3.78um
property FIXED_BBOX [box values]
gds write my_cell.gds
quit -noprompt
