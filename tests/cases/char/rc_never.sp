t_rc: a 1 V step into 1k and 1p, measured to 2 V, which it never reaches
vin in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 10n
meas tran dnever trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1
echo "dnever = $&dnever"
.endc
.end
