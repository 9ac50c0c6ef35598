.subckt integrator vdd vss en ready ib rep vmid vc1 vc2 q0 q1
* the preset holds until the second drive period after ready, because the bridge's own start
* otherwise kicks vc2 about 30 mv and the ring 17 to 24 % fast
xrel vdd vss en ready q0 q1 armed integrator_release
xcore vdd vss en armed ib rep vmid vc1 vc1 vo vc2 q0 q1 integrator_core
.ends integrator

* charge pump counting drive periods
* cs charges to vdd while q1 is low and shares onto ca while q1 is high and q0 low, once a drive period;
* with cs at 0.6 of ca the level passes the preset gate's threshold (about half the supply) on the
* second transfer, 0.375 and 0.61 of the supply after the first two
.subckt integrator_release vdd vss en ready q0 q1 armed
xhold en ready hold vdd vss integrator_nand2
xq1b q1 q1b vdd vss integrator_inv
* minimum switches, since each moves only 58 fF once a drive period
xchg ns q1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* two pmos in series on the transfer, because an nmos would stop near vdd - vth at ss_cold 1.08 v
xsh1 ns q0 nx vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsh2 nx q1b armed vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* clear while en or ready is low; minimum, since the pump is stopped with the ring then
xclr armed hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 58 fF and 98 fF, a ratio of 0.6 that passes half the supply on the second transfer
xcs ns vss cap_cmim w=6.2u l=6.2u
xca armed vss cap_cmim w=8.1u l=8.1u
.ends integrator_release

* the amplifier's inverting input (inm) and output (vo) have pins of their own so that the
* integrator bench can open the loop on this netlist; integrator ties inm to vc1
.subckt integrator_core vdd vss en ready ib rep vmid vc1 inm vo vc2 q0 q1

* bias diode and tail, twice the bias current
xmbd ib ib vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtl tail ib vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, vc1 on the diode side so that current into vc1 lowers vo
xmin d1 inm tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrf x rep tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpd d1 d1 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpm x d1 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* lead network: above its zero the first stage gains only gm R, which puts the pole at x
* well above the loop's crossover, so that vo alone sets the roll-off
xrz x nz vss rhigh w=0.5u l=245u
xcz nz vdd cap_cmim w=36u l=36u

* class-ab output, about 0.5 ua at rest at tt
* the nmos copies the bias diode at a higher drain voltage and draws about twice its ratio
* the pmos runs near the mirror's current density at rest, so that x rests near d1 and the pair near balance
xmpo vo x vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmno vo y vss vss sg13_lv_nmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* the nmos gate follows x above about 40 khz and rests at the bias diode below, so that it sinks
* steps of several microamperes while its standing current stays a copy of ib
xcc x y cap_cmim w=36u l=36u
xry y ib vss rhigh w=0.5u l=735u

* integrating capacitor, ten mim devices because one is at most 5625 um2
xci0 vc1 vo cap_cmim w=73.0u l=73.0u
xci1 vc1 vo cap_cmim w=73.0u l=73.0u
xci2 vc1 vo cap_cmim w=73.0u l=73.0u
xci3 vc1 vo cap_cmim w=73.0u l=73.0u
xci4 vc1 vo cap_cmim w=73.0u l=73.0u
xci5 vc1 vo cap_cmim w=73.0u l=73.0u
xci6 vc1 vo cap_cmim w=73.0u l=73.0u
xci7 vc1 vo cap_cmim w=73.0u l=73.0u
xci8 vc1 vo cap_cmim w=73.0u l=73.0u
xci9 vc1 vo cap_cmim w=73.0u l=73.0u
* 10 pf on vc1 takes the buffer's current steps at the chopper edges before the amplifier follows
xcp0 vc1 vss cap_cmim w=58u l=58u
xcp1 vc1 vss cap_cmim w=58u l=58u

