.subckt drivers vdd vss chop legm leg0 legp dp0 dp1 dp2 dn0 dn1 dn2 ch chb chq chqb
* bridge legs: two stages in phase, three in antiphase, the first stage shared
* the last stage holds a leg below 150 ohm at ss_cold 1.08 V into 1.2 pF of Cs
xda0 legm da0 vdd vss drivers_inv wn=0.5u wp=1u
xdpb0 da0 dp0 vdd vss drivers_inv wn=4u wp=8u
xdnb0 da0 dnb0 vdd vss drivers_inv wn=1u wp=2u
xdnc0 dnb0 dn0 vdd vss drivers_inv wn=4u wp=8u

xda1 leg0 da1 vdd vss drivers_inv wn=0.5u wp=1u
xdpb1 da1 dp1 vdd vss drivers_inv wn=4u wp=8u
xdnb1 da1 dnb1 vdd vss drivers_inv wn=1u wp=2u
xdnc1 dnb1 dn1 vdd vss drivers_inv wn=4u wp=8u

xda2 legp da2 vdd vss drivers_inv wn=0.5u wp=1u
xdpb2 da2 dp2 vdd vss drivers_inv wn=4u wp=8u
xdnb2 da2 dnb2 vdd vss drivers_inv wn=1u wp=2u
xdnc2 dnb2 dn2 vdd vss drivers_inv wn=4u wp=8u

* first chopper: ch is the inverted divider phase, so that a ring above 4 f0 pushes current into vc1
* 0.2 ns edges into the switch gates of the buffer
xcha chop cha vdd vss drivers_inv wn=0.5u wp=1u
xchb cha chb vdd vss drivers_inv wn=2u wp=4u
xchd cha chd vdd vss drivers_inv wn=1u wp=2u
xche chd ch vdd vss drivers_inv wn=2u wp=4u

* second chopper, buffered apart from leg 0 so that its load cannot skew the leg
xcqa leg0 cqa vdd vss drivers_inv wn=0.5u wp=1u
xcqb cqa chq vdd vss drivers_inv wn=2u wp=4u
xcqd cqa cqd vdd vss drivers_inv wn=1u wp=2u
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
