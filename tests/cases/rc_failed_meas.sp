* rc_failed_meas  a measure that finds nothing must fail the runner
v1 a 0 pulse(0 1 1n 10p 10p 20n 40n)
r1 a b 1k
c1 b 0 1p
.tran 10p 10n
.control
set num_threads=1
run
meas tran settle when v(b)=2.0 rise=1
print settle
.endc
.end
