start-up of bias, preset and ring: enable step, supply ramps, zero-current start and a 1.03 V rail
.include ../spice/bias.spice
.include ../spice/ring.spice
.include ../spice/integrator.spice
.include ../spice/cb.spice
.include $ROOT/benches/start_fixture.inc

.control
set num_threads=1
* the first call prints nothing and only starts the clock, so that each later call times its own case
rusage cputime

* the two enable steps start from the operating point with the supply settled and en low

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

* enable step
alterparam rforce=1e12
reset
tran 2n 9.5u 0 20n
write start_step.raw v(t0) v(t1) i(vmcb) i(vmrg) i(vmrep) i(vmint) v(ready) v(en) v(vdd) v(vmid) v(vc1) v(vc2)
echo case step
rusage cputime

* zero-current start: a fast supply step drags pg to the rail through its decoupling
alterparam settled=0
alterparam ramp=0.1u
alterparam ten=1u
alterparam ten_rise=0.1u
reset
tran 2n 10.5u 0 20n uic
write start_zero.raw v(t0) v(t1) i(vmcb) i(vmrg) i(vmrep) i(vmint) v(ready) v(en) v(vdd) v(xbias.pg) v(vmid) v(vc1) v(vc2)
echo case zero
rusage cputime

* 10 us supply ramp, enable tied high
alterparam ramp=10u
alterparam ten_rise=10u
reset
tran 2n 17u 0 20n uic
write start_ramp10.raw v(t0) v(t1) i(vmcb) i(vmrg) i(vmrep) i(vmint) v(ready) v(en) v(vdd) v(vmid) v(vc1) v(vc2)
echo case ramp10
rusage cputime

* rail stopping at 1.03 v, where ready must still rise
alterparam vstop=1.03
reset
tran 2n 15u 0 20n uic
write start_rail103.raw v(t0) v(t1) v(ready) v(en) v(vdd)
echo case rail103
rusage cputime
.endc
.end
