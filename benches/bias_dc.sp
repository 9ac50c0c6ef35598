bias currents over the rail, rail trip, ready delay, standby current and preset switch resistance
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
vmc ibcb dc 0
vmr ibring dr 0
vmi ibint di 0
* copies of the consumers: the buffer's bias diode, the ring's bias diode and an nmos diode
xlcd dc dc dcs 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlcr dcs 0 0 rhigh w=0.5u l=15.42u
xlr dr dr 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xli di di 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* the same at both ends of the rail, enable tied high
vlow vl 0 pwl(0 0 1u 0 11u {vlow})
xbl vl 0 vl readyl icl irl vl iil bias
vmcl icl dcl 0
vmrl irl drl 0
vmil iil dil 0
xlcdl dcl dcl dcsl 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlcrl dcsl 0 0 rhigh w=0.5u l=15.42u
xlrl drl drl 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlil dil dil 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

vhigh vh 0 pwl(0 0 1u 0 11u {vhigh})
xbh vh 0 vh readyh ich irh vh iih bias
vmch ich dch 0
vmrh irh drh 0
vmih iih dih 0
xlcdh dch dch dcsh 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlcrh dcsh 0 0 rhigh w=0.5u l=15.42u
xlrh drh drh 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlih dih dih 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* slow supply ramp with enable tied high, for the trip level
vslow vds 0 pwl(0 0 1u 0 {1u + 100u*vdd} {vdd})
ren2 vds en2 1k
xb2 vds 0 en2 ready2 ib2 ibr2 vds ibint1 bias
xl2d ib2 ib2 ib2s 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl2r ib2s 0 0 rhigh w=0.5u l=15.42u
xl3 ibr2 ibr2 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlint1 ibint1 ibint1 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* standby: bias, held ring and preset integrator with enable low
vstb vdds 0 {vdd}
xb3 vdds 0 0 ready3 ib3 ibr3 rep3 ibint2 bias
xc3 vdds 0 cp3 cn3 vdds 0 vdds 0 ib3 vmid3 rep3 cb
xr3 vdds 0 0 ready3 vc23 ibr3 rep3 vmid3 s0 s1 s2 s3 s4 s5 s6 s7 s8 ring
xi3 vdds 0 0 ready3 ibint2 rep3 vmid3 vc13 vc23 0 0 integrator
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
let ua = 1e6
meas tran icb avg i(vmc) from=90u to=100u
meas tran iring avg i(vmr) from=90u to=100u
meas tran iint avg i(vmi) from=90u to=100u
let ibcb_ua = icb * ua
let ibring_ua = iring * ua
let ibint_ua = iint * ua
print ibcb_ua ibring_ua ibint_ua

meas tran icb_low avg i(vmcl) from=90u to=100u
meas tran icb_high avg i(vmch) from=90u to=100u
meas tran iring_low avg i(vmrl) from=90u to=100u
meas tran iring_high avg i(vmrh) from=90u to=100u
meas tran iint_low avg i(vmil) from=90u to=100u
meas tran iint_high avg i(vmih) from=90u to=100u
meas tran core_low avg v(xbl.ns) from=90u to=100u
meas tran core_high avg v(xbh.ns) from=90u to=100u
let ibcb_low_ua = icb_low * ua
let ibcb_high_ua = icb_high * ua
let ibcb_supply_pct = (icb_high / icb_low - 1) * 100
let ibring_low_ua = iring_low * ua
let ibring_high_ua = iring_high * ua
let ibring_supply_pct = (iring_high / iring_low - 1) * 100
let ibint_low_ua = iint_low * ua
let ibint_high_ua = iint_high * ua
let ibint_supply_pct = (iint_high / iint_low - 1) * 100
let core_supply_pct = (core_high / core_low - 1) * 100
print ibcb_low_ua ibcb_high_ua ibcb_supply_pct
print ibring_low_ua ibring_high_ua ibring_supply_pct
print ibint_low_ua ibint_high_ua ibint_supply_pct
print core_supply_pct

meas tran ready_low max v(ready) from=12u to=29u
meas tran ready_t when v(ready)=0.6 rise=1 from=30u
let ready_us = (ready_t - 30.1u) * ua
print ready_us

meas tran trip_t when v(xb2.railok)=0.5 rise=last
meas tran trip_v find v(vds) at=trip_t
meas tran ready2_t when v(ready2)=0.5 rise=1
meas tran ready_v find v(vds) at=ready2_t
let ready_trip_us = (ready2_t - trip_t) * ua
print ready_trip_us
.endc
.end
