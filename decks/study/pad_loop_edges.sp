* One pad's loop edges, OUT through PAD to IN, at {{corner}}
* ============================================================
* pad_loop_edges.sp  OUT to IN of one pad driving its PAD load
* ============================================================
* OUT rises and falls once with the edge of an IN pin; PAD carries the
* ring's external load. The two OUT-to-IN delays of one pad give the
* pads' share of the ring's period.
.options klu
.lib '{{model_lib}}' {{model_section}}
.include '{{netlist}}'
.temp {{temperature}}

* Rails, mode pins and held inputs
{{sources}}
vout OUT 0 pwl(0 0 {{start}} 0 {{rise_end}} {{out_high}} {{fall_start}} {{out_high}} {{fall_end}} 0)
cpad PAD 0 {{pad_load}}
xdut {{nodes}} sky130_fd_io__top_gpiov2

.control
set num_threads=1
save OUT PAD IN
tran {{step}} {{stop}} 0 {{step}}
meas tran out_to_pad_rise trig v(OUT) val={{out_mid}} rise=1 targ v(PAD) val={{pad_mid}} rise=1
meas tran out_to_pad_fall trig v(OUT) val={{out_mid}} fall=1 targ v(PAD) val={{pad_mid}} fall=1
meas tran out_to_in_rise trig v(OUT) val={{out_mid}} rise=1 targ v(IN) val={{out_mid}} rise=1
meas tran out_to_in_fall trig v(OUT) val={{out_mid}} fall=1 targ v(IN) val={{out_mid}} fall=1
meas tran in_rise_transition trig v(IN) val={{out_low}} rise=1 targ v(IN) val={{out_upper}} rise=1
meas tran in_fall_transition trig v(IN) val={{out_upper}} fall=1 targ v(IN) val={{out_low}} fall=1
quit
.endc
.end
