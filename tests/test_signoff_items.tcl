# ============================================================
# test_signoff_items.tcl  Failed arcs items read from signoff's report
# ============================================================
# usage: cupring tests/test_signoff_items.tcl (from the repository root)

source flows/lib/signoff_items.tcl
set cases tests/cases/signoff
source tests/support.tcl

# Two failed items of tables that drive PAD, one at a grid point and one
# between points under a `when`; the passed one and the one that drives IN
# are left out. Slews and loads in seconds and farads.
set items [failed_items_driving [read_signoff_report $cases/report.json] made_up_pad tt PAD]
expect "items" [llength $items] 2
lassign [lindex $items 0] name from table slew load table_ps ngspice_ps
expect "first name" $name made_up_pad/tt/delay/A-PAD/rise
expect "first input" $from A
expect "first table" $table cell_rise
expect "first slew" [format %.3g $slew] 1e-11
expect "first load" [format %.4g $load] 2.083e-12
expect "first table figure" $table_ps 3600.0
expect "first ngspice figure" $ngspice_ps 3900.0
lassign [lindex $items 1] name from table slew load
expect "second name" $name {made_up_pad/tt/slew/A-PAD@!OE_N&DM[2]/fall/between}
expect "second table" $table fall_transition
expect "second slew" [format %.3g $slew] 1.5e-09
expect "second load" [format %.4g $load] 1.653e-11

# Kinds, units and garbled input
expect "rise delay" [table_of delay rise] cell_rise
expect "rise slew" [table_of slew rise] rise_transition
expect_error "unknown kind" {table_of power rise} "unknown kind*"
expect_error "unknown unit" {scaled 1 kohm} "unknown unit kohm"
expect_error "garbled text" {failed_items_driving [read_signoff_report $cases/garbled.json] made_up_pad tt PAD} \
    "cannot read the slew and load of made_up_pad/tt/delay/A-PAD/rise*"
expect_error "missing report" {read_signoff_report $cases/none.json} "*none.json*"

if {$failures} { error "$failures failures" }
puts "all signoff item checks passed"
