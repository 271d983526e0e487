# ============================================================
# study_compare.tcl  Worst difference of two netlists' grids
# ============================================================
# usage: cupring flows/study_compare.tcl NETLIST REFERENCE ?CORNER?
# Reads the reports of flows/study.tcl for both netlists and writes the
# worst difference of NETLIST from REFERENCE per arc and table, under the
# index convention, whose entries are the own grid points. Not run in CI.

source [file join [file dirname [info script]] lib reports.tcl]

if {$argc < 2} { error "usage: cupring flows/study_compare.tcl NETLIST REFERENCE ?CORNER?" }
lassign $argv netlist reference
set corner [expr {$argc > 2 ? [lindex $argv 2] : "tt"}]
set cell   sky130_fd_io__top_gpiov2
set folder build/study/$corner

set worst [worst_differences [read_own_entries $folder/$cell.$reference.txt index] \
                             [read_own_entries $folder/$cell.$netlist.txt index]]

set path $folder/$cell.$netlist.against.$reference.txt
set handle [open $path w]
puts $handle "# Worst difference of $netlist from $reference, percent of $reference"
dict for {group figure} $worst {
  lassign $group arc table
  lassign $figure percent slew load
  set line [format "%-40s %-16s %+8.2f %% at slew %s ns load %s pF" $arc $table $percent $slew $load]
  puts $handle $line
  puts $line
}
close $handle
puts "wrote $path"
