# Writes selection_points.txt beside this script: tclsh tests/cases/die/generate.tcl
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
lappend auto_path [file join $root wobbit]
package require wobbit::scale

set corner $::wobbit::scale::corner
set kit [::wobbit::liberty::read [::wobbit::header::kit_library $corner]]
set interfaces [dict create]
set grids [dict create]
foreach cell [::wobbit::build::gridded_cells $corner] {
    dict set interfaces $cell [::wobbit::char::interface $kit $cell]
    dict set grids $cell [::wobbit::grid::read [::wobbit::grid::path $root $corner $cell]]
}
::wobbit::spice::write_text [file join [file dirname [info script]] selection_points.txt] \
    [::wobbit::scale::selection_text $interfaces $grids]
