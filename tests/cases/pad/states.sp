* Driven and high-impedance states of the pad at tt
* PAD has a 10 Mohm pull; with OE_N = 1 it must follow the pull to each
* rail, and with OE_N = 0 it must follow OUT against it.
.options klu
.lib '{{model_lib}}' {{model_section}}
.include '{{netlist}}'
.temp {{temperature}}

{{#sources}}
{{line}}
{{/sources}}

voe  OE_N 0 {{vdd}}
vout OUT  0 0
rpull PAD pull 10meg
vpull pull 0 {{vddio}}
xdut {{nodes}} sky130_fd_io__top_gpiov2

.control
set num_threads=1
op
let hiz_up = v(PAD)
let hiz_up_in = v(IN)
print hiz_up hiz_up_in
alter vpull dc = 0
op
let hiz_down = v(PAD)
let hiz_down_in = v(IN)
print hiz_down hiz_down_in
alter voe dc = 0
alter vout dc = {{vdd}}
op
let driven_up = v(PAD)
print driven_up
alter vout dc = 0
alter vpull dc = {{vddio}}
op
let driven_down = v(PAD)
print driven_down
quit
.endc
.end
