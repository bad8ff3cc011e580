* rc_bad_model  a transistor with no model must fail the runner
v1 a 0 1
m1 a a 0 0 nokit_nfet w=1u l=1u
.op
.control
set num_threads=1
run
.endc
.end
