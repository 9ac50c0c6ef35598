start-up of bias, preset and ring: enable step, supply ramps, zero-current start and a 1.03 V rail
.include ../spice/bias.spice
.include ../spice/ring.spice
.include ../spice/integrator.spice
.include ../spice/cb.spice
.param vdd=1.2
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
vsup vdd 0 pwl(0 0 {tsup} 0 {tsup+ramp} {vstop > 0 ? vstop : vdd})
vsen enx 0 pwl(0 0 {ten} 0 {ten+ten_rise} {vstop > 0 ? vstop : vdd})
ren enx en 1k

xbias vdd 0 en ready ibcb ibring rep ibint bias
vmrg ibring ibr 0
xring vdd 0 en ready vc2 ibr rep vmid t0 t1 t2 t3 t4 t5 t6 t7 t8 ring
* the notch is parked on its transfer phase, so vc2 holds the preset level once released
vq q 0 0
rq0 q q0 1k
rq1 q q1 1k
xint vdd 0 en ready ibint rep vmid vc1 vc2 q0 q1 integrator
* the reference run forces vc2 to the preset level
evc2 vc2f 0 vmid 0 1
rvc2 vc2f vc2 {rforce}
* the buffer on the bias output, for its replica of dio that sets vmid; choppers static, its output into vc1
vmcb ibcb dcb 0
xcb vdd 0 cbp cbn vdd 0 vdd 0 dcb vc1 rep cb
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

.control
set num_threads=1
* the first call prints nothing and only starts the clock, so that each later call times its own case
rusage cputime

* reference: steady supply, vc2 forced to the preset level
alterparam rforce=1
reset
tran 2n 55u 0 20n uic
write start_ref.raw v(t0) v(t1) i(vmcb) i(vmrg) i(vsup) v(ready) v(en) v(vdd) v(vmid) v(vc2)
rusage cputime

* enable step on a settled supply
alterparam rforce=1e12
alterparam ten=30u
alterparam ten_rise=1n
reset
tran 2n 80u 0 20n uic
write start_step.raw v(t0) v(t1) i(vmcb) i(vmrg) v(ready) v(en) v(vdd) v(vmid) v(vc1) v(vc2)
rusage cputime

* zero-current start: a fast supply step drags pg to the rail through its decoupling
alterparam ramp=0.1u
alterparam ten=1u
alterparam ten_rise=0.1u
reset
tran 2n 50u 0 20n uic
write start_zero.raw v(t0) v(t1) i(vmcb) i(vmrg) v(ready) v(en) v(vdd) v(vmid) v(vc1) v(vc2)
rusage cputime

* 10 us supply ramp, enable tied high
alterparam ramp=10u
alterparam ten_rise=10u
reset
tran 2n 60u 0 20n uic
write start_ramp10.raw v(t0) v(t1) i(vmcb) i(vmrg) v(ready) v(en) v(vdd) v(vmid) v(vc1) v(vc2)
rusage cputime

* rail stopping at 1.03 v, where ready must still rise
alterparam vstop=1.03
reset
tran 2n 55u 0 20n uic
write start_rail103.raw v(t0) v(t1) i(vmcb) i(vmrg) v(ready) v(en) v(vdd)
rusage cputime

* 1 ms supply ramp, enable tied high
alterparam vstop=0
alterparam ramp=1000u
alterparam ten_rise=1000u
reset
tran 2n 1015u 0 50n uic
write start_ramp1000.raw v(t0) v(t1) i(vmcb) i(vmrg) v(ready) v(en) v(vdd) v(vmid) v(vc1) v(vc2)
rusage cputime
.endc
.end
