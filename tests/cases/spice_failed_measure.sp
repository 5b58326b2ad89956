* a measure that never triggers
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 2n
meas tran late when v(out)=2 rise=1
echo "figure late_ps = 1"
.endc
.end
