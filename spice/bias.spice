.subckt bias vdd vss en ready ibcb ibring irep ibint
* beta multiplier in weak inversion, 0.2 uA a branch: i = n ut ln(4) / r
xmn1 ng ng vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* four unit devices, so the 4:1 ratio holds under mismatch
xmn2a pg ng ns vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2b pg ng ns vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2c pg ng ns vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2d pg ng ns vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* about 230 kohm, rhigh keeps it to 90 um
xrs ns vss vss rhigh w=0.5u l=84u
* core nodes decoupled, so that the loop of the two mirrors cannot ring at 0.2 uA
xcpg pg vdd cap_cmim w=10u l=10u
xcng ng vss cap_cmim w=10u l=10u
* long pmos mirror for matching at 0.2 uA
xmp1 ng pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 pg pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* outputs, 2.5 times the branch current each
* the core keeps running while en is low, and series switches stop the outputs,
* because switching the mirror gates would share charge with pg and upset the core
xmo1a ocb pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo1b ocb pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo1c ocb pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xso1 ibcb enb ocb vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo2a oring pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo2b oring pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo2c oring pg vdd vdd sg13_lv_pmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xso2 ibring enb oring vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* an eighth of the ring current stays on while en is low, so that the ring's
* mid-window level keeps driving the integrator's preset
xmo2t ibring pg vdd vdd sg13_lv_pmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* integrator amplifier bias, one branch current, stopped with en like the buffer's
xmo4 oint pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xso4 ibint enb oint vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* keep-alive sink for the buffer's replica of dio while en is low, sized so that rep sits within 11 mv of
* its running level at every corner and supply end; off while en is high, where two sink-finger copies of
* the buffer's bias feed the replica and follow the supply as the sinks do
xmo3 orep ng vss vss sg13_lv_nmos w=7.6u l=1u ng=1 as=2.584p ad=2.584p ps=15.88u pd=15.88u
xso3 irep enb orep vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up: a few nA pull up sense, which twice the core current pulls down
xmsu sense vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsd sense ng vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* long, so that it leaks nothing into pg once sense is low
xmst pg sense vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* enable
xeni en enb vdd vss bias_inv

* rail trip
* railok rises once vdd exceeds vgs(xmtd) + i r(xrt) + vsg(xmt1), 0.73 to 0.95 v over corners;
* the resistor's ptat drop cancels the falling thresholds of two wide devices in weak inversion
xmt2 tg pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* about 2 mohm, the ptat share of the trip
xrt tg td vss rhigh w=0.5u l=735u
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

* ready: a 50 nA copy charges 0.6 pF past an inverter threshold near 0.7 vdd, 5 to 8 us after the trip;
* the loop corrects what the preset has not settled by then, and a longer delay pushes lock past the first windows
xmrc tim pg vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xct tim vss cap_cmim w=20u l=20u
* wide, so that it holds tim while the start-up pulls pg to ground below 0.5 v
xrst tim hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhold en railok hold vdd vss bias_nand2
* long devices keep the slow crossing from drawing much current
xrd1 tim rdb vdd vss bias_inv wn=0.15u wp=0.6u lenn=4u lenp=1u
xrd2 rdb ready vdd vss bias_inv

* estimated wire loads
cwire_pg pg vss 5f
cwire_ng ng vss 5f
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
