notch delay from steps of the integrator output at four phases of the drive period
.include ../spice/bias.spice
.include ../spice/cb.spice
.include ../spice/ring.spice
.include ../spice/integrator.spice
.param fdrv=250k
.param per={1/fdrv}
.param qstep=0.4p
.param tpulse=400n

.option trtol=1

vdd vdd 0 {vdd}

* bias from the bias cell, the buffer for rep with its output held at vmid, the ring held for vmid
xbias vdd 0 vdd bready ibcb ibring rep ibint bias
vch ch 0 {vdd}
vchb chb 0 0
vchq chq 0 {vdd}
vchqb chqb 0 0
xcb vdd 0 cbp cbn ch chb chq chqb ibcb cbo rep cb
ecbo cbo 0 vmid 0 1
xring vdd 0 vdd 0 vc2 ibring rep vmid t0 t1 t2 t3 t4 t5 t6 t7 t8 ring

* johnson outputs at the drive frequency, q1 a quarter period after q0
vq0 q0s 0 pulse(0 {vdd} 0 1n 1n {per/2 - 1n} {per})
vq1 q1s 0 pulse(0 {vdd} {per/4} 1n 1n {per/2 - 1n} {per})
rq0 q0s q0 1k
rq1 q1s q1 1k

* preset until 2 us
vrdy rdys 0 pwl(0 0 2u 0 2.001u {vdd})
rrdy rdys ready 1k
xdut vdd 0 vdd ready ibint rep vmid vc1 vc2 q0 q1 integrator

* charge packets of 1 ua into vc1 step vo by qstep / 80 pF, small enough that the amplifier stays linear,
* alternately down and up, each a quarter period later in phase than the one before
* (an eighth, three, five and seven eighths of a period after q0 rises)
.param t1={14u + per/8}
.param t2={t1 + 3.25*per}
.param t3={t2 + 3.25*per}
.param t4={t3 + 3.25*per}
.param ip={qstep/tpulse}
ipk 0 vc1 pwl(0 0 {t1} 0 {t1+1n} {ip} {t1+tpulse} {ip} {t1+tpulse+1n} 0
+ {t2} 0 {t2+1n} {-ip} {t2+tpulse} {-ip} {t2+tpulse+1n} 0
+ {t3} 0 {t3+1n} {ip} {t3+tpulse} {ip} {t3+tpulse+1n} 0
+ {t4} 0 {t4+1n} {-ip} {t4+tpulse} {-ip} {t4+tpulse+1n} 0)

.control
save v(vc2) v(xdut.vo) v(xdut.xcore.sa) v(xdut.xcore.sb) v(xdut.xcore.tr)
tran 2n 68u 0 5n

* non-overlap: the lower of two phases, at its highest while the notch runs, must stay well below a threshold
let sa = v(xdut.xcore.sa)
let sb = v(xdut.xcore.sb)
let tr = v(xdut.xcore.tr)
let ovl_a = sa * (sa le tr) + tr * (tr lt sa)
let ovl_b = sb * (sb le tr) + tr * (tr lt sb)
meas tran overlap_sa_tr max ovl_a from = 4u to = 68u
meas tran overlap_sb_tr max ovl_b from = 4u to = 68u

* vc2's ripple over the period before the first step, from the switches' charge injection
meas tran vc2_pp pp v(vc2) from = 10u to = 14u
let vc2_ripple_mv = 1000 * vc2_pp
print vc2_ripple_mv

* mean delay of each response, the integral of one less the normalised response over three periods,
* taken for vc2 and for vo; the notch's delay is the difference
* every window is whole periods long, so that vc2's ripple at the drive frequency drops out
* per and t1 as in the netlist
let per = 4u
let t1 = 14.5u
let k = 0
let dsum = 0
let dmax = 0
let dmin = 10
repeat 4
  let ts = t1 + k * 3.25 * per
  let tb = ts - per
  let tf = ts + 2 * per
  let te = ts + 3 * per
  meas tran c0 avg v(vc2) from = $&tb to = $&ts
  meas tran cf avg v(vc2) from = $&tf to = $&te
  meas tran ci integ v(vc2) from = $&ts to = $&te
  meas tran o0 avg v(xdut.vo) from = $&tb to = $&ts
  meas tran of avg v(xdut.vo) from = $&tf to = $&te
  meas tran oi integ v(xdut.vo) from = $&ts to = $&te
  let w = te - ts
  let dc2 = w - (ci - c0 * w) / (cf - c0)
  let dvo = w - (oi - o0 * w) / (of - o0)
  let d = (dc2 - dvo) / per
  let dsum = dsum + d
  if k = 0
    let vo_first = of - o0
    let vc2_first = cf - c0
  end
  let dmax = d * (d ge dmax) + dmax * (dmax gt d)
  let dmin = d * (d le dmin) + dmin * (dmin lt d)
  let k = k + 1
end
let notch_delay_periods = dsum / 4
let notch_delay_max = dmax
let notch_delay_min = dmin
* sign: the first packet flows into vc1, so both steps must be negative
let vo_step_mv = 1000 * vo_first
let vc2_step_mv = 1000 * vc2_first
print notch_delay_periods notch_delay_min notch_delay_max vo_step_mv vc2_step_mv
.endc
.end
