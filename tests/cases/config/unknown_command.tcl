# Unknown command at the top level
source [file dirname [info script]]/good.tcl

set_opc_voltage tt 1.8
