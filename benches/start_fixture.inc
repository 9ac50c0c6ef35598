.param settled=0
.param vstop=0
.param tsup=1u
.param ramp=1u
.param ten=1u
.param ten_rise=1u
.param rforce=1e12

* the release on ready switches the ring, the preset and the vmid boost at once, and at ss_cold
* the default trtol stopped there on 'timestep too small', as the whole-circuit runs did at the divider
.option trtol=1

* ideal supply, because a source resistance stops the power-up on 'timestep too small'
vsup vdd 0 pwl(0 {settled*vdd} {tsup} {settled*vdd} {tsup+ramp} {vstop > 0 ? vstop : vdd})
vsen enx 0 pwl(0 0 {ten} 0 {ten+ten_rise} {vstop > 0 ? vstop : vdd})
ren enx en 1k

* bias outputs, each through its own ammeter
xbias vdd 0 en ready ibcb ibring irb ibint bias
vmrg ibring ibr 0
vmrep rep irb 0
vmint ibint ibi 0
xring vdd 0 en ready vc2 ibr rep vmid t0 t1 t2 t3 t4 t5 t6 t7 t8 ring

* the notch is parked on its transfer phase, so vc2 holds the preset level once released
vq q 0 0
rq0 q q0 1k
rq1 q q1 1k
xint vdd 0 en ready ibi rep vmid vc1 vc2 q0 q1 integrator

* the reference run forces vc2 to the preset level
evc2 vc2f 0 vmid 0 1
rvc2 vc2f vc2 {rforce}

* the buffer on the bias output, for its replica of dio that sets vmid; choppers static, its output into vc1
vmcb ibcb dcb 0
xcb vdd 0 cbp cbn vdd 0 vdd 0 dcb vc1 rep cb

* the buffer's inputs float at dc behind their booster loops, so the operating points start them near
* their running level
.nodeset v(cbp)=0.2 v(cbn)=0.2

* divider and combiner gate loads on the taps
cl0 t0 0 4f
cl1 t1 0 4f
cl2 t2 0 4f
cl3 t3 0 4f
cl4 t4 0 4f
cl5 t5 0 4f
cl6 t6 0 4f
cl7 t7 0 4f
cl8 t8 0 4f

