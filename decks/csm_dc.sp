* CSM DC table {{title}} at {{corner}}
* ============================================================
* csm_dc.sp  Nested DC sweeps of forced nodes, up and down
* ============================================================
* The fastest axis is swept by one dc statement a row and the others
* are set by alter, so the netlist is parsed once and each row starts
* from its own operating point. Each row runs upward and then downward,
* and prints the branch current of every read source, which is the
* current the circuit drives into that node. Each sweep's plot is
* destroyed once printed: the whole pad's 882 sweeps of every node
* outgrew the machine's 23 GB and the run was killed.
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
set nobreak
set numdgt=10
set width=1000
{{#loops}}
* {{label}}
{{alter}}
dc {{up}}
print {{currents}}
destroy all
dc {{down}}
print {{currents}}
destroy all
{{/loops}}
quit
.endc
.end
