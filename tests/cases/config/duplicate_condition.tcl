# Operating condition ss created twice
source [file dirname [info script]]/good.tcl

create_operating_condition ss
set_opc_temperature ss 100
create_operating_condition ss
