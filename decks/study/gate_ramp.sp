* Segment gate ramp on the output path alone and in the whole pad at {{corner}}
* ============================================================
* gate_ramp.sp  Charge of a forced segment gate, two ramp rates
* ============================================================
* The gate is forced from the deck's top level by its hierarchical name
* in both circuits while the predriver still drives it, so each source
* also carries the predriver's DC current. Each circuit runs the same
* edge at two rates; the DC part scales with the ramp time and the
* charge does not, which separates them.
.options klu
.lib '{{model_lib}}' {{model_section}}
.include '{{netlist}}'
.temp {{temperature}}

* Rails, mode pins and held inputs
{{sources}}
vout OUT 0 {{out_level}}
vpad PAD 0 {{pad_level}}
xdut {{nodes}} sky130_fd_io__top_gpiov2

* Output path alone
edm2  a_dm_h2   0 xdut.dm_h<2>      0 1
edm1  a_dm_h1   0 xdut.dm_h<1>      0 1
edm0  a_dm_h0   0 xdut.dm_h<0>      0 1
edmn2 a_dm_hn2  0 xdut.dm_h_n<2>    0 1
edmn1 a_dm_hn1  0 xdut.dm_h_n<1>    0 1
edmn0 a_dm_hn0  0 xdut.dm_h_n<0>    0 1
ehld  a_hld_n   0 xdut.hld_i_h_n    0 1
eovr  a_hld_ovr 0 xdut.hld_i_ovr_h  0 1
eod   a_od      0 xdut.od_i_h       0 1
vpada a_pad 0 {{pad_level}}
xop a_dm_h2 a_dm_h1 a_dm_h0 a_dm_hn2 a_dm_hn1 a_dm_hn0 a_hld_n a_hld_ovr a_od
+ OE_N OUT a_pad SLOW a_tie_hi a_tie_lo VDDIO VSSD VSSIO VCCD VCCHIB
+ sky130_fd_io__gpiov2_opath

* Forced gate in each
vgw xdut.xopath_q0.{{gate}} 0 pwl(0 {{from}} {{start}} {{from}} {{fast_end}} {{to}})
vga xop.{{gate}} 0 pwl(0 {{from}} {{start}} {{from}} {{fast_end}} {{to}})

.control
set num_threads=1
save vgw#branch vga#branch

* Fast edge
tran {{fast_step}} {{fast_stop}} 0 {{fast_step}}
let qw = integ(vgw#branch)
let qa = integ(vga#branch)
meas tran fast_whole_start find qw at={{start}}
meas tran fast_whole_stop find qw at={{fast_window}}
meas tran fast_whole_end find vgw#branch at={{fast_window}}
meas tran fast_alone_start find qa at={{start}}
meas tran fast_alone_stop find qa at={{fast_window}}
meas tran fast_alone_end find vga#branch at={{fast_window}}

* Slow edge
alter @vgw[pwl] = [ 0 {{from}} {{start}} {{from}} {{slow_end}} {{to}} ]
alter @vga[pwl] = [ 0 {{from}} {{start}} {{from}} {{slow_end}} {{to}} ]
tran {{slow_step}} {{slow_stop}} 0 {{slow_step}}
let qw = integ(vgw#branch)
let qa = integ(vga#branch)
meas tran slow_whole_start find qw at={{start}}
meas tran slow_whole_stop find qw at={{slow_window}}
meas tran slow_whole_end find vgw#branch at={{slow_window}}
meas tran slow_alone_start find qa at={{start}}
meas tran slow_alone_stop find qa at={{slow_window}}
meas tran slow_alone_end find vga#branch at={{slow_window}}
quit
.endc
.end
