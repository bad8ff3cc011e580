* rc_good  first-order RC step for the ngspice runner
v1 a 0 pulse(0 1 1n 10p 10p 20n 40n)
r1 a b 1k
c1 b 0 1p
.tran 10p 10n
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata rc_good.txt v(b)
meas tran settle when v(b)=0.632 rise=1
print settle
.endc
.end
