ring oscillator frequency over the vc2 window
.include ../spice/ring.spice
.include ../spice/bias.spice
.include ../spice/cb.spice

* vc is vc2's offset from vmid
.param vc=0 vr={vdd}

* supplies, bias and logic inputs
vsup vdd 0 {vr}
vring vddr 0 {vr}
vload vddl 0 {vr}
* bias from the bias cell, and the buffer with its choppers static for its replica of dio (rep)
xbias vdd 0 vdd bready ibcb ib rep ibint bias
xlint ibint ibint 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb vdd 0 cbp cbn vdd 0 vdd 0 ibcb cbo rep cb
ecbo cbo 0 vmid 0 1
* the buffer's floating inputs start near their level, where plain newton from zero diverged
.nodeset v(cbp)=0.2 v(cbn)=0.2
ven enx 0 pulse(0 {vr} 0.2u 2n 2n 1 2)
ren enx en 10k
vrdy rdyx 0 pulse(0 {vr} 2u 2n 2n 1 2)
rrdy rdyx ready 10k

* control voltage through the integrator impedance, held on 80 pF
evm vmx 0 vmid 0 1
vvc vcx vmx {vc}
rvc vcx vc2 20k
cint vc2 vddr 80p

xring vddr 0 en ready vc2 ib rep vmid tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 ring

* divider and combiner gates, equal on every tap
xl0n l0 tap0 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl0p l0 tap0 vddl vddl sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl1n l1 tap1 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl1p l1 tap1 vddl vddl sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl2n l2 tap2 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl2p l2 tap2 vddl vddl sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl3n l3 tap3 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl3p l3 tap3 vddl vddl sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl4n l4 tap4 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl4p l4 tap4 vddl vddl sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl5n l5 tap5 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl5p l5 tap5 vddl vddl sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl6n l6 tap6 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl6p l6 tap6 vddl vddl sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl7n l7 tap7 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl7p l7 tap7 vddl vddl sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl8n l8 tap8 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl8p l8 tap8 vddl vddl sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
save vddr tap0 tap2 vmid rep vring#branch
let freqs = vector(5)
let keep = vector(4)
let fends = vector(2)
set values = ( 0 -0.05 -0.025 0.025 0.05 )
let idx = 0
let tstop = 14u

* balance first, whose period sets every later run's length, doubled on the slow side
foreach lev $values
  alterparam vc = $lev
  reset
  let tlen = tstop
  if $lev < 0
    let tlen = 2*tstop
  end
  tran 5n $&tlen
  let half = v(vddr)[0]/2
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(tap0)=$&half rise=2 td=2.1u
  meas tran t2 when v(tap0)=$&half rise=5 td=2.1u
  let f = 0
  if t2 > t1
    let f = 3/(t2-t1)
  end
  let freqs[idx] = f
  if idx = 0
    meas tran t3 when v(tap2)=$&half rise=1 td=$&t1
    meas tran idd avg vring#branch from=$&t1 to=$&t2
    meas tran vm avg v(vmid) from=$&t1 to=$&t2
    meas tran vp avg v(rep) from=$&t1 to=$&t2
    let keep[0] = idd
    let keep[1] = vm - vp
    let keep[2] = 9*(t3-t1)*f
    let tstop = 2.1u + 7/f
  end
  let idx = idx + 1
end

let f_bal = freqs[0]
let f_m50mv = freqs[1]
let f_m25mv = freqs[2]
let f_p25mv = freqs[3]
let f_p50mv = freqs[4]
print f_bal f_m50mv f_m25mv f_p25mv f_p50mv
let steer_m50_pct = 100*(f_m50mv/f_bal - 1)
let steer_p50_pct = 100*(f_p50mv/f_bal - 1)
let gain_per_v = (f_p25mv - f_m25mv)/(0.05*f_bal)
let sign = 1
if f_p50mv < f_m50mv
  let sign = -1
end
let idd_ua = -keep[0]*1e6
let vmid_rep_mv = keep[1]*1e3
let edges = keep[2]
print steer_m50_pct steer_p50_pct gain_per_v sign
print idd_ua vmid_rep_mv edges

* balance at both supply ends
alterparam vc = 0
alterparam vr = vlow
reset
tran 5n $&tstop
let half = v(vddr)[0]/2
meas tran t1 when v(tap0)=$&half rise=2 td=2.1u
meas tran t2 when v(tap0)=$&half rise=5 td=2.1u
let fends[0] = 3/(t2-t1)
alterparam vr = vhigh
reset
tran 5n $&tstop
let half = v(vddr)[0]/2
meas tran t1 when v(tap0)=$&half rise=2 td=2.1u
meas tran t2 when v(tap0)=$&half rise=5 td=2.1u
let fends[1] = 3/(t2-t1)
let supply_pct = 100*(fends[1]/fends[0] - 1)
print supply_pct
.endc

.end
