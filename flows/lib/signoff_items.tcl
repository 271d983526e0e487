# ============================================================
# signoff_items.tcl  Failed arcs items of signoff's report
# ============================================================

package require json

# Report of a `signoff run`, as a dict
proc read_signoff_report {path} {
  set handle [open $path]
  set text [read $handle]
  close $handle
  return [json::json2dict $text]
}

# Table of an item's kind (delay or slew) and output edge
proc table_of {kind edge} {
  switch -- $kind {
    delay   { return cell_$edge }
    slew    { return ${edge}_transition }
    default { error "unknown kind of arcs item: $kind" }
  }
}

# Seconds or farads from a number and signoff's unit
proc scaled {value unit} {
  set scale [dict create ps 1e-12 ns 1e-9 fF 1e-15 pF 1e-12]
  if {![dict exists $scale $unit]} { error "unknown unit $unit" }
  return [expr {$value * [dict get $scale $unit]}]
}

# Failed arcs items of tables that drive `pin` of `cell` at `corner`, at a
# grid point or between points and under any `when`: {name from table slew
# load table_ps ngspice_ps} each, slew and load in seconds and farads. An
# item whose text gives no slew and load fails.
proc failed_items_driving {report cell corner pin} {
  set items {}
  foreach item [dict get $report checks arcs items] {
    if {[dict get $item status] ne "fail"} continue
    set name [dict get $item name]
    set pattern "^$cell/$corner/(delay|slew)/(\[A-Za-z_0-9\]+)-${pin}(@\[^/\]*)?/(rise|fall)(/between)?$"
    if {![regexp $pattern $name -> kind from when edge]} continue
    set text [dict get $item text]
    if {![regexp {at slew ([0-9.e+-]+) (ps|ns)[^,;]*, load ([0-9.e+-]+) (fF|pF)} $text -> slew slew_unit load load_unit]} {
      error "cannot read the slew and load of $name: $text"
    }
    lappend items [list $name $from [table_of $kind $edge] [scaled $slew $slew_unit] [scaled $load $load_unit] \
                        [dict get $item table_ps] [lindex [dict get $item ngspice_ps] 0]]
  }
  return $items
}
