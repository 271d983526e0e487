* Active driver {{driver}} on {{cell}} {{pin}} at {{corner}} ({{label}})
* ============================================================
* driver.sp  Active driver with the pin attached
* ============================================================
* The driver cell, fed by a ramp on its own supply, drives the cell's pin
* with a capacitor on its output. Every transient holds one edge, from a
* settled level: each sizing trial alters the capacitor and reads that
* edge's slew and where it starts and settles, and a recording samples
* the edge of the sized driver at fixed times.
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

* Driver, its capacitor, the cell and its load
vdrv_high drv_high 0 {{input_high}}
vdrv_low drv_low 0 {{input_low}}
vin drv_in 0 pulse({{input_low}} {{input_high}} 0 1p 1p 1n 4n)
xdrv {{driver_nodes}} {{driver}}
cdrv {{from_node}} 0 0
xdut {{nodes}} {{cell}}
cload {{to_node}} 0 {{load}}

.control
set num_threads=1
save {{from_node}}
{{#trials}}
* trial {{index}}: {{edge}} with {{cap}} F
alter cdrv = {{cap}}
alter @vin[pulse] = [ {{pulse}} ]
tran {{step}} {{stop}} 0 {{step}}
meas tran slew_{{index}} trig v({{from_node}}) val={{first_level}} {{edge}}=1 targ v({{from_node}}) val={{second_level}} {{edge}}=1
meas tran begin_{{index}} when v({{from_node}})={{near_start}} {{edge}}=1
meas tran end_{{index}} when v({{from_node}})={{near_end}} {{edge}}=1
{{/trials}}
{{#recordings}}
* recording of the {{edge}}: {{cap}} F
alter cdrv = {{cap}}
alter @vin[pulse] = [ {{pulse}} ]
tran {{step}} {{stop}} 0 {{step}}
{{/recordings}}
{{#samples}}
meas tran sample_{{index}} find v({{from_node}}) at={{time}}
{{/samples}}
quit
.endc
.end
