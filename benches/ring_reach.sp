ring reach against four times the bridge's own centre
.include ../spice/ring.spice
.include ../spice/bias.spice
.include ../spice/cb.spice
.include ../spice/bridge.spice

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

* the bridge alone, each half's legs driven in phase into a virtual ground
vbp bd 0 dc 0 ac 1
vbn bdn 0 dc 0 ac -1
xbridge bd bd bd bdn bdn bdn bop bon 0 bridge
vbop bop 0 0
vbon bon 0 0

.control
save vddr tap0 i(vbop) i(vbon)

* the ring at the pair's balance and fully steered either way; the slow side runs twice as long
let freqs = vector(3)
set values = ( 0 -0.3 0.3 )
let idx = 0
foreach lev $values
  alterparam vc = $lev
  reset
  let tlen = 16u
  if $lev < 0
    let tlen = 32u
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
  let idx = idx + 1
end

ac lin 1001 100k 600k
let ph = cph(i(vbop) - i(vbon))
meas ac fc when ph=0
let f4 = 4*fc
let f4_khz = f4/1e3
let reach_bal = freqs[0]/f4
let reach_lo = freqs[1]/f4
let reach_hi = freqs[2]/f4
print f4_khz reach_bal reach_lo reach_hi
.endc

.end
