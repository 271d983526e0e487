* CSM ramp {{title}} at {{corner}}
* ============================================================
* csm_ramp.sp  One forced node ramped at each held level of another
* ============================================================
* The held node steps through its levels; at each level the ramped node
* runs once across its range at a fixed rate, a little past the grid at
* both ends so that no sample falls on a corner of the ramp. Every
* sample reads the branch current of both sources.
.options klu
.lib '{{model_lib}}' {{model_section}}
{{#includes}}
.include '{{path}}'
{{/includes}}
.temp {{temperature}}

* Rails, mode pins and held inputs
{{#sources}}
{{line}}
{{/sources}}

* Circuit
{{#instances}}
{{line}}
{{/instances}}

* Forced nodes
{{#forced}}
{{line}}
{{/forced}}

.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}
{{#samples}}
meas tran {{name}} find {{source}}#branch at={{time}}
{{/samples}}
quit
.endc
.end
