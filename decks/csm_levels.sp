* CSM levels {{title}} at {{corner}}
* ============================================================
* csm_levels.sp  Operating point of the forced cell, read at nodes
* ============================================================
* The whole cell with its forced nodes at their levels; each read node
* is copied by an E source and printed as one named value.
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

* Copies of the read nodes, whose names may hold characters that an
* expression cannot
{{#probes}}
e{{name}} {{name}} 0 {{node}} 0 1
{{/probes}}

.control
set num_threads=1
op
{{#probes}}
let {{name}} = v({{name}})
print {{name}}
{{/probes}}
quit
.endc
.end
