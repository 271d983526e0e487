* Input capacitance of {{cell}} pin {{pin}} at {{corner}}
* ============================================================
* capacitance.sp  Charge over swing of one input pin
* ============================================================
* The pin rises and falls once; the charge the source delivers over each
* whole edge, divided by the swing, is the pin's capacitance.
.lib '{{model_lib}}' {{model_section}}
.include '{{netlist}}'
.temp {{temperature}}

* Rails, mode pins and held inputs
{{#sources}}
{{line}}
{{/sources}}

* Input and cell
vin {{pin_node}} 0 pwl(0 {{v0}} {{start}} {{v0}} {{top}} {{v1}} {{middle}} {{v1}} {{bottom}} {{v0}})
xdut {{nodes}} {{cell}}

.control
set num_threads=1
save {{pin_node}} vin#branch
tran {{step}} {{stop}} 0 {{step}}
meas tran charge_in_rise integ vin#branch from=0 to={{middle}}
meas tran charge_in_fall integ vin#branch from={{middle}} to={{stop}}
quit
.endc
.end
