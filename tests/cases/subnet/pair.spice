* Made-up pair of blocks. Xpath drives Y from A through 1 kohm into 1 pF
* and reads the bias net B through Rc; Xbias holds B at half of VPWR
* through 1 kohm each way. Xload puts Cl on Y, Xsense copies Y to M, Xtap
* copies A to T, and Xspare sits on a net of its own whose capacitor Cs is
* at the top.
.subckt nokit__pair A Y VPWR VGND
Xpath  A Y B VGND nokit__path
Xbias  B VPWR VGND nokit__bias
Xload  Y VGND nokit__load
Xsense Y M VGND nokit__sense
Xtap   A T VGND nokit__sense
Xspare S VGND nokit__spare
Cs     S VGND 2f
.ends nokit__pair

.subckt nokit__path A Y B G
R1 A Y 1k
C1 Y G 1p
Rc Y B 1e12
.ends nokit__path

.subckt nokit__bias B P G
Rt P B 1k
Rb B G 1k
.ends nokit__bias

.subckt nokit__load Y G
Cl Y G 2.121f
.ends nokit__load

.subckt nokit__sense Y M G
Esense M G Y G 1
.ends nokit__sense

.subckt nokit__spare S G
Rs S G 1meg
.ends nokit__spare
