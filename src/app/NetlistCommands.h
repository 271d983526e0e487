// ============================================================
// NetlistCommands.h  Tcl commands of the extracted-pad flow
// ============================================================
#pragma once

#include <tcl.h>

namespace cupring {

// Registers write_schematic, reduce_capacitors, prepare_extracted and
// annotate_netlist.
void register_netlist_commands(Tcl_Interp* interp);

}  // namespace cupring
