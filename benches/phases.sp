divider, drivers and combiner on ideal ring taps of 1 us
.include ../spice/divider.spice
.include ../spice/drivers.spice
.include ../spice/combiner.spice
.param vdd=1.2
.param period=1u
vsup vdd 0 {vdd}
ven enx 0 pwl(0 0 2u 0 2.001u {vdd})
ren enx en 1k
vt0 t0x 0 pulse(0 {vdd} {0.000000*period} 50p 50p {period/2-50p} {period})
rt0 t0x tap0 200
vt1 t1x 0 pulse(0 {vdd} {0.555556*period} 50p 50p {period/2-50p} {period})
rt1 t1x tap1 200
vt2 t2x 0 pulse(0 {vdd} {0.111111*period} 50p 50p {period/2-50p} {period})
rt2 t2x tap2 200
vt3 t3x 0 pulse(0 {vdd} {0.666667*period} 50p 50p {period/2-50p} {period})
rt3 t3x tap3 200
vt4 t4x 0 pulse(0 {vdd} {0.222222*period} 50p 50p {period/2-50p} {period})
rt4 t4x tap4 200
vt5 t5x 0 pulse(0 {vdd} {0.777778*period} 50p 50p {period/2-50p} {period})
rt5 t5x tap5 200
vt6 t6x 0 pulse(0 {vdd} {0.333333*period} 50p 50p {period/2-50p} {period})
rt6 t6x tap6 200
vt7 t7x 0 pulse(0 {vdd} {0.888889*period} 50p 50p {period/2-50p} {period})
rt7 t7x tap7 200
vt8 t8x 0 pulse(0 {vdd} {0.444444*period} 50p 50p {period/2-50p} {period})
rt8 t8x tap8 200
xdiv vdd 0 en tap0 tap1 tap8 q0 q1 chop legm leg0 legp divider
xdrv vdd 0 chop legm leg0 legp dp0 dp1 dp2 dn0 dn1 dn2 ch chb chq chqb drivers
xcmb vdd 0 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 clk9 combiner
* leg loads as the bridge presents them, cs in series with rs to ground
xcl0 dp0 0 cap_cmim w=33.10u l=33.10u
xcl1 dp1 0 cap_cmim w=25.01u l=25.01u
xcl2 dp2 0 cap_cmim w=33.10u l=33.10u
xcl3 dn0 0 cap_cmim w=33.10u l=33.10u
xcl4 dn1 0 cap_cmim w=25.01u l=25.01u
xcl5 dn2 0 cap_cmim w=33.10u l=33.10u
cch ch 0 20f
cchb chb 0 20f
cchq chq 0 20f
cchqb chqb 0 20f
cclk clk9 0 10f
.control
tran 1n 7u
meas tran tch when v(ch)=0.6 rise=2
meas tran tm when v(dp0)=0.6 rise=2
meas tran t0 when v(dp1)=0.6 rise=2
meas tran tp when v(dp2)=0.6 rise=2
meas tran tn0 when v(dn1)=0.6 fall=2
meas tran tq when v(chq)=0.6 rise=2
let legm_t = (tm - tch)/1u
let leg0_t = (t0 - tch)/1u
let legp_t = (tp - tch)/1u
let dn_skew_ps = (tn0 - t0)*1e12
let chq_t = (tq - tch)/1u
print legm_t leg0_t legp_t dn_skew_ps chq_t
meas tran tc1 when v(clk9)=0.6 rise=10
meas tran tc2 when v(clk9)=0.6 rise=19
let clk9_periods = (tc2 - tc1)/1u
print clk9_periods
meas tran tr1 when v(ch)=0.4 rise=2
meas tran tr2 when v(ch)=0.8 rise=2
let ch_edge_ps = (tr2 - tr1)*1e12
print ch_edge_ps
.endc
.end
