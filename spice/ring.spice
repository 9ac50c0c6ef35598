.subckt ring vdd vss en ready vc2 ib rep vmid tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8

* enable and release logic
xlan1 runb en lmid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlan2 lmid ready vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlap1 runb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlap2 runb ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlrn run runb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlrp run runb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* bias input
* diode of the bias cell's ring current, which now feeds only the amplifier and follower bias
xmib ib ib vss vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* no enable here: while en is low the bias still sends an eighth of its current, which keeps
* vmid driven for the preset while the ring is held
xcib ib vss cap_cmim w=10u l=10u

* follower and amplifier bias
* a 0.6/2 um copy, so that the amplifier and the vmid follower carry the currents they were sized for
xmrt vpt ib vss vss sg13_lv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmtp vpt vpt vdd vdd sg13_lv_pmos w=1.14u l=1u ng=1 as=0.388p ad=0.388p ps=2.96u pd=2.96u
xcpt vpt vdd cap_cmim w=10u l=10u

* supply fraction, a ninth of the rail on nine equal rhigh units, so that the ratio holds over corners;
* 735 um each, about 21 mohm in all, so that it draws about 56 na at tt
xrd1 vdd vd1 vss rhigh w=0.5u l=735u
xrd2 vd1 vd2 vss rhigh w=0.5u l=735u
xrd3 vd2 vd3 vss rhigh w=0.5u l=735u
xrd4 vd3 vd4 vss rhigh w=0.5u l=735u
xrd5 vd4 vd5 vss rhigh w=0.5u l=735u
xrd6 vd5 vd6 vss rhigh w=0.5u l=735u
xrd7 vd6 vd7 vss rhigh w=0.5u l=735u
xrd8 vd7 vref vss rhigh w=0.5u l=735u
xrd9 vref vss vss rhigh w=0.5u l=735u

* base current, vref forced onto rsil
* the ring's period at a fixed current follows the supply, because matched starvers swing its nodes
* rail to rail, so a base in proportion to vdd over rsil holds the ring at 4 f0 over the supply range
* tail at about 0.7 times the follower current, enough for the loop's pole on xcvo
xmot ot vpt vdd vdd sg13_lv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 4/2 um pmos inputs, because a millivolt of offset moves the base 0.8 %
xmi1 d1 vref ot vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmi2 vo rt ot vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* long nmos mirror load for the same reason
xml1 d1 d1 vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml2 vo d1 vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dominant pole of the base loop; rsil comes in six pieces, so that the follower's source sees only
* one piece's end capacitance and the second pole stays above 1 mhz
xcvo vo vss cap_cmim w=12u l=12u
* the rsil current splits 2:1 between the bias line and the pair's tail, so that the pair steers the same
* share of the base at every corner and can never stop the ring
xmref vbp vo rt vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmreft bd vo rt vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 33 mm of rsil in all, which sets the ring near 4 f0 at the pair's balance at tt
xrb1 rt rb1 vss rsil w=0.5u l=5.47m
xrb2 rb1 rb2 vss rsil w=0.5u l=5.47m
xrb3 rb2 rb3 vss rsil w=0.5u l=5.47m
xrb4 rb3 rb4 vss rsil w=0.5u l=5.47m
xrb5 rb4 rb5 vss rsil w=0.5u l=5.47m
xrb6 rb5 vss vss rsil w=0.5u l=5.47m

* tail copy, halved in the pmos mirror and doubled in the tail
xmbd bd bd vdd vdd sg13_lv_pmos w=1u l=2u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xmbt it bd vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* v-to-i pair
* tail diode and tail on the same two series fingers
xmtd1 it it tdm vss sg13_lv_nmos w=0.63u l=0.75u ng=1 as=0.214p ad=0.214p ps=1.9u pd=1.9u
xmtd2 tdm it vss vss sg13_lv_nmos w=0.63u l=0.75u ng=1 as=0.214p ad=0.214p ps=1.9u pd=1.9u
xmtail tm it vss vss sg13_lv_nmos w=1.26u l=0.75u ng=2 as=0.428p ad=0.428p ps=3.8u pd=3.8u
xmts tx it tm vss sg13_lv_nmos w=1.26u l=0.75u ng=2 as=0.428p ad=0.428p ps=3.8u pd=3.8u
* wide cascode at low density, so that tx sits low and the tail does not follow vmid with the supply
xmtc tail it tx vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* vc2 on the side that draws from vbp, so that the ring speeds up as vc2 rises above vmid, because the
* integrator inverts
xma na vmid tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb vbp vc2 tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* a's current returns to vbp through a 1:1 copy, so that the bias line carries the base plus b less a
xmsd na na vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsm vbp na vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ring bias lines
* diodes on the starvers' 0.5 um fingers at a quarter of them, because the threshold moves with finger width
xmps vbp vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpn vbn vbp vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnd vbn vbn vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcbp vbp vdd cap_cmim w=20u l=20u
xcbn vbn vss cap_cmim w=20u l=20u

