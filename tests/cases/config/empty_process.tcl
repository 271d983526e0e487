# Process given as an empty brace pair
create_operating_condition tt
set_opc_process tt {}
