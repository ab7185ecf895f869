RC step response with op, ac and tran written from a control block
* tau = 1 us and the step comes at 1 us, so out settles to 2% at 3.91 us after it.

vin in 0 dc 0.5 ac 1 pulse(0 1 1u 1n 1n 1 2)
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1
set filetype=ascii
op
write rc_step_ascii.raw
set appendwrite
ac dec 10 1k 10meg
write rc_step_ascii.raw
tran 10n 30u
write rc_step_ascii.raw
unset appendwrite
set filetype=binary
setplot op1
write rc_step_binary.raw
set appendwrite
setplot ac1
write rc_step_binary.raw
setplot tran1
write rc_step_binary.raw
.endc
.end
