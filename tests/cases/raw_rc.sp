raw reader cross-check: pulse into an RC
v1 in 0 pulse(0 1.8 100p 50p 50p 400p 1n)
r1 in out 2k
c1 out 0 100f

.control
tran 10p 2n
op
tran 5p 1n

* single plot, binary and ASCII
setplot tran1
set filetype=binary
write rc_single.raw
set filetype=ascii
write rc_single_ascii.raw

* three plots in one file, binary and ASCII
set appendwrite
set filetype=binary
setplot tran1
write rc_multi.raw
setplot op1
write rc_multi.raw
setplot tran2
write rc_multi.raw
set filetype=ascii
setplot tran1
write rc_multi_ascii.raw
setplot op1
write rc_multi_ascii.raw
setplot tran2
write rc_multi_ascii.raw
.endc
.end
