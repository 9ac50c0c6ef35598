.subckt bias vdd vss en ready ibcb ibring irep ibint
* beta multiplier in weak inversion, 0.25 uA a branch: i = n ut ln(4) / r
xmn1 ng ng vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* weak diode on top of xmn1, for the gate of the pair's cascode
xmn1t ng2 ng2 ng vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* four unit devices, so the 4:1 ratio holds under mismatch
xmn2a nb ng ns vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2b nb ng ns vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2c nb ng ns vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2d nb ng ns vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the pair's cascode, at 64 times the density of xmn1t, so the pair's drain follows ng and not the rail
xmnc pg ng2 nb vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* about 170 kohm
xrs ns vss vss rhigh w=0.5u l=62u
* core nodes decoupled, so that the loop of the two mirrors cannot ring at 0.25 uA
xcpg pg vdd cap_cmim w=10u l=10u
xcng ng vss cap_cmim w=10u l=10u
* long pmos mirror for matching at 0.25 uA
xmp1 pa pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 pg pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* every pmos mirror device has a cascode on pc, which holds its drain 0.1 to 0.3 v below the rail
* over corners; with the drains on the rail the current rose 6 to 10 % from 1.08 to 1.32 v
xmpc ng2 pc pa vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode gate, a weak diode on a quarter branch, about 0.17 v below pg at tt
xmcn nc ng vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascoded, because its current sets the mirror devices' drain level
xmcc pc ng2 nc vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcp pc pc vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* outputs, 2.5 times the branch current each
* the core keeps running while en is low, and series switches stop the outputs,
* because switching the mirror gates would share charge with pg and upset the core
xmo1a xcb pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo1b xcb pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo1c xcb pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc1 ocb pc xcb vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xso1 ibcb enb ocb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo2a oring pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo2b oring pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo2c oring pg vdd vdd sg13_lv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
* the ring's switch sits above the cascode, which the trickle shares while en is low
xso2 xring enb oring vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* an eighth of the ring current stays on while en is low, so that the ring's
* mid-window level keeps driving the integrator's preset
xmo2t xring pg vdd vdd sg13_lv_pmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmc2 ibring pc xring vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* integrator amplifier bias, one branch current, stopped with en like the buffer's
xmo4 xint pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc4 oint pc xint vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xso4 ibint enb oint vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* keep-alive sink for the buffer's replica of dio while en is low, sized so that rep sits within 11 mv of
* its running level at every corner and supply end; off while en is high, where two sink-finger copies of
* the buffer's bias feed the replica and follow the supply as the sinks do
xmo3 orep ng vss vss sg13_lv_nmos w=7.6u l=1u ng=1 as=2.584p ad=2.584p ps=15.88u pd=15.88u
xso3 irep enb orep vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up: a weak pull-up on sense against twice the core current
* the pull-up is gated by ng2, because with its gate on vss it outgrew xmsd at ss_cold 1.32 v
xmsu sense ng2 vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsd sense ng vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* long, and sourced at ns, so that its gate sits below its source once the core runs;
* what it still leaks at ff_hot flows through the resistor, so it displaces pair current
* instead of adding to the mirror's
xmst pg sense ns vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* the cascode gate has no current either until ng rises; its leakage only moves the mirror drains
xmsc pc sense vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* enable
xeni en enb vdd vss bias_inv

* rail trip
* railok rises once vdd exceeds vgs(xmtd) + i r(xrt) + vsg(xmt1), 0.77 to 0.93 v over corners;
* the resistor's ptat drop cancels the falling thresholds of two wide devices in weak inversion
xmt2 tg pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* about 1.7 mohm, the ptat share of the trip
xrt tg td vss rhigh w=0.5u l=610u
* wide, for the steepest fall with temperature
xmtd td td vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt1 railok tg vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* a quarter of the branch current
xmt3 railok ng vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* a starved core shrinks both sides of the comparison, so below 0.35 v railok would pass;
* the guard holds it low until i r(xrt) has grown to about 0.12 v, a third of the final current
xgp guard pg vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 500 times weaker than xmtd at one vgs, so that it wins only once the ptat drop has built up
xgn guard tg vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xgd railok guard vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ready: a 60 nA copy charges 0.18 pF past an inverter threshold near 0.7 vdd, about 2 us after the trip;
* the preset only has to short the integrator's capacitor by then
xmrc tim pg vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xct tim vss cap_cmim w=11u l=11u
* wide, so that it holds tim while the start-up pulls pg to ground below 0.5 v
xrst tim hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold en railok hold vdd vss bias_nand2
* long devices keep the slow crossing from drawing much current
xrd1 tim rdb vdd vss bias_inv wn=0.15u wp=0.6u lenn=4u lenp=1u
xrd2 rdb ready vdd vss bias_inv

* estimated wire loads
cwire_pg pg vss 5f
cwire_ng ng vss 5f
cwire_ng2 ng2 vss 3f
cwire_pc pc vss 5f
cwire_ready ready vss 2f
.ends bias

.subckt bias_inv a y vdd vss wn=0.3u wp=0.6u lenn=0.13u lenp=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l={lenn} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l={lenp} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends bias_inv

.subckt bias_nand2 a b y vdd vss
xmn1 y a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn2 n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends bias_nand2
