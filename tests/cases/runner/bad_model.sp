* A transistor whose model name no library defines
vg g 0 1
vd d 0 1
m1 d g 0 0 nokit_nfet w=1u l=1u
.control
op
print v(d)
quit
.endc
.end
