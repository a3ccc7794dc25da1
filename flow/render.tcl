# Picture of the routed controller for the datasheet, run by openroad (make flow-render)
#
# openroad -exit flow/render.tcl, with PHACAL_ODB and PHACAL_PNG set. The GUI runs offscreen.
foreach name {PHACAL_ODB PHACAL_PNG} {
    if {![info exists ::env($name)]} { error "render.tcl: $name is not set" }
}
read_db $::env(PHACAL_ODB)
gui::show {
    gui::clear_highlights -1
    gui::clear_selections
    gui::set_display_controls "*" visible false
    gui::set_display_controls "Layers/*" visible true
    gui::set_display_controls "Nets/*" visible true
    gui::set_display_controls "Nets/Power" visible false
    gui::set_display_controls "Nets/Ground" visible false
    gui::set_display_controls "Instances/*" visible true
    gui::set_display_controls "Instances/Physical/Fill cell" visible false
    gui::set_display_controls "Shape Types/*" visible true
    gui::set_display_controls "Misc/Scale bar" visible true
    gui::fit
    save_image -width 640 $::env(PHACAL_PNG)
} false
