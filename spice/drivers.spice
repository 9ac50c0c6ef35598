.subckt drivers vdd vss chop legm leg0 legp dp0 dp1 dp2 dn0 dn1 dn2 ch chb chq chqb
* bridge legs: two stages in phase, three stages in antiphase
* the last stage holds a leg below 150 ohm at ss_cold 1.08 V into 1.2 pF of Cs
xdpa0 legm dpa0 vdd vss drivers_inv wn=0.5u wp=1u
xdpb0 dpa0 dp0 vdd vss drivers_inv wn=4u wp=8u
xdna0 legm dna0 vdd vss drivers_inv wn=0.5u wp=1u
xdnb0 dna0 dnb0 vdd vss drivers_inv wn=1u wp=2u
xdnc0 dnb0 dn0 vdd vss drivers_inv wn=4u wp=8u

xdpa1 leg0 dpa1 vdd vss drivers_inv wn=0.5u wp=1u
xdpb1 dpa1 dp1 vdd vss drivers_inv wn=4u wp=8u
xdna1 leg0 dna1 vdd vss drivers_inv wn=0.5u wp=1u
xdnb1 dna1 dnb1 vdd vss drivers_inv wn=1u wp=2u
xdnc1 dnb1 dn1 vdd vss drivers_inv wn=4u wp=8u

xdpa2 legp dpa2 vdd vss drivers_inv wn=0.5u wp=1u
xdpb2 dpa2 dp2 vdd vss drivers_inv wn=4u wp=8u
xdna2 legp dna2 vdd vss drivers_inv wn=0.5u wp=1u
xdnb2 dna2 dnb2 vdd vss drivers_inv wn=1u wp=2u
xdnc2 dnb2 dn2 vdd vss drivers_inv wn=4u wp=8u

* chopper clocks: 0.2 ns edges into the switch gates of the buffer
xcha chop cha vdd vss drivers_inv wn=0.5u wp=1u
xchb cha ch vdd vss drivers_inv wn=2u wp=4u
xchc chop chc vdd vss drivers_inv wn=0.5u wp=1u
xchd chc chd vdd vss drivers_inv wn=1u wp=2u
xche chd chb vdd vss drivers_inv wn=2u wp=4u

* second chopper, buffered apart from leg 0 so that its load cannot skew the leg
xcqa leg0 cqa vdd vss drivers_inv wn=0.5u wp=1u
xcqb cqa chq vdd vss drivers_inv wn=2u wp=4u
xcqc leg0 cqc vdd vss drivers_inv wn=0.5u wp=1u
xcqd cqc cqd vdd vss drivers_inv wn=1u wp=2u
xcqe cqd chqb vdd vss drivers_inv wn=2u wp=4u

* estimated wire loads
cwire_dp0 dp0 vss 5f
cwire_dp1 dp1 vss 5f
cwire_dp2 dp2 vss 5f
cwire_dn0 dn0 vss 5f
cwire_dn1 dn1 vss 5f
cwire_dn2 dn2 vss 5f
cwire_ch ch vss 3f
cwire_chb chb vss 3f
cwire_chq chq vss 3f
cwire_chqb chqb vss 3f
.ends drivers

.subckt drivers_inv a y vdd vss wn=0.5u wp=1u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends drivers_inv
