# Grader test input: Lab 1, a script that never ends (the grader's time limit stops it).
load sec_tglat_1 -silent
while {1} {}
