ring oscillator frequency over the vc2 window
.include ../spice/ring.spice
.include ../spice/bias.spice
.include ../spice/cb.spice

* vc is vc2's offset from vmid, the replica level at the middle of the window
.param vc=0 iv=0

* supplies, bias and logic inputs
vsup vdd 0 {vdd}
vload vddl 0 {vdd}
* bias from the bias cell, and the buffer with its choppers static for its replica of dio (rep)
xbias vdd 0 vdd bready ibcb ib rep ibint bias
xlint ibint ibint 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb vdd 0 cbp cbn vdd 0 vdd 0 ibcb cbo rep cb
ecbo cbo 0 vmid 0 1
* the buffer's floating inputs start near their level, where plain newton from zero diverged
.nodeset v(cbp)=0.2 v(cbn)=0.2
ven enx 0 pulse(0 {vdd} 0.2u 2n 2n 1 2)
ren enx en 10k
vrdy rdyx 0 pulse(0 {vdd} 2u 2n 2n 1 2)
rrdy rdyx ready 10k

* control voltage through the integrator impedance, held on 80 pF to vdd
evm vmx 0 vmid 0 1
vvc vcx vmx {vc}
rvc vcx vc2 20k
cint vc2 vdd 80p

* vmid probe current for its source impedance
ivm 0 vmid {iv}

xring vdd 0 en ready vc2 ib rep vmid tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 ring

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
save vdd tap0 tap2 vmid vsup#branch
let levels = vector(7)
let freqs = vector(7)
let edges = 0
let keep = vector(4)
set values = ( -0.2 -0.15 -0.075 0 0.075 0.15 0.2 )
let idx = 0

foreach lev $values
  alterparam vc = $lev
  reset
  tran 5n 24u
  let half = v(vdd)[0]/2
  let t1 = 0
  let t2 = 0
  let t3 = 0
  * count from the second rising edge after release
  meas tran t1 when v(tap0)=$&half rise=2 td=2.1u
  meas tran t2 when v(tap0)=$&half rise=6 td=2.1u
  meas tran t3 when v(tap2)=$&half rise=1 td=$&t1
  let f = 0
  if t2 > t1
    let f = 4/(t2-t1)
    let m = 9*(t3-t1)*f
    if m > edges
      let edges = m
    end
  end
  let levels[idx] = $lev
  let freqs[idx] = f
  if idx = 3
    meas tran idd avg vsup#branch from=$&t1 to=$&t2
    meas tran vm avg v(vmid) from=$&t1 to=$&t2
    let keep[0] = idd
    let keep[1] = vm
  end
  let idx = idx + 1
end

let f_off_m200mv = freqs[0]
let f_off_m150mv = freqs[1]
let f_off_m75mv = freqs[2]
let f_off_0mv = freqs[3]
let f_off_p75mv = freqs[4]
let f_off_p150mv = freqs[5]
let f_off_p200mv = freqs[6]
print f_off_m200mv f_off_m150mv f_off_m75mv f_off_0mv f_off_p75mv f_off_p150mv f_off_p200mv

let idd_ua = -keep[0]*1e6
let kvco_per_v = (freqs[2]-freqs[4])/(0.15*freqs[3])
let vmid = keep[1]
print idd_ua
print kvco_per_v
print vmid
print edges

* vc2 offset from vmid for each lock frequency, -1 when out of reach
let targets = vector(3)
let targets[0] = 1.00e6
let targets[1] = 1.63e6
let targets[2] = 0.61e6
let found = 0*vector(3) - 1
let j = 0
while j < 3
  let i = 0
  while i < 6
    if freqs[i] >= targets[j]
      if freqs[i+1] < targets[j]
        let found[j] = levels[i] + (levels[i+1]-levels[i])*(freqs[i]-targets[j])/(freqs[i]-freqs[i+1])
      end
    end
    let i = i + 1
  end
  let j = j + 1
end
let off_1p00mhz = found[0]
let off_1p63mhz = found[1]
let off_0p61mhz = found[2]
print off_1p00mhz off_1p63mhz off_0p61mhz

* vmid source impedance, by a small probe current with the ring running
alterparam vc = 0
alterparam iv = 0
reset
tran 5n 4u
meas tran va avg v(vmid) from=3u to=4u
let keep[2] = va
alterparam iv = 50n
reset
tran 5n 4u
meas tran vb avg v(vmid) from=3u to=4u
let keep[3] = vb
let vmid_kohm = abs(keep[3]-keep[2])/50e-9/1e3
print vmid_kohm
.endc

.end
