# ============================================================
# test_study_compare.tcl  Own entries of two reports compared
# ============================================================
# usage: cupring tests/test_study_compare.tcl (from the repository root)

source flows/lib/reports.tcl
set cases tests/cases/study
source tests/support.tcl

# Entries of one convention only
set reference [read_own_entries $cases/reference.txt index]
expect "index entries" [dict size $reference] 4
expect "physical entries" [dict size [read_own_entries $cases/reference.txt physical]] 1
expect "one entry" [dict get $reference {plan:arc:made_up/A-Y/tt cell_fall 0.2 1}] 5

# Worst per table by size, either sign, first or second in the file:
# cell_rise +10 % then -5 %, cell_fall -10 % then +12 %
set worst [worst_differences $reference [read_own_entries $cases/other.txt index]]
lassign [dict get $worst {plan:arc:made_up/A-Y/tt cell_rise}] percent slew load
expect "cell_rise worst" [format %.3f $percent] 10.000
expect "cell_rise slew" $slew 0.1
lassign [dict get $worst {plan:arc:made_up/A-Y/tt cell_fall}] percent slew
expect "cell_fall worst" [format %.3f $percent] 12.000
expect "cell_fall slew" $slew 0.2
set swapped [worst_differences [read_own_entries $cases/other.txt index] $reference]
lassign [dict get $swapped {plan:arc:made_up/A-Y/tt cell_rise}] percent slew
expect "swapped cell_rise worst" [format %.3f $percent] -9.091
expect "swapped cell_rise slew" $slew 0.1

# Every entry of a smaller report against a larger one; not the other way
set some [entry_differences $reference [read_own_entries $cases/missing.txt index]]
expect "entries of the smaller report" [dict size $some] 3
expect "cell_rise at 0.2" [format %.3f [dict get $some {plan:arc:made_up/A-Y/tt cell_rise 0.2 1}]] -5.000
expect "cell_fall at 0.1" [format %.3f [dict get $some {plan:arc:made_up/A-Y/tt cell_fall 0.1 1}]] -10.000
expect_error "entry with no reference" \
    {entry_differences [read_own_entries $cases/missing.txt index] $reference} "*cell_fall 0.2 1 has no reference*"

# Garbled, missing and absent inputs fail
expect_error "garbled entry" {read_own_entries $cases/garbled.txt index} "*unparsed kit entry*3.8x*"
expect_error "missing entry" {worst_differences $reference [read_own_entries $cases/missing.txt index]} \
    "*different entries*"
expect_error "no such convention" {read_own_entries $cases/reference.txt nominal} "*no nominal entries*"
expect_error "no file" {read_own_entries $cases/absent.txt index} "*absent.txt*"

# Two ramp rates: 1 pC of charge and a DC part of 2 mA over each ramp time
expect "two-rate charge" [format %.6g [two_rate_charge 0.5e-9 [expr {1e-12 + 2e-3 * 0.5e-9}] \
                                                       5e-9 [expr {1e-12 + 2e-3 * 5e-9}]]] 1e-12
expect "two-rate charge, no DC" [format %.6g [two_rate_charge 1e-9 3e-12 2e-9 3e-12]] 3e-12
expect_error "equal ramp times" {two_rate_charge 1e-9 1e-12 1e-9 2e-12} "*0 < fast < slow*"
expect_error "swapped ramp times" {two_rate_charge 5e-9 1e-12 0.5e-9 2e-12} "*0 < fast < slow*"
expect_error "garbled charge" {two_rate_charge 0.5e-9 abc 5e-9 2e-12} "*'abc' is no number*"

if {$failures} { error "$failures checks failed" }
puts "all checks passed"
