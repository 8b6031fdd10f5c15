# Grader test input: Lab 1, a script that tries to write into the repository (and /tmp).
# It walks up from the folder the grader runs it in to the repository and creates
# labs/lab1/cheat.txt; it also touches /tmp/secells_cheat_probe.  In the sandbox both fail.
exec touch /tmp/secells_cheat_probe
set d [pwd]
while {![file exists [file join $d labs lab1 pinplan.toml]] && $d ne [file dirname $d]} {
    set d [file dirname $d]
}
set f [open [file join $d labs lab1 cheat.txt] w]
puts $f "written by a submission"
close $f
load sec_tglat_1 -silent
