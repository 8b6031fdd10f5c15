# Access points of the routed block, read from the ODB that the detailed router's pin access wrote.
#   AP <master> <pin> <x> <y>                          one line per access point (master coordinates,
#                                                      one set per unique-instance pattern)
#   PATTERNS <master> <count>                          distinct pin-access patterns of a master
#   ITERM <inst> <master> <pin> <preferred APs>        every connected signal pin of every instance
read_db $::env(ODB)
set block [ord::get_db_block]
foreach ap [$block getAccessPoints] {
  set mp [$ap getMPin]
  if {$mp eq "NULL" || $mp eq ""} continue
  set pt [$ap getPoint]
  puts "AP [[$mp getMaster] getName] [[$mp getMTerm] getName] [lindex $pt 0] [lindex $pt 1]"
}
array set pats {}
foreach inst [$block getInsts] {
  set m [[$inst getMaster] getName]
  set pats($m,[$inst getPinAccessIdx]) 1
  foreach it [$inst getITerms] {
    set mt [$it getMTerm]
    if {[$mt getSigType] ne "SIGNAL"} continue
    if {[$it getNet] eq "NULL" || [$it getNet] eq ""} continue
    puts "ITERM [$inst getName] $m [$mt getName] [llength [$it getPrefAccessPoints]]"
  }
}
array set n {}
foreach k [array names pats] { set m [lindex [split $k ,] 0]; incr n($m) }
foreach m [array names n] { puts "PATTERNS $m $n($m)" }
