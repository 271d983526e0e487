* Tie pin capacitances of {{cell}} at {{corner}}
* ============================================================
* tie_capacitance.sp  Charge over swing of every tied pin
* ============================================================
* Every measured tie has a pwl source resting at its tie level. Each run
* alters one source to leave for the other rail and come back, then puts
* it back at rest, so the netlist is parsed once.
.lib '{{model_lib}}' {{model_section}}
.include '{{netlist}}'
.temp {{temperature}}

* Rails, mode pins and held inputs
{{#sources}}
{{line}}
{{/sources}}

* Measured ties and cell
{{#pins}}
{{source}} {{node}} 0 pwl({{resting}})
{{/pins}}
xdut {{nodes}} {{cell}}

.control
set num_threads=1
{{#pins}}
save {{source}}#branch
{{/pins}}

* meas integ applies Simpson's rule across the corners of the ramp, which
* costs a quarter percent at 40 steps a ramp, so each charge is read off a
* trapezoidal running integral instead. Element 5 of a pwl vector is the
* level at the end of the first edge, which must be back at the tie.
{{#pins}}
* {{pin}}: {{first}} and back
alter @{{source}}[pwl] = [ {{switched}} ]
tran {{step}} {{stop}} 0 {{step}}
let q_{{node}} = integ({{source}}#branch)
meas tran q_{{node}}_start find q_{{node}} at={{start}}
meas tran q_{{node}}_middle find q_{{node}} at={{middle}}
meas tran q_{{node}}_stop find q_{{node}} at={{stop}}
let charge_{{first}}_{{node}} = q_{{node}}_middle - q_{{node}}_start
let charge_{{second}}_{{node}} = q_{{node}}_stop - q_{{node}}_middle
print charge_{{first}}_{{node}}
print charge_{{second}}_{{node}}
alter @{{source}}[pwl] = [ {{resting}} ]
let rest_{{node}} = @{{source}}[pwl][5]
print rest_{{node}}
{{/pins}}
quit
.endc
.end
