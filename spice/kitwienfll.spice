.subckt kitwienfll vdd vss en clk9
xbias vdd vss en ready ibcb ibring rep ibint bias
xring vdd vss en ready vc2 ibring rep vmid tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 ring
xdiv vdd vss tap0 tap1 tap8 q0 q1 chop legm leg0 legp divider
xdrv vdd vss chop legm leg0 legp dp0 dp1 dp2 dn0 dn1 dn2 ch chb chq chqb drivers
xbridge dp0 dp1 dp2 dn0 dn1 dn2 outp outn vss bridge
xcb vdd vss outp outn ch chb chq chqb ibcb vc1 rep cb
xint vdd vss en ready ibint rep vmid vc1 vc2 q0 q1 integrator
xcomb vdd vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 clk9 combiner
.ends kitwienfll

.include bias.spice
.include ring.spice
.include divider.spice
.include drivers.spice
.include bridge.spice
.include cb.spice
.include integrator.spice
.include combiner.spice
