* NLDM table {{cell}} {{from}} to {{to}} at {{corner}} ({{label}})
* ============================================================
* nldm.sp  NLDM transient template, one table per deck
* ============================================================
* Every point is one transient; alter changes the input source and load,
* so the netlist is parsed once.
.lib '{{model_lib}}' {{model_section}}
.include '{{netlist}}'
.temp {{temperature}}

* Rails, mode pins and held inputs
{{#sources}}
{{line}}
{{/sources}}

* Input, cell and load
vin {{from_node}} 0 pulse({{input_low}} {{input_high}} 0 1p 1p 1n 4n)
xdut {{nodes}} {{cell}}
cload {{to_node}} 0 1f

.control
set num_threads=1
save {{from_node}} {{to_node}} vin#branch
{{#points}}
* point {{index}}: slew {{slew}} s, load {{load}} F
alter @vin[pulse] = [ {{v0}} {{v1}} {{start}} {{ramp}} {{ramp}} {{width}} {{period}} ]
alter cload = {{load}}
tran {{step}} {{stop}} 0 {{step}}
meas tran {{delay_in_rise}}_{{index}} trig v({{from_node}}) val={{input_mid}} rise=1 targ v({{to_node}}) val={{output_mid}} {{edge_in_rise}}=1
meas tran {{delay_in_fall}}_{{index}} trig v({{from_node}}) val={{input_mid}} fall=1 targ v({{to_node}}) val={{output_mid}} {{edge_in_fall}}=1
meas tran rise_transition_{{index}} trig v({{to_node}}) val={{output_low}} rise=1 targ v({{to_node}}) val={{output_high}} rise=1
meas tran fall_transition_{{index}} trig v({{to_node}}) val={{output_high}} fall=1 targ v({{to_node}}) val={{output_low}} fall=1
meas tran charge_in_rise_{{index}} integ vin#branch from=0 to={{middle}}
meas tran charge_in_fall_{{index}} integ vin#branch from={{middle}} to={{stop}}
{{/points}}
quit
.endc
.end
