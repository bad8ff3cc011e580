* rc_raw  sine through an RC, written as a binary raw file
v1 a 0 sin(0 1 10meg)
r1 a b 1k
c1 b 0 1p
.tran 1n 200n
.control
set num_threads=1
run
set filetype=binary
write rc_raw.raw v(a) v(b)
.endc
.end
