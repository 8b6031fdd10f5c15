# Before detailed placement (reg4: PRE_DETAIL_PLACE_TCL; allcells: flow.tcl): put our double-height cells on rows whose rails match, and fix them there.
#
# sec_wpff*/sec_tsff* span two rows with VSS at the bottom and the top and VDD in the middle, so
# their lower row must be an R0 (N) row: kit cells in R0 have VSS at the bottom. OpenROAD 26Q2's
# detailed placement snaps a multi-row cell to the nearest row of either parity without looking
# at the rails (seen here: all four flip-flops on FS rows, their middle VDD rail on a VSS
# followpin, a short). So before detailed placement each multi-row cell is moved from its global
# placement to the nearest R0 row (and site) where it overlaps no other cell moved here, and
# fixed (odb status FIRM); detailed placement then legalizes the single-row cells around them.
set block [ord::get_db_block]
set rows [$block getRows]
set row_h [[[lindex $rows 0] getSite] getHeight]
set site_w [[[lindex $rows 0] getSite] getWidth]
set r0_rows {}
foreach row $rows {
  if {[$row getOrient] eq "R0"} {
    set bb [$row getBBox]
    lappend r0_rows [list [$bb yMin] [$bb xMin] [$bb xMax]]
  }
}
set row_ys [lsort -integer -unique [lmap r $rows {[$r getBBox] yMin}]]
set top_y [expr {[lindex $row_ys end] + $row_h}]
set placed {}
set n 0
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if {[$m getHeight] != 2 * $row_h} continue
  lassign [$inst getLocation] x y
  set w [$m getWidth]
  set best {}
  set by_distance [lsort -integer -index 0 [lmap r $r0_rows {list [expr {abs([lindex $r 0] - $y)}] {*}$r}]]
  foreach r $by_distance {
    lassign $r _ ry rx0 rx1
    if {$ry + 2 * $row_h > $top_y} continue
    set nx [expr {$rx0 + round(double($x - $rx0) / $site_w) * $site_w}]
    set nx [expr {max($rx0, min($nx, $rx1 - $w))}]
    set clash 0
    foreach p $placed {
      lassign $p px py pw
      if {$nx < $px + $pw && $px < $nx + $w && $ry < $py + 2 * $row_h && $py < $ry + 2 * $row_h} {
        set clash 1
        break
      }
    }
    if {!$clash} { set best [list $nx $ry]; break }
  }
  if {$best eq {}} { error "no R0 row pair free for [$inst getName]" }
  lassign $best nx ny
  $inst setOrient R0
  $inst setLocation $nx $ny
  $inst setPlacementStatus "FIRM"
  lappend placed [list $nx $ny $w]
  puts "double-height: [$inst getName] ([$m getName]) from ($x $y) to ($nx $ny) R0, fixed"
  incr n
}
puts "double-height cells placed on R0 rows: $n"

