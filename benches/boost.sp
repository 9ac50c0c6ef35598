cb booster loop gain with the choppers static
.include ../spice/bias.spice
.include ../spice/cb.spice
.include ../spice/bridge.spice

vdd vdd 0 {vdd}

* bias from the bias cell, its ring output into a copy of the ring's input diode
xbias vdd 0 vdd ready ibcb ibring rep ibint bias
xlint ibint ibint 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vib ibcb ib 0
xmring ibring ibring 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vch ch 0 {vdd}
vchb chb 0 0
vchq chq 0 {vdd}
vchqb chqb 0 0

* bridge legs at ac ground through the drivers' on-resistance
vleg leg 0 {vdd/2}
rdp0 leg dp0 150
rdp1 leg dp1 150
rdp2 leg dp2 150
rdn0 leg dn0 150
rdn1 leg dn1 150
rdn2 leg dn2 150
xbridge dp0 dp1 dp2 dn0 dn1 dn2 inp inn 0 bridge

* integrator capacitor, and a weak hold at the replica of dio, where the loop locks vc1
cvc1 out vdd 80p
ehold hold 0 rep 0 1
rhold hold out 1meg

* each booster input closes its loop at dc through lp or ln and is driven in ac through cp or cn
lp inp senp 1e6
cp senp tp 1
vtp tp 0 dc 0 ac 1
ln inn senn 1e6
cn senn tn 1
vtn tn 0 dc 0 ac 0
xdut vdd 0 inp inn senp senn ch chb chq chqb ib out rep cb_core

.control
save i(vib)
op
let ib_ua = i(vib) * 1e6

save v(inp) v(inn) v(senp) v(senn)
ac dec 20 1k 1g
let loop = -v(inp) / v(senp)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac ugf_p when loop_db = 0
meas ac ph_p find loop_ph at = ugf_p
meas ac a0_db_p find loop_db at = 1k
let a0_3db_p = a0_db_p - 3
meas ac pole_p when loop_db = a0_3db_p
let pm_p = 180 + ph_p
let a0_p = 10 ^ (a0_db_p / 20)

alter vtp acmag = 0
alter vtn acmag = 1
ac dec 20 1k 1g
let loop = -v(inn) / v(senn)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac ugf_n when loop_db = 0
meas ac ph_n find loop_ph at = ugf_n
meas ac a0_db_n find loop_db at = 1k
let a0_3db_n = a0_db_n - 3
meas ac pole_n when loop_db = a0_3db_n
let pm_n = 180 + ph_n
let a0_n = 10 ^ (a0_db_n / 20)

let pm_deg = ac1.pm_p * (ac1.pm_p le pm_n) + pm_n * (pm_n lt ac1.pm_p)
let ugf_p = ac1.ugf_p
let a0_p = ac1.a0_p
let pole_p = ac1.pole_p
let pm_p = ac1.pm_p
let ib_ua = op1.ib_ua
print ib_ua ugf_p a0_p pole_p pm_p ugf_n a0_n pole_n pm_n pm_deg
.endc
.end
