# ============================================================
# study_modes.tcl  Driver modes against the pwl run
# ============================================================
# usage: cupring flows/study_modes.tcl MODE... ?-corner CORNER?
# Reads the reports of flows/study.tcl for the plain (pwl) run and for
# each MODE, and writes every own entry of OUT to PAD and PAD to IN under
# the index convention as a difference from the pwl run, with the worst
# per mode and table. Not run in CI.

source [file join [file dirname [info script]] lib reports.tcl]

set corner tt
set modes {}
for {set i 0} {$i < $argc} {incr i} {
  set word [lindex $argv $i]
  if {$word eq "-corner"} { set corner [lindex $argv [incr i]] } else { lappend modes $word }
}
if {[llength $modes] == 0} { error "usage: cupring flows/study_modes.tcl MODE... ?-corner CORNER?" }
set cell   sky130_fd_io__top_gpiov2
set folder build/study/$corner
set reference [read_own_entries $folder/$cell.plain.txt index]

set path $folder/$cell.modes.txt
set handle [open $path w]
puts $handle "# Own entries of each driver mode less the pwl run, percent of the pwl run ($corner)"
foreach mode $modes {
  set differences [entry_differences $reference [read_own_entries $folder/$cell.$mode.txt index]]
  set worst {}
  foreach key [lsort -index 0 [lsort -index 1 [lsort -real -index 3 [lsort -real -index 2 [dict keys $differences]]]]] {
    lassign $key arc table slew load
    set percent [dict get $differences $key]
    puts $handle [format "%-16s %-40s %-16s slew_ns %-6s load_pf %-8s %+8.2f %%" $mode $arc $table $slew $load $percent]
    set group [list $arc $table]
    if {![dict exists $worst $group] || abs($percent) > abs([lindex [dict get $worst $group] 0])} {
      dict set worst $group [list $percent $slew $load]
    }
  }
  dict for {group figure} $worst {
    lassign $group arc table
    lassign $figure percent slew load
    set line [format "worst %-10s %-40s %-16s %+8.2f %% at slew %s ns load %s pF" $mode $arc $table $percent $slew $load]
    puts $handle $line
    puts $line
  }
}
close $handle
puts "wrote $path"
