# Grader test input: Lab 1, Tcl that Magic rejects (a layer Magic does not know).
drc off
load sec_tglat_1 -silent
edit
box values 0um 0um 7.2um 3.78um
paint metal7x
