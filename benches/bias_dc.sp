bias currents, rail trip, ready delay, standby current and preset switch resistance
.include ../spice/bias.spice
.include ../spice/ring.spice
.include ../spice/integrator.spice
.include ../spice/cb.spice
.param vdd=1.2

* enable step on a settled supply
vsup vdd 0 pwl(0 0 1u 0 11u {vdd})
ven enx 0 pwl(0 0 30u 0 30.2u {vdd})
ren enx en 1k
* the replica sink's output, on only while en is low, to the rail here
xb vdd 0 en ready ibcb ibring vdd ibint bias
xlint ibint ibint 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmc ibcb dc 0
vmr ibring dr 0
xlc dc dc 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlr dr dr 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* slow supply ramp with enable tied high, for the trip level
vslow vds 0 pwl(0 0 1u 0 {1u + 100u*vdd} {vdd})
ren2 vds en2 1k
xb2 vds 0 en2 ready2 ib2 ibr2 vds ibint1 bias
xlint1 ibint1 ibint1 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl2 ib2 ib2 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl3 ibr2 ibr2 0 0 sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* standby: bias, held ring and preset integrator with enable low
vstb vdds 0 {vdd}
xb3 vdds 0 0 ready3 ib3 ibr3 rep3 ibint2 bias
xlint2 ibint2 ibint2 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc3 vdds 0 cp3 cn3 vdds 0 vdds 0 ib3 vmid3 rep3 cb
xr3 vdds 0 0 ready3 vc23 ibr3 rep3 vmid3 s0 s1 s2 s3 s4 s5 s6 s7 s8 ring
xi3 vdds 0 0 ready3 vmid3 vc13 vc23 0 0 integrator
* a small current through the preset switch gives its resistance at the vmid level
ipre 0 vc13 100n

.control
set num_threads=1
op
let standby_ua = -i(vstb) * 1e6
let vmid_v = v(vmid3)
let preset_kohm = (v(vc13) - v(vmid3)) / 100n / 1e3
print standby_ua vmid_v preset_kohm

tran 20n 150u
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
meas tran trip_v find v(vds) when v(xb2.railok)=0.5 rise=last
meas tran ready2_t when v(ready2)=0.5 rise=1
meas tran ready_v find v(vds) at=ready2_t
.endc
.end
