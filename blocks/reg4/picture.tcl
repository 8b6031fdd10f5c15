# The routed reg4 as a picture: signal routing, no power grid, no fillers; our cells highlighted
# by group (the flip-flops, the clock mux and gate, the two next-state copies).
#   openroad -no_init -no_splash -exit: ODB=... PNG=... openroad picture.tcl (OpenROAD's GUI, offscreen)
read_db $::env(ODB)
proc draw {} {
  gui::clear_highlights -1
  gui::clear_selections
  gui::fit
  gui::set_display_controls "*" visible false
  gui::set_display_controls "Layers/*" visible true
  gui::set_display_controls "Nets/*" visible true
  gui::set_display_controls "Nets/Power" visible false
  gui::set_display_controls "Nets/Ground" visible false
  gui::set_display_controls "Instances/*" visible true
  gui::set_display_controls "Instances/Physical/*" visible false
  gui::set_display_controls "Shape Types/*" visible true
  gui::set_display_controls "Misc/Instances/Names" visible true
  gui::set_display_controls "Misc/Scale bar" visible true
  gui::set_display_controls "Misc/Highlight selected" visible true
  select -type Inst -name "u_ff*" -highlight 0
  select -type Inst -name "u_ck*" -highlight 1
  select -type Inst -name "copy1/*" -highlight 2
  select -type Inst -name "copy2/*" -highlight 3
  gui::clear_selections
  set h [ord::dbu_to_microns [[[ord::get_db_block] getBBox] getDY]]
  save_image -resolution [expr {$h / 900.0}] $::env(PNG)
}
gui::show "draw" false
