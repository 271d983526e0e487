// ============================================================
// TclCommand.h  Flow commands that report errors to Tcl
// ============================================================
#pragma once

#include <tcl.h>

namespace cupring {

// Body of a flow command: it sets the interpreter's result or throws
using TclBody = void (*)(Tcl_Interp*, int, Tcl_Obj* const[]);

// Registers `name`; an exception from the body becomes the command's Tcl
// error with the exception's text.
void register_tcl_command(Tcl_Interp* interp, const char* name, TclBody body);

}  // namespace cupring
