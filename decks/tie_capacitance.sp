* Tie pin capacitances of {{cell}} at {{corner}}
* ============================================================
* tie_capacitance.sp  Charge over swing of every tied pin
* ============================================================
* Every measured tie has a pwl source resting at its tie level. Each run
* alters one source to leave for the other rail and come back, then puts
* it back at rest, so the netlist is parsed once.
* KLU stops this deck with a step too small at a pin's 0.01 ns return edge
* (seen at tt), so it keeps ngspice's own sparse solver.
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
* trapezoidal running integral instead, and the transient runs a little
* past the window so the last reading lies inside it. A DC sweep of the
* source gives the steady current at each level, and the integral is also
* read where the last quarter of the span after each edge starts. Element
* 5 of a pwl vector is the level at the end of the first edge, which must
* be back at the tie.
{{#pins}}
* {{pin}}: {{first}} and back
dc {{source}} {{tie}} {{other}} {{excursion}}
meas dc steady_tie_{{node}} find {{source}}#branch at={{tie}}
meas dc steady_other_{{node}} find {{source}}#branch at={{other}}
alter @{{source}}[pwl] = [ {{switched}} ]
tran {{step}} {{end}} 0 {{step}}
let q_{{node}} = integ({{source}}#branch)
meas tran charge_middle_{{node}} find q_{{node}} at={{middle}}
meas tran charge_stop_{{node}} find q_{{node}} at={{stop}}
meas tran charge_late_middle_{{node}} find q_{{node}} at={{late_middle}}
meas tran charge_late_stop_{{node}} find q_{{node}} at={{late_stop}}
alter @{{source}}[pwl] = [ {{resting}} ]
let rest_{{node}} = @{{source}}[pwl][5]
print rest_{{node}}
{{/pins}}
quit
.endc
.end
