integrator amplifier loop, current steps at vc1, dc error current and preset switch
.include ../spice/bias.spice
.include ../spice/cb.spice
.include ../spice/ring.spice
.include ../spice/integrator.spice
.param fdrv=250k
.param istep=4.5u

.option trtol=1

vdd vdd 0 {vdd}

* bias from the bias cell
xbias vdd 0 vdd bready ibcb ibring rep ibint bias

* buffer with its choppers static and no bridge current, its inputs settled by the sinks as in cb_dc
vch ch 0 {vdd}
vchb chb 0 0
vchq chq 0 {vdd}
vchqb chqb 0 0
ip 0 inp 0
in 0 inn 0
xcb vdd 0 inp inn ch chb chq chqb ibcb cbout rep cb
rcbo cbout vc1 1
rcbx cbout lk1 1e15

* ring held, so that vmid is driven and vc2 sees the pair's gate
xring vdd 0 vdd 0 vc2 ibring rep vmid t0 t1 t2 t3 t4 t5 t6 t7 t8 ring

* notch parked on its transfer phase, a gigaohm giving vc2 and the shared caps a dc level
* (with a teraohm newton found no dc solution at ss_cold)
vq0 q0s 0 0
vq1 q1s 0 0
rq0 q0s q0 1k
rq1 q1s q1 1k
venr enr 0 {vdd}
renr enr ready 1k
rvc2 vc2 vmid 1e9

vint vdd vddi 0
xdut vddi 0 vdd ready ibint rep vmid vc1 inm vo vc2 q0 q1 integrator_core

* loop broken at the amplifier's input: dc through rbrk, ac through cinj
* a coil from vo to vc1 sets the operating point as a follower and carries the buffer's static current
* (a series source in place of rbrk and cinj left newton without a dc solution)
rbrk vc1 inm 1e9
cinj inm inj 1
vinj inj 0 dc 0 ac 1
lfb vo fb 1e6
rfb fb vc1 1

* square current at vc1 for the step run, reversing every half drive period
isq1 0 vc1 pulse(0 {2*istep} {2u + 0.5/fdrv} 1n 1n {0.5/fdrv - 1n} {1/fdrv})
isq2 0 vc1 pulse(0 {-istep} 2u 1n 1n 1 2)

* forcing sources for the dc error current, disconnected until the leakage run
elk1 lk1 0 rep 0 1
vlk1 lk1 lk1a 0
rlk1 lk1a vc1 1e15
elko lko lkom vmid 0 1
vlko lkom 0 0.02
rlko lko vo 1e15
elk2 lk2 lk2m vmid 0 1
vlk2m lk2m 0 0.02
vlk2 lk2 lk2a 0
rlk2 lk2a vc2 1e15

* levels below the rail as found at the corners; fixed levels left gmin and source stepping without a
* solution at ss, wcs passives, 125 C and 1.08 V
.nodeset v(inp)=0.2 v(inn)=0.2 v(vc1)={vdd-0.5} v(vo)={vdd-0.5} v(inm)={vdd-0.5} v(vc2)={vdd-0.5}
+ v(xdut.x)={vdd-0.37} v(xdut.d1)={vdd-0.37} v(xdut.tail)={vdd-0.73}

.control
* operating point and supply
save i(vint) i(lfb) v(vdd) v(vc1) v(rep) v(vo) v(vmid) v(vc2) v(xdut.x) v(xdut.d1) v(xdut.tail) v(xdut.y) v(ibint)
op
let idd_ua = i(vint) * 1e6
* the buffer's static output current, which the amplifier's output carries through lfb in this run
let icb_ua = i(lfb) * 1e6
let vsup = v(vdd)
let vc1_op = v(vc1)
let rep_v = v(rep)
let vmid_v = v(vmid)
let tail_v = v(xdut.tail)
let x_v = v(xdut.x)
let d1_v = v(xdut.d1)
let ib_v = v(ibint)
* y rests at ib through its resistor only in a true dc solution, not after a transient operating point
let y_ib_mv = 1000 * (v(xdut.y) - v(ibint))
print idd_ua icb_ua vc1_op rep_v vmid_v tail_v x_v d1_v ib_v y_ib_mv v(vo)
set dc_solution = 0
if abs(y_ib_mv) < 1
  set dc_solution = 1
else
  echo "no dc solution: y sits $&y_ib_mv mV from ib, the margin is not taken"
end

* loop gain
save v(vc1) v(inm)
ac dec 40 1k 100meg
let loop = -v(vc1) / v(inm)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db = 0
meas ac ph_ugf find loop_ph at = ugf_hz
meas ac a_1k_db find loop_db at = 1k
meas ac a_fdrv_db find loop_db at = 250k
* a margin taken about a transient operating point is not printed, so that the run fails
if $dc_solution > 0
  let pm_deg = 180 + ph_ugf
  print pm_deg
end
print ugf_hz a_1k_db a_fdrv_db

* square current: loop closed, preset off
save v(vc1) v(rep) v(vo)
alter rbrk = 1
alter cinj = 1e-18
tran 2n 26u 0 5n
let err = v(vc1) - v(rep)
meas tran vc1_max max err from = 10u to = 26u
meas tran vc1_min min err from = 10u to = 26u
meas tran vc1_avg avg err from = 10u to = 26u
meas tran vc1_rest avg err from = 1.5u to = 2u
meas tran vo_max max v(vo) from = 10u to = 26u
meas tran vo_min min v(vo) from = 10u to = 26u
let vc1_exc_mv = 1000 * (abs(vc1_max - vc1_avg) * (abs(vc1_max - vc1_avg) ge abs(vc1_min - vc1_avg)) + abs(vc1_min - vc1_avg) * (abs(vc1_min - vc1_avg) gt abs(vc1_max - vc1_avg)))
let vc1_rep_mv = 1000 * vc1_rest
let vc1_rep_sq_mv = 1000 * vc1_avg
print vc1_exc_mv vc1_rep_mv vc1_rep_sq_mv vo_max vo_min

* the same with the buffer's own reversal, 4.5 ua from peak to peak
alterparam istep=2.25u
reset
alter rbrk = 1
alter cinj = 1e-18
tran 2n 26u 0 5n
let err = v(vc1) - v(rep)
meas tran half_max max err from = 10u to = 26u
meas tran half_min min err from = 10u to = 26u
meas tran half_avg avg err from = 10u to = 26u
let vc1_exc_half_mv = 1000 * (abs(half_max - half_avg) * (abs(half_max - half_avg) ge abs(half_min - half_avg)) + abs(half_min - half_avg) * (abs(half_min - half_avg) gt abs(half_max - half_avg)))
print vc1_exc_half_mv

* dc error current at vc1 and vc2, the buffer's output moved to a source, vc1 forced to rep,
* vo and vc2 forced 20 mv above vmid
alter rcbo = 1e15
alter rcbx = 1
alter rfb = 1e15
alter rlk1 = 1
alter rlko = 1
alter rlk2 = 1
alter rvc2 = 1e15
save i(vlk1) i(vlk2)
op
let leak_vc1_pa = -1e12 * i(vlk1)
let leak_vc2_pa = -1e12 * i(vlk2)
print leak_vc1_pa leak_vc2_pa

* preset switch on vc2, from the current that 20 mv between vc2 and vmid drives
alter venr dc = 0
op
let rpre_vc2_kohm = 0.02 / abs(i(vlk2)) / 1000
print rpre_vc2_kohm
.endc
.end
