start-up of bias, preset and ring: enable step, supply ramps with enable tied high
.include ../spice/bias.spice
.include ../spice/ring.spice
.include ../spice/integrator.spice
.param vdd=1.2
.param ramp=1u
.param ten=20u
.param ten_rise=1n

* ideal supply, because a source resistance stops the power-up on 'timestep too small';
* with enable tied high its source follows the supply
vsup vdd 0 pwl(0 0 1u 0 {1u+ramp} {vdd})
ven enx 0 pwl(0 0 {ten} 0 {ten+ten_rise} {vdd})
ren enx en 1k

xbias vdd 0 en ready ibcb ibring bias
xring vdd 0 en ready vc2 ibring vmid t0 t1 t2 t3 t4 t5 t6 t7 t8 ring
* the notch is parked on its transfer phase, so vc2 holds the preset level
vq q 0 0
rq0 q q0 1k
rq1 q q1 1k
xint vdd 0 en ready vmid vc1 vc2 q0 q1 integrator
* buffer bias diode as the load of the bias output
vmcb ibcb dcb 0
xlcb dcb dcb 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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

* reference bias, enabled on a steady supply, for the correct enabled current
vref vddref 0 {vdd}
xbref vddref 0 vddref rref rcb rring bias
vmref rcb dref 0
xlref dref dref 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlrr rring rring 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
* operating point of the reference bias alone: the main supply is still at zero
op
print i(vmref) v(xbref.pg) v(vddref)
wrdata start_op.txt i(vmref) v(xbref.pg) v(vddref)

* enable step on a settled supply; the bias sits in its zero-current state until then
tran 2n 80u 0 20n uic
write start_step.raw v(t0) v(t1) i(vmcb) i(vmref) v(ready) v(en) v(vdd)

* 10 us supply ramp, enable tied high
alterparam ramp=10u
alterparam ten=1u
alterparam ten_rise=10u
reset
tran 2n 71u 0 20n uic
write start_ramp10.raw v(t0) v(t1) i(vmcb) i(vmref) v(ready) v(en) v(vdd)

* 1 ms supply ramp, enable tied high
alterparam ramp=1000u
alterparam ten_rise=1000u
reset
tran 2n 1061u 0 50n uic
write start_ramp1000.raw v(t0) v(t1) i(vmcb) i(vmref) v(ready) v(en) v(vdd)
.endc
.end