* notch
* ca and cb sample vo half a drive period apart and share onto vc2 once a period
* 2 pf each and 0.5 pf on vc2, referred to vss: with 0.6 pf and 38 ff referred to vmid, the sampling
* steps moved vmid, the switches' charge moved vc2 41 mv peak to peak, and the ring's period varied
* 8 % within each drive period, which moved the lock 3 % at tt and ff_hot
xca na vss cap_cmim w=36.5u l=36.5u
xcb nb vss cap_cmim w=36.5u l=36.5u
xch vc2 vss cap_cmim w=18u l=18u
* pmos wells at vmid, so that their junctions on the held nodes sit near zero bias and leak little
xsa vo na sa sab vmid vss integrator_tg
xsb vo nb sb sbb vmid vss integrator_tg
* the transfer switches open onto vc2's small capacitance, so their nmos is the wider to balance the pmos's
* larger channel charge at the vc2 level (at the sampling switches' sizes vc2 jumped 12 mv at each opening)
xta na vc2 tr trb vmid vss integrator_tg wn=1.2u wp=0.6u
xtb nb vc2 tr trb vmid vss integrator_tg wn=1.2u wp=0.6u
* dummy on vc2 with its drain and source tied, one switch's width on the opposite phase, so that it takes
* back the channel and overlap charge that the two transfer switches leave on vc2 as they open: without it
* vc2 fell about 2 mV at each opening and sat that much higher during the transfer quarter, which ran the
* ring about 1 % fast in one quarter of each drive period and moved the lock -0.3 to -0.5 % (design notes)
xtd vc2 vc2 trb tr vmid vss integrator_tg wn=1.2u wp=0.6u

* notch phases
* sa while q0 and not q1, sb while q1 and not q0, tr while neither and during the preset
* sa's rise and tr's rise are slow, so that tr never overlaps sa at the rise of q0 nor sb at the fall of q1
* sa and sb are not gated by the preset: with tr on they tie vo to vmid, which differs from rep by a few mv
xq0b q0 q0b vdd vss integrator_inv
xq1b q1 q1b vdd vss integrator_inv
xsag q0b q1 sa vdd vss integrator_nor2 lenp=1u
xsai sa sab vdd vss integrator_inv
xsbg q0b q1 sbb vdd vss integrator_nand2
xsbi sbb sb vdd vss integrator_inv
xtrg q0b q1b pre trb vdd vss integrator_aoi21 lenn=1u
xtri trb tr vdd vss integrator_inv

* preset while en or ready is low
xpre en ready pre vdd vss integrator_nand2
xpreb pre preb vdd vss integrator_inv
* the short across the 80 pf leaves the amplifier as a follower of rep
xpsn vc1 pre vo vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsp vc1 preb vo vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* vc2 to vmid, below 20 kohm at ss_cold 1.08 v where vmid leaves both devices little overdrive
* pmos well at vmid, so that it has no body effect and its drain junction on vc2 sits near zero bias
xpvn vc2 pre vmid vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=8.72u pd=4.68u
xpvp vc2 preb vmid vmid sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=4.04u pd=2.68u

* estimated wire loads
cwire_vc1 vc1 vss 10f
cwire_vo vo vss 10f
cwire_x x vss 3f
cwire_y y vss 2f
cwire_vc2 vc2 vss 5f
cwire_na na vss 2f
cwire_nb nb vss 2f
.ends integrator_core

.subckt integrator_inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends integrator_inv

.subckt integrator_nor2 a b y vdd vss lenp=0.13u
xmn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp1 p1 a vdd vdd sg13_lv_pmos w=0.6u l={lenp} ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp2 y b p1 vdd sg13_lv_pmos w=0.6u l={lenp} ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends integrator_nor2

.subckt integrator_nand2 a b y vdd vss
xmn1 y a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn2 n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends integrator_nand2

* y = not (a and b or c)
.subckt integrator_aoi21 a b c y vdd vss lenn=0.13u
xmn1 y a n1 vss sg13_lv_nmos w=0.3u l={lenn} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn2 n1 b vss vss sg13_lv_nmos w=0.3u l={lenn} ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn3 y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp1 p1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp2 p1 b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp3 y c p1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends integrator_aoi21

* transmission gate, on while n is high
.subckt integrator_tg a b n p well vss wn=0.6u wp=1.2u
xmn a n b vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp a p b well sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends integrator_tg
