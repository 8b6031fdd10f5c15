# Before detailed routing (reg4: PRE_DETAIL_ROUTE_TCL; allcells: flow.tcl): take the power grid's via stacks off cells that have their own wiring there.
#
# The power grid is made in the floorplan, before any cell is placed: its via stacks from the
# Metal1 followpins up to the Metal4 straps (Via1..Via3 with Metal2/Metal3 landing pads) stand
# on the rails wherever a strap crosses a row. Kit cells keep Metal2 and above off their rails;
# ours do not (sec_ckmux2_1 runs Metal2 nets over both rails, the flip-flops have a Metal2 VSS
# strap and Metal3 tracks over the middle rail). A stack on such a cell shorts its nets to the
# supply (seen: three unlabelled pins of sec_ckmux2_1 in LVS) or breaks spacing rules (seen:
# M2.a/M2.b/V1.b/V2.a/V2.b next to the flip-flops), and neither the placer nor the router
# looks at it. So, with placement final, every PDN via or landing pad that comes within SPACE
# of a cell's own shape on one of its layers (Metal1 excepted: there it meets the rail, the same
# net) is removed with its whole stack; the followpin stays and is fed by the stacks outside the
# cell. Then every followpin must still have a via.
set block [ord::get_db_block]
set SPACE [ord::microns_to_dbu 0.25]
proc shape_boxes {inst} {
  # {layer x0 y0 x1 y1} of the instance's pin and obstruction shapes above Metal1, placed
  set m [$inst getMaster]
  set w [$m getWidth]
  set h [$m getHeight]
  set bb [$inst getBBox]
  set ox [$bb xMin]
  set oy [$bb yMin]
  set o [$inst getOrient]
  set fx [expr {$o eq "MY" || $o eq "R180"}]
  set fy [expr {$o eq "MX" || $o eq "R180"}]
  set out {}
  set boxes [$m getObstructions]
  foreach mt [$m getMTerms] { foreach mp [$mt getMPins] { lappend boxes {*}[$mp getGeometry] } }
  foreach b $boxes {
    set l [$b getTechLayer]
    if {$l eq "NULL" || $l eq "" || [$l getName] eq "Metal1"} continue
    set x0 [$b xMin]; set x1 [$b xMax]; set y0 [$b yMin]; set y1 [$b yMax]
    if {$fx} { lassign [list [expr {$w - $x1}] [expr {$w - $x0}]] x0 x1 }
    if {$fy} { lassign [list [expr {$h - $y1}] [expr {$h - $y0}]] y0 y1 }
    lappend out [list [$l getName] [expr {$x0 + $ox}] [expr {$y0 + $oy}] [expr {$x1 + $ox}] [expr {$y1 + $oy}]]
  }
  return $out
}
# the shapes by layer and by bucket of BIN dbu in y (a via looks only at the buckets it reaches)
set BIN [ord::microns_to_dbu 2.0]
array set shapes {}
foreach inst [$block getInsts] {
  if {![[$inst getMaster] isCore] || ![$inst isPlaced]} continue
  foreach s [shape_boxes $inst] {
    lassign $s l x0 y0 x1 y1
    for {set k [expr {$y0 / $BIN}]} {$k <= $y1 / $BIN} {incr k} { lappend shapes($l,$k) [list $x0 $y0 $x1 $y1] }
  }
}
set removed 0
foreach netname {VDD VSS} {
  set net [$block findNet $netname]
  foreach sw [$net getSWires] {
    foreach sb [$sw getWires] {
      if {![$sb isVia]} continue
      set v [$sb getBlockVia]
      if {$v eq "NULL" || $v eq ""} continue
      set layers {}
      foreach b [$v getBoxes] { lappend layers [[$b getTechLayer] getName] }
      set vx0 [expr {[$sb xMin] - $SPACE}]; set vx1 [expr {[$sb xMax] + $SPACE}]
      set vy0 [expr {[$sb yMin] - $SPACE}]; set vy1 [expr {[$sb yMax] + $SPACE}]
      set hit 0
      foreach l [lsort -unique $layers] {
        if {$l eq "Metal1"} continue
        for {set k [expr {$vy0 / $BIN}]} {$k <= $vy1 / $BIN && !$hit} {incr k} {
          if {![info exists shapes($l,$k)]} continue
          foreach s $shapes($l,$k) {
            lassign $s x0 y0 x1 y1
            if {$x0 < $vx1 && $vx0 < $x1 && $y0 < $vy1 && $vy0 < $y1} { set hit 1; break }
          }
        }
        if {$hit} break
      }
      if {$hit} {
        # the whole stack at this spot: every via of the net at the same centre
        lappend doomed [list $netname [expr {([$sb xMin] + [$sb xMax]) / 2}] [expr {([$sb yMin] + [$sb yMax]) / 2}]]
      }
    }
  }
}
if {[info exists doomed]} {
  set doomed [lsort -unique $doomed]
  foreach netname {VDD VSS} {
    set net [$block findNet $netname]
    foreach sw [$net getSWires] {
      foreach sb [$sw getWires] {
        # the stack's vias and its Metal2/Metal3 landing pads (the straps and followpins stay)
        if {![$sb isVia] && [lsearch -exact {Metal2 Metal3} [[$sb getTechLayer] getName]] < 0} continue
        set c [list $netname [expr {([$sb xMin] + [$sb xMax]) / 2}] [expr {([$sb yMin] + [$sb yMax]) / 2}]]
        if {[lsearch -exact $doomed $c] >= 0} { odb::dbSBox_destroy $sb; incr removed }
      }
    }
  }
  puts "PDN via stacks removed from cells with their own wiring there: [llength $doomed] ($removed vias and pads)"
}
# every Metal1 followpin keeps at least one via
foreach netname {VDD VSS} {
  set net [$block findNet $netname]
  set rails {}
  set fed {}
  foreach sw [$net getSWires] {
    foreach sb [$sw getWires] {
      if {[$sb isVia]} {
        set v [$sb getBlockVia]
        if {[[$v getBottomLayer] getName] eq "Metal1"} { lappend fed [expr {([$sb yMin] + [$sb yMax]) / 2}] }
      } elseif {[[$sb getTechLayer] getName] eq "Metal1"} {
        lappend rails [expr {([$sb yMin] + [$sb yMax]) / 2}]
      }
    }
  }
  foreach y [lsort -unique $rails] {
    if {[lsearch -exact $fed $y] < 0} { error "$netname followpin at y=$y dbu has no via left" }
  }
}
