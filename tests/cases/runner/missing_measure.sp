* A measure whose level the waveform never reaches
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 2n
meas tran never trig v(in) val=0.5 rise=1 targ v(out) val=5 rise=1
quit
.endc
.end