* mid-window level, a class-ab follower of rep, the buffer's replica of its mirror diode, so that vc1 locks
* near dio (the buffer's output conductance then carries no supply drift)
* gn = rep + vgs and gp = rep - vsg, by equal currents in and out of rep, so that the replica's current
* stays that of its sink fingers; fed from vpt, because narrow short mirrors of ib spread 7:1 over corners
xmq3 vnq vpt vdd vdd sg13_lv_pmos w=0.4u l=1u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnq vnq vnq vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq1 gn vpt vdd vdd sg13_lv_pmos w=0.4u l=1u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmnr gn gn rep vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* xmpf is 1.5 times this device as xmnf is 1.5 times xmnr, so that with equal currents in both branches
* vmid sits at rep; a 1 um device here put vmid 38 mv below rep at ff_hot
xmpr gp gp rep vdd sg13_lv_pmos w=5.333u l=1u ng=1 as=1.813p ad=1.813p ps=11.35u pd=11.35u
* the same size as xmnq, so that it sinks what xmq1 sources
xmq2 gp vnq vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnf vdd gn vmid vss sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpf vss gp vmid vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* nine times the follower current while the ring is held, so that vmid settles 80 pF
* through the preset switch within the ready delay; the held level sits 3 to 4.5 mv above the running one
xsnb nbt run vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnb nbt gn vmid vss sg13_lv_nmos w=12u l=1u ng=4 as=2.04p ad=2.04p ps=15.36u pd=15.36u
xmpb pbt gp vmid vdd sg13_lv_pmos w=64u l=1u ng=8 as=12.24p ad=10.88p ps=86.72u pd=77.44u
xspb pbt runb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ring hold while en or ready is low
* n0 is held high so that the rest of the ring settles, and the release on ready launches exactly one edge
* its 0.1 fF of drain on a 75 fF node moves one stage delay by about 0.1 %, so the other nodes carry no dummy
xmhold n0 run vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ring stages
* starvers 4x the bias diodes on the same fingers, switches short so that the stage delay is set by the
* starved current
* mim load on every node, so that the ring follows the bridge capacitors over corners
xrp0a rp0 vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xrp0b n0 n8 rp0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn0b n0 n8 rn0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn0a rn0 vbn vss vss sg13_lv_nmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xcn0 n0 vss cap_cmim w=6u l=6u
xrp1a rp1 vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xrp1b n1 n0 rp1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn1b n1 n0 rn1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn1a rn1 vbn vss vss sg13_lv_nmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xcn1 n1 vss cap_cmim w=6u l=6u
xrp2a rp2 vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xrp2b n2 n1 rp2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn2b n2 n1 rn2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn2a rn2 vbn vss vss sg13_lv_nmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xcn2 n2 vss cap_cmim w=6u l=6u
xrp3a rp3 vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xrp3b n3 n2 rp3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn3b n3 n2 rn3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn3a rn3 vbn vss vss sg13_lv_nmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xcn3 n3 vss cap_cmim w=6u l=6u
xrp4a rp4 vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xrp4b n4 n3 rp4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn4b n4 n3 rn4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn4a rn4 vbn vss vss sg13_lv_nmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xcn4 n4 vss cap_cmim w=6u l=6u
xrp5a rp5 vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xrp5b n5 n4 rp5 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn5b n5 n4 rn5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn5a rn5 vbn vss vss sg13_lv_nmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xcn5 n5 vss cap_cmim w=6u l=6u
xrp6a rp6 vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xrp6b n6 n5 rp6 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn6b n6 n5 rn6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn6a rn6 vbn vss vss sg13_lv_nmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xcn6 n6 vss cap_cmim w=6u l=6u
xrp7a rp7 vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xrp7b n7 n6 rp7 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn7b n7 n6 rn7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn7a rn7 vbn vss vss sg13_lv_nmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xcn7 n7 vss cap_cmim w=6u l=6u
xrp8a rp8 vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xrp8b n8 n7 rp8 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn8b n8 n7 rn8 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn8a rn8 vbn vss vss sg13_lv_nmos w=2u l=1u ng=4 as=0.34p ad=0.34p ps=3.36u pd=3.36u
xcn8 n8 vss cap_cmim w=6u l=6u

* tap buffers
* long-channel first stage, because the ring node slews over a whole stage delay and a starved stage has too little gain
* output devices at 0.5 um to limit crowbar current on the first stage's edges
xbp0 b0 n0 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbn0 b0 n0 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xop0 tap0 b0 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon0 tap0 b0 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp1 b1 n1 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbn1 b1 n1 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xop1 tap1 b1 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon1 tap1 b1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp2 b2 n2 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbn2 b2 n2 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xop2 tap2 b2 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon2 tap2 b2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp3 b3 n3 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbn3 b3 n3 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xop3 tap3 b3 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon3 tap3 b3 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp4 b4 n4 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbn4 b4 n4 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xop4 tap4 b4 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon4 tap4 b4 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp5 b5 n5 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbn5 b5 n5 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xop5 tap5 b5 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon5 tap5 b5 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp6 b6 n6 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbn6 b6 n6 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xop6 tap6 b6 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon6 tap6 b6 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp7 b7 n7 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbn7 b7 n7 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xop7 tap7 b7 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon7 tap7 b7 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp8 b8 n8 vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbn8 b8 n8 vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xop8 tap8 b8 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xon8 tap8 b8 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire loads
cwire_n0 n0 vss 2f
cwire_n1 n1 vss 2f
cwire_n2 n2 vss 2f
cwire_n3 n3 vss 2f
cwire_n4 n4 vss 2f
cwire_n5 n5 vss 2f
cwire_n6 n6 vss 2f
cwire_n7 n7 vss 2f
cwire_n8 n8 vss 2f
cwire_tap0 tap0 vss 2f
cwire_tap1 tap1 vss 2f
cwire_tap2 tap2 vss 2f
cwire_tap3 tap3 vss 2f
cwire_tap4 tap4 vss 2f
cwire_tap5 tap5 vss 2f
cwire_tap6 tap6 vss 2f
cwire_tap7 tap7 vss 2f
cwire_tap8 tap8 vss 2f
cwire_vc2 vc2 vss 1f
cwire_vmid vmid vss 2f

.ends ring
