* Made-up cell with three mode pins on plain capacitors. MODE_B couples to
* MODE_A, so either one reads high when the other moves in the same run.
.subckt tie_cell IN OUT MODE_A MODE_B MODE_C SPARE AMUX VDD VIO VSS
*.PININFO IN:I OUT:O MODE_A:I MODE_B:I MODE_C:I SPARE:B AMUX:B
*.PININFO VDD:B VIO:B VSS:B
cin    IN     VSS 10f
bout   OUT    VSS v = v(VDD) - v(IN)
ca     MODE_A VSS 100f
ra     MODE_A VSS 1meg
cb     MODE_B VSS 40f
cab    MODE_B MODE_A 20f
cc     MODE_C VDD 250f
cspare SPARE  VSS 7f
camux  AMUX   VSS 5f
.ends
