square and sine of known frequency for the measurement tests
vsq sq 0 pulse(0 1.2 100n 2n 2n 248n 500n)
vsn sn 0 sin(0.6 0.5 3meg)
r1 sq 0 1k
r2 sn 0 1k
.control
set filetype=binary
tran 5n 5u
write square.raw v(sq) v(sn)
set filetype=ascii
write square_ascii.raw v(sq) v(sn)
.endc
.end
