bias currents, enable step and supply ramp
.include ../spice/bias.spice
.param vdd=1.2
vsup vdd 0 pwl(0 0 1u 0 11u {vdd})
ven enx 0 pwl(0 0 30u 0 30.2u {vdd})
ren enx en 1k
xb vdd 0 en ready ibcb ibring bias
vmc ibcb dc 0
vmr ibring dr 0
xlc dc dc 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlr dr dr 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* second bias, en tied high, started by the supply ramp
xb2 vdd 0 vdd ready2 ib2 ibr2 bias
vm2 ib2 d2 0
xl2 d2 d2 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl3 ibr2 ibr2 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.control
tran 20n 100u
meas tran ibcb_ua avg i(vmc) from=90u to=100u
meas tran ibring_ua avg i(vmr) from=90u to=100u
let ua = 1e6
let ibcb_ua = ibcb_ua * ua
let ibring_ua = ibring_ua * ua
print ibcb_ua ibring_ua
meas tran ready_low max v(ready) from=12u to=29u
meas tran ready_t when v(ready)=0.6 rise=1 from=30u
let ready_us = (ready_t - 30.1u) * ua
print ready_us
meas tran ramp_ready_t when v(ready2)=0.6 rise=1
let ramp_ready_us = (ramp_ready_t - 10.5u) * ua
print ramp_ready_us
.endc
.end
