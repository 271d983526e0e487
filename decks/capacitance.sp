* Input capacitance of {{cell}} pin {{pin}} at {{corner}}
* ============================================================
* capacitance.sp  Charge over swing of one input pin
* ============================================================
* The pin rises and falls once; the charge the source delivers over each
* whole edge, less its steady current, divided by the swing, is the pin's
* capacitance. Readings as in nldm.sp.
.options klu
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

* Steady source current at each level
dc vin {{v0}} {{v1}} {{swing}}
meas dc steady_low find vin#branch at={{v0}}
meas dc steady_high find vin#branch at={{v1}}

* Both edges
tran {{step}} {{end}} 0 {{step}}
let q = integ(vin#branch)
meas tran charge_middle find q at={{middle}}
meas tran charge_stop find q at={{stop}}
meas tran charge_late_middle find q at={{late_middle}}
meas tran charge_late_stop find q at={{late_stop}}
quit
.endc
.end
