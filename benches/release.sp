integrator preset release: drive periods counted after ready, and the re-arm on a second ready
.include ../spice/integrator.spice
vdd vdd 0 {vdd}
ven enx 0 pwl(0 0 1u 0 1.001u {vdd})
ren enx en 1k
vrd readyx 0 pwl(0 0 3u 0 3.01u {vdd} 30u {vdd} 30.01u 0 32u 0 32.01u {vdd})
rrd readyx ready 1k

* johnson phases at 250 khz, q1 a quarter period after q0, from the first q0 edge after ready
vq0 q0x 0 pulse(0 {vdd} 3.5u 5n 5n 2u 4u)
vq1 q1x 0 pulse(0 {vdd} 4.5u 5n 5n 2u 4u)
rq0 q0x q0 1k
rq1 q1x q1 1k
xrel vdd 0 en ready q0 q1 armed integrator_release
xgate en armed pre vdd 0 integrator_nand2

.control
set num_threads=1
tran 5n 45u
let level = v(armed) / {vdd}
* transfers at 5.5 and 9.5 us after the first ready, 33.5 and 37.5 us after the second
meas tran first_share find level at=6.4u
meas tran second_share find level at=10.4u
meas tran release_s when v(pre)={vdd/2} fall=1
meas tran rearm_s when v(pre)={vdd/2} fall=2
let release_us = release_s * 1e6
let rearm_us = rearm_s * 1e6
print first_share second_share release_us rearm_us
.endc
.end
