# ----------------------------------------------------------------------------
# layout.tcl  Routed climb_ctrl as a small PNG
# ----------------------------------------------------------------------------
# usage: openroad -no_init -exit flow/layout.tcl, env CLIMB_ODB and CLIMB_PNG
read_db $::env(CLIMB_ODB)
gui::show {
    gui::fit
    gui::set_display_controls "*" visible false
    gui::set_display_controls "Layers/*" visible true
    gui::set_display_controls "Nets/*" visible true
    gui::set_display_controls "Nets/Power" visible false
    gui::set_display_controls "Nets/Ground" visible false
    gui::set_display_controls "Instances/*" visible true
    gui::set_display_controls "Shape Types/*" visible true
    gui::set_display_controls "Misc/Instances/*" visible false
    gui::set_display_controls "Misc/Scale bar" visible true
    save_image -width 400 $::env(CLIMB_PNG)
    gui::hide
} false
