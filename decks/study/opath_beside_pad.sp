* Output path alone beside the whole pad at {{corner}}
* ============================================================
* opath_beside_pad.sp  Output path swept alone and in the pad
* ============================================================
* The output path's control inputs copy the whole pad's own nets, so
* both see the same levels; OUT is shared and the alone PAD copies the
* pad's. The sweep is the one a CSM output stage needs.
.options klu
.lib '{{model_lib}}' {{model_section}}
.include '{{netlist}}'
.temp {{temperature}}

* Rails, mode pins and held inputs
{{sources}}
vout OUT 0 0
vpad PAD 0 0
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
epad  a_pad     0 PAD               0 1
xop a_dm_h2 a_dm_h1 a_dm_h0 a_dm_hn2 a_dm_hn1 a_dm_hn0 a_hld_n a_hld_ovr a_od
+ OE_N OUT a_pad SLOW a_tie_hi a_tie_lo VDDIO VSSD VSSIO VCCD VCCHIB
+ sky130_fd_io__gpiov2_opath

.control
set num_threads=1
save vpad#branch epad#branch a_dm_h2 a_dm_h1 a_dm_h0 a_dm_hn2 a_dm_hn1 a_dm_hn0 a_hld_n a_hld_ovr a_od

* Levels the output path is held at
op
let level_dm_h2 = v(a_dm_h2)
let level_dm_h1 = v(a_dm_h1)
let level_dm_h0 = v(a_dm_h0)
let level_dm_hn2 = v(a_dm_hn2)
let level_dm_hn1 = v(a_dm_hn1)
let level_dm_hn0 = v(a_dm_hn0)
let level_hld_n = v(a_hld_n)
let level_hld_ovr = v(a_hld_ovr)
let level_od = v(a_od)
print level_dm_h2
print level_dm_h1
print level_dm_h0
print level_dm_hn2
print level_dm_hn1
print level_dm_hn0
print level_hld_n
print level_hld_ovr
print level_od

* PAD current of both over OUT and PAD
dc vpad 0 {{pad_high}} {{pad_step}} vout 0 {{out_high}} {{out_step}}
let whole = -vpad#branch
let alone = -epad#branch
let worst_difference = vecmax(abs(whole - alone))
let largest_current = vecmax(abs(whole))
print worst_difference
print largest_current
quit
.endc
.end
