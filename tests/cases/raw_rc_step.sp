crossing check: 1 fs step into R = 10k, C = 100f
v1 in 0 pulse(0 1.8 100p 1f 1f 20n 50n)
r1 in out 10k
c1 out 0 100f

.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
set filetype=binary
tran 1p 22n 0 1p
write rc_step.raw v(in) v(out) i(v1)
.endc
.end
