* NLDM table {{cell}} {{from}} to {{to}} at {{corner}} ({{label}})
* ============================================================
* nldm.sp  NLDM transient template, one table per deck
* ============================================================
* Every point is one transient; alter changes the input source and load,
* so the netlist is parsed once. Each input charge is read off the
* trapezoidal running integral of the current into the pin, less the
* steady current of the DC sweep, and each transient runs a little past
* its window so the last reading lies inside it. The integral is also
* read where the last quarter of the span after each edge starts. An
* active driver sits between the source and the pin with cdrv on its
* output; without one cdrv stays at 0 on the pin.
.options klu
.lib '{{model_lib}}' {{model_section}}
.include '{{netlist}}'
{{#driver_netlists}}
.include '{{path}}'
{{/driver_netlists}}
.temp {{temperature}}

* Rails, mode pins and held inputs
{{#sources}}
{{line}}
{{/sources}}

* Input, driver, cell and load
vin {{source_node}} 0 {{source}}
{{#driver}}
{{line}}
{{/driver}}
cdrv {{driver_node}} 0 0
xdut {{nodes}} {{cell}}
cload {{to_node}} 0 1f

* Copies of nets inside the cell, for a one-point deck
{{#probes}}
e{{name}} {{name}} 0 {{node}} 0 1
{{/probes}}

.control
set num_threads=1
save {{from_node}} {{to_node}} {{pin_current}}{{probe_nodes}}

* Steady current into the pin at each input level; a timing-only deck
* reads no charge and leaves these lines and those of each point's charge
* as comments
{{charge}}dc vin {{input_low}} {{input_high}} {{input_swing}}
{{charge}}meas dc steady_low find {{pin_current}} at={{input_low}}
{{charge}}meas dc steady_high find {{pin_current}} at={{input_high}}

{{#points}}
* point {{index}}: slew {{slew}} s, load {{load}} F
alter @vin[{{source_kind}}] = [ {{source_values}} ]
alter cdrv = {{driver_cap}}
alter cload = {{load}}
tran {{step}} {{end}} 0 {{step}}
meas tran {{delay_in_rise}}_{{index}} trig v({{from_node}}) val={{input_mid}} rise=1 targ v({{to_node}}) val={{output_mid}} {{edge_in_rise}}=1
meas tran {{delay_in_fall}}_{{index}} trig v({{from_node}}) val={{input_mid}} fall=1 targ v({{to_node}}) val={{output_mid}} {{edge_in_fall}}=1
meas tran rise_transition_{{index}} trig v({{to_node}}) val={{output_low}} rise=1 targ v({{to_node}}) val={{output_high}} rise=1
meas tran fall_transition_{{index}} trig v({{to_node}}) val={{output_high}} fall=1 targ v({{to_node}}) val={{output_low}} fall=1
meas tran input_rise_{{index}} trig v({{from_node}}) val={{input_low_level}} rise=1 targ v({{from_node}}) val={{input_high_level}} rise=1
meas tran input_fall_{{index}} trig v({{from_node}}) val={{input_high_level}} fall=1 targ v({{from_node}}) val={{input_low_level}} fall=1
{{charge}}let q_{{index}} = integ({{pin_current}})
{{charge}}meas tran charge_middle_{{index}} find q_{{index}} at={{middle}}
{{charge}}meas tran charge_stop_{{index}} find q_{{index}} at={{stop}}
{{charge}}meas tran charge_late_middle_{{index}} find q_{{index}} at={{late_middle}}
{{charge}}meas tran charge_late_stop_{{index}} find q_{{index}} at={{late_stop}}
{{/points}}
{{#probes}}
meas tran level_{{name}} find v({{name}}) at={{probe_at}}
meas tran low_{{name}} min v({{name}})
meas tran high_{{name}} max v({{name}})
{{/probes}}
quit
.endc
.end
