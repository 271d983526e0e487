# ============================================================
# extract.tcl  Extracted pad netlist, prepared and reduced
# ============================================================
# usage: cupring flows/extract.tcl
# Needs PDK_ROOT; signoff writes its logs under build/signoff/extract.extract.*.

set cell   sky130_fd_io__top_gpiov2
set kit    $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice
set models $env(PDK_ROOT)/sky130A/libs.tech/combined/continuous/models_fet.spice

# Schematic as drawn
file mkdir build/schematic
write_schematic -kit $kit -cell $cell \
                -differences config/$cell.differences \
                -output      build/schematic/$cell.spice

# Layout match and C-only extraction
if {[catch {exec signoff extract signoff/extract.toml $cell} message]} {
  error "signoff extract failed: $message"
}
puts $message

# Zero and parallel capacitors, then the ESD clamps out of bin
file mkdir build/netlist/extracted
reduce_capacitors -input  build/extracted/$cell.spice \
                  -output build/netlist/extracted/$cell.reduced.spice
prepare_extracted -netlist    build/netlist/extracted/$cell.reduced.spice \
                  -cell       $cell \
                  -model_file $models \
                  -models     {sky130_fd_pr__esd_nfet_g5v0d10v5} \
                  -output     build/netlist/extracted/$cell.spice
