# ============================================================
# driver_floor.tcl  Floors of a cell's active drivers
# ============================================================
# usage: cupring flows/driver_floor.tcl CELL INST ?CORNER?
# Runs the first driver deck of every arc whose input has an active mode
# and prints the slew of each edge with no capacitor. Not run in CI.

if {$argc < 2} { error "usage: cupring flows/driver_floor.tcl CELL INST ?CORNER?" }
lassign $argv cell inst
set corner [expr {$argc > 2 ? [lindex $argv 2] : "tt"}]

read_configuration config/configure.tcl
read_cell          $cell $inst
annotate_cell -cell $cell
set floors [driver_floors -corner $corner -cell $cell]
if {[dict size $floors] == 0} { error "$cell has no input with an active driver mode" }
dict for {pin edges} $floors {
  puts [format "%s %s at %s: floor %.2f ps rise, %.2f ps fall" $cell $pin $corner \
            [expr {[dict get $edges rise] * 1e12}] [expr {[dict get $edges fall] * 1e12}]]
}
