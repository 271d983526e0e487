# Process given as a brace pair inside quotes, which Tcl leaves in the word
create_operating_condition ss
set_opc_process ss "{}"
