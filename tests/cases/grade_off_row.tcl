# Grader test input: Lab 1, height 4.20 um: drawn off the 3.78 um row height.
drc off
snap internal
load sec_tglat_1 -silent
edit
box values 0um -0.220um 7.20um 0.220um
paint metal1
box values 0um 3.98um 7.20um 4.42um
paint metal1
box values 0um -0.220um 7.20um 0.220um
label VSS c metal1
port make 1
port class inout
port use ground
box values 0um 3.98um 7.20um 4.42um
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
label GATE c metal1
port make 4
port class input
port use signal
box values 3.735um 1.115um 3.945um 1.825um
paint metal1
label Q c metal1
port make 5
port class input
port use signal
box values 0um 0um 7.20um 4.20um
property FIXED_BBOX [box values]
gds write my_cell.gds
quit -noprompt
