# Grader test input: not Tcl (a Python function pasted into a .tcl file).
def draw_cell(name):
    return {"cell": name, "layers": [
