// ============================================================
// TclCommand.cpp  Flow commands that report errors to Tcl
// ============================================================
#include "app/TclCommand.h"

#include <exception>

namespace cupring {

namespace {

int run_body(ClientData data, Tcl_Interp* interp, int objc, Tcl_Obj* const objv[]) {
  try {
    reinterpret_cast<TclBody>(data)(interp, objc, objv);
  } catch (const std::exception& error) {
    Tcl_SetObjResult(interp, Tcl_NewStringObj(error.what(), -1));
    return TCL_ERROR;
  }
  return TCL_OK;
}

}  // namespace

void register_tcl_command(Tcl_Interp* interp, const char* name, TclBody body) {
  Tcl_CreateObjCommand(interp, name, run_body, reinterpret_cast<ClientData>(body), nullptr);
}

}  // namespace cupring
