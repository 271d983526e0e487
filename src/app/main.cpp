// ============================================================
// main.cpp  cupring: runs a Tcl flow script
// ============================================================
#include <tcl.h>

#include <iostream>
#include <string>

#include "app/NetlistCommands.h"
#include "app/Session.h"
#include "app/SolverCommands.h"

int main(int argc, char** argv) {
  if (argc < 2) {
    std::cerr << "usage: cupring FLOW.tcl ?ARG ...?\n";
    return 2;
  }
  Tcl_FindExecutable(argv[0]);
  Tcl_Interp* interp = Tcl_CreateInterp();
  if (Tcl_Init(interp) != TCL_OK) {
    std::cerr << "cupring: Tcl_Init: " << Tcl_GetStringResult(interp) << "\n";
    return 2;
  }

  // Script arguments as tclsh gives them
  Tcl_Obj* args = Tcl_NewListObj(0, nullptr);
  for (int i = 2; i < argc; ++i) Tcl_ListObjAppendElement(interp, args, Tcl_NewStringObj(argv[i], -1));
  Tcl_SetVar2Ex(interp, "argv", nullptr, args, TCL_GLOBAL_ONLY);
  Tcl_SetVar2Ex(interp, "argc", nullptr, Tcl_NewIntObj(argc - 2), TCL_GLOBAL_ONLY);
  Tcl_SetVar(interp, "argv0", argv[1], TCL_GLOBAL_ONLY);

  int code;
  {
    cupring::Session session(interp);
    cupring::register_flow_commands(interp, session);
    cupring::register_netlist_commands(interp);
    cupring::register_solver_commands(interp);
    code = Tcl_EvalFile(interp, argv[1]);
    if (code != TCL_OK) {
      std::cerr << "cupring: " << Tcl_GetStringResult(interp) << "\n";
      const char* trace = Tcl_GetVar(interp, "errorInfo", TCL_GLOBAL_ONLY);
      if (trace) std::cerr << trace << "\n";
    }
  }
  Tcl_DeleteInterp(interp);
  return code == TCL_OK ? 0 : 1;
}
