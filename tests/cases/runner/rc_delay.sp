* RC step response: 50 % delay is R C ln 2 (1 kohm, 1 pF, so 693.147 ps)
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
save in out
tran 1p 8n 0 1p
meas tran rc_delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
quit
.endc
.end
