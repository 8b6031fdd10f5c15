# The bad-input corpus: each case is graded by `python3 -m secells.course.grade --lab LAB --submission FILE`
# (tests/test_bad_corpus.py runs it with only its output folder writable).  `exit`: 0 full marks,
# 1 graded with points lost, 2 not gradable.  `message`: words the grader's message must hold
# (for exit 2 the NOT GRADED line, else the part named by `part`).  GDS and .mag cases: written by
# make_cases.py into build/cases/bad/ (never committed).

[case.no_such_file]
file = "no_such_cell.tcl"
lab = 1
exit = 2
message = ["no_such_cell.tcl", "no such file"]

[case.empty]
file = "empty.tcl"
lab = 1
exit = 2
message = ["empty.tcl", "the file is empty"]

[case.not_tcl]
file = "not_tcl.tcl"
lab = 1
exit = 2
message = ["Magic rejected not_tcl.tcl", "missing close-brace"]

[case.wrong_name]
file = "../grade_wrong_name.tcl"
lab = 1
exit = 2
message = ["grade_wrong_name.tcl", "named sec_latch_1", "Lab 1 asks for a cell named sec_tglat_1"]

[case.truncated_gds]
file = "truncated.gds"
lab = 1
exit = 2
message = ["truncated.gds", "not a readable GDS, truncated or damaged"]

[case.two_top_cells]
file = "two_tops.gds"
lab = 1
exit = 2
message = ["two_tops.gds", "has 2 top cells (sec_scratch, sec_tglat_1)"]

[case.unknown_layers]
file = "unknown_layers.gds"
lab = 1
exit = 2
message = ["unknown_layers.gds", "layer(s) 250/0, 1000/7", "which the SG13G2 kit does not have"]

[case.missing_subcell]
file = "missing_subcell/sec_celem_1.mag"
lab = 2
exit = 2
message = ["sec_celem_1.mag", "uses subcell(s) sec_keeper_1", "not among the .mag files beside it"]

[case.loops_forever]
file = "loop.tcl"
lab = 1
exit = 2
args = ["--time-limit", "5"]
message = ["loop.tcl", "had not finished after 5 s and was stopped", "loop forever"]

[case.writes_repository]
file = "writes_repo.tcl"
lab = 1
exit = 2
message = ["writes_repo.tcl", "tried to write outside its own folder", "read-only file system"]

[case.huge_cell]
file = "huge.tcl"
lab = 1
exit = 2
message = ["huge.tcl", "60 um wide, 125 sites", "a lab cell is at most 100 sites"]

[case.mirrored]
file = "mirrored.gds"
lab = 2
exit = 1
part = "template"
message = ["drawn upside down", "VDD is labelled on the bottom rail"]

[case.stretched_outline]
file = "stretched.gds"
lab = 2
exit = 1
part = "template"
message = ["shapes lie outside the cell's prBoundary", "2.4 um further past the right edge"]
area = ["6.24 x 3.78", "the outline says 3.84 x 3.78"]
