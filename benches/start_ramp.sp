start-up on a 1 ms supply ramp with enable tied high, after its reference run
.include ../spice/bias.spice
.include ../spice/ring.spice
.include ../spice/integrator.spice
.include ../spice/cb.spice
.include $ROOT/benches/start_fixture.inc

.control
set num_threads=1
* the first call prints nothing and only starts the clock, so that each later call times its own case
rusage cputime

* reference: vc2 forced to the preset level
alterparam settled=1
alterparam ten=0.5u
alterparam ten_rise=1n
alterparam rforce=1
reset
tran 2n 9.5u 0 20n
write start_ref.raw v(t0) v(t1) i(vmcb) i(vmrg) i(vmrep) i(vmint) v(ready) v(en) v(vdd) v(vmid) v(vc2)
echo case ref
rusage cputime

* 1 ms supply ramp, enable tied high
alterparam settled=0
alterparam rforce=1e12
alterparam ten=1u
alterparam ramp=1000u
alterparam ten_rise=1000u
reset
tran 2n 1005u 0 50n uic
write start_ramp1000.raw v(t0) v(t1) i(vmcb) i(vmrg) i(vmrep) i(vmint) v(ready) v(en) v(vdd) v(vmid) v(vc1) v(vc2)
echo case ramp1000
rusage cputime
.endc
.end
