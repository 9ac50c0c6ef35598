known answers for the ring reach bench's measurement, its .control block appended by the test
* tap0 runs at 1 MHz times (1 + vc), so 1.0, 0.7 and 1.3 MHz at the bench's three levels, and
* each leg is a series rlc that resonates at 250 kHz, so four times the centre is 1 MHz
.param vc=0 vr=1.2
vring vddr 0 {vr}
vt tap0 0 pulse(0 {vr} 0 1n 1n {0.5/(1e6*(1+vc))-1n} {1/(1e6*(1+vc))})
rt tap0 0 1k
vbp bd 0 dc 0 ac 1
vbn bdn 0 dc 0 ac -1
r1 bd x1 1k
l1 x1 y1 1m
c1 y1 bop 405.2847p
vbop bop 0 0
r2 bdn x2 1k
l2 x2 y2 1m
c2 y2 bon 405.2847p
vbon bon 0 0
