* Output path alone at {{corner}}
* ============================================================
* opath_alone.sp  Output path swept alone, for its run time
* ============================================================
* The control inputs sit at the levels opath_beside_pad.sp read off
* the whole pad.
.options klu
.lib '{{model_lib}}' {{model_section}}
.include '{{netlist}}'
.temp {{temperature}}

* Rails and the output path's levels
{{sources}}
vout OUT 0 0
vpad PAD 0 0
vdm2  a_dm_h2   0 {{level_dm_h2}}
vdm1  a_dm_h1   0 {{level_dm_h1}}
vdm0  a_dm_h0   0 {{level_dm_h0}}
vdmn2 a_dm_hn2  0 {{level_dm_hn2}}
vdmn1 a_dm_hn1  0 {{level_dm_hn1}}
vdmn0 a_dm_hn0  0 {{level_dm_hn0}}
vhld  a_hld_n   0 {{level_hld_n}}
vovr  a_hld_ovr 0 {{level_hld_ovr}}
vod   a_od      0 {{level_od}}
xop a_dm_h2 a_dm_h1 a_dm_h0 a_dm_hn2 a_dm_hn1 a_dm_hn0 a_hld_n a_hld_ovr a_od
+ OE_N OUT PAD SLOW a_tie_hi a_tie_lo VDDIO VSSD VSSIO VCCD VCCHIB
+ sky130_fd_io__gpiov2_opath

.control
set num_threads=1
save vpad#branch
dc vpad 0 {{pad_high}} {{pad_step}} vout 0 {{out_high}} {{out_step}}
let largest_current = vecmax(abs(vpad#branch))
print largest_current
quit
.endc
.end
