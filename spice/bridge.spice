.subckt bridge dp0 dp1 dp2 dn0 dn1 dn2 outp outn vss

* positive half
* cs is 4.7 pF less the 0.46 pF that rsil lumps at its drive end, split 7:4:7 over the legs
xcsp0 dp0 sp cap_cmim w=33.10u l=33.10u
xcsp1 dp1 sp cap_cmim w=25.01u l=25.01u
xcsp2 dp2 sp cap_cmim w=33.10u l=33.10u
* 135 kohm with the contact resistance, 0.5 um for the highest resistance a square
xrsp sp xp vss rsil w=0.5u l=10.03m
* cp is 4.7 pF less the two rsil end capacitances on the middle node
xcpp xp vss cap_cmim w=50.15u l=50.15u
xrpp xp outp vss rsil w=0.5u l=10.03m

* negative half
xcsn0 dn0 sn cap_cmim w=33.10u l=33.10u
xcsn1 dn1 sn cap_cmim w=25.01u l=25.01u
xcsn2 dn2 sn cap_cmim w=33.10u l=33.10u
xrsn sn xn vss rsil w=0.5u l=10.03m
xcpn xn vss cap_cmim w=50.15u l=50.15u
xrpn xn outn vss rsil w=0.5u l=10.03m

.ends bridge
