.subckt integrator vdd vss en ready vmid vc1 vc2 q0 q1
* 80 pF from vc1 to vdd, ten mim devices because one is at most 5625 um2
xci0 vc1 vdd cap_cmim w=73.0u l=73.0u
xci1 vc1 vdd cap_cmim w=73.0u l=73.0u
xci2 vc1 vdd cap_cmim w=73.0u l=73.0u
xci3 vc1 vdd cap_cmim w=73.0u l=73.0u
xci4 vc1 vdd cap_cmim w=73.0u l=73.0u
xci5 vc1 vdd cap_cmim w=73.0u l=73.0u
xci6 vc1 vdd cap_cmim w=73.0u l=73.0u
xci7 vc1 vdd cap_cmim w=73.0u l=73.0u
xci8 vc1 vdd cap_cmim w=73.0u l=73.0u
xci9 vc1 vdd cap_cmim w=73.0u l=73.0u

* notch: ca and cb sample vc1 half a drive period apart and share onto vc2,
* so that the chopped offset's ripple at the drive frequency cancels
xca na vdd cap_cmim w=36.5u l=36.5u
xcb nb vdd cap_cmim w=36.5u l=36.5u
* hold on vc2, a fifth of the charge so that the notch adds a pole near 60 kHz
xch vc2 vdd cap_cmim w=25.8u l=25.8u
xsa vc1 na sa sab vdd vss integrator_tg
xsb vc1 nb sb sbb vdd vss integrator_tg
xta na vc2 tr trb vdd vss integrator_tg
xtb nb vc2 tr trb vdd vss integrator_tg

* phases: sa while q0 and not q1, sb while q1 and not q0, tr while neither, all during preset
* one slow inverter delays sa's opening at the rise of q0 and tr's opening at the fall of q1,
* the only two transitions at which one phase hands over to the next
xq0b q0 q0b vdd vss integrator_inv wn=0.3u wp=0.6u lenn=0.13u lenp=0.13u
xq0s q0 q0db vdd vss integrator_inv wn=0.3u wp=0.3u lenn=4u lenp=1u
xq1s q1 q1db vdd vss integrator_inv wn=0.3u wp=0.3u lenn=1u lenp=1u
* 54 fF on each slow output sets the non-overlap, so that the loads on q0 and q1 stay small
xcq0 q0db vss cap_cmim w=6u l=6u
xcq1 q1db vss cap_cmim w=6u l=6u
xsag q0db q1 preb sa vdd vss integrator_oai21
xsai sa sab vdd vss integrator_inv wn=0.3u wp=0.6u lenn=0.13u lenp=0.13u
xsbg q1 q0b pre sbb vdd vss integrator_aoi21
xsbi sbb sb vdd vss integrator_inv wn=0.3u wp=0.6u lenn=0.13u lenp=0.13u
xtrg q0b q1db pre trb vdd vss integrator_aoi21
xtri trb tr vdd vss integrator_inv wn=0.3u wp=0.6u lenn=0.13u lenp=0.13u

* preset while en or ready is low
xpre en ready pre vdd vss integrator_nand2
xpreb pre preb vdd vss integrator_inv wn=0.3u wp=0.6u lenn=0.13u lenp=0.13u
* one switch on vc1, since the notch switches carry the preset on to na, nb and vc2
* wide nmos for the preset level at ss_cold 1.08 v, two fingers so that vc1 sees one drain
xpn vc1 pre vmid vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=8.72u pd=4.68u
* pmos in its own well at vmid: vmid near 0.62 v at ss_cold 1.08 v leaves the nmos nearly off, and with
* the well at vmid the pmos has no body effect and its drain junction on vc1 sits near zero bias, not vdd - vc1
xpp vc1 preb vmid vmid sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.34p ps=4.04u pd=2.68u

* estimated wire loads
cwire_vc1 vc1 vss 10f
cwire_vc2 vc2 vss 5f
cwire_na na vss 2f
cwire_nb nb vss 2f
.ends integrator

.subckt integrator_inv a y vdd vss wn=0.3u wp=0.6u lenn=0.13u lenp=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l={lenn} ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l={lenp} ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends integrator_inv

* y = not (a and b or c)
.subckt integrator_aoi21 a b c y vdd vss
xmn1 y a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn2 n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn3 y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp1 p1 a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp2 p1 b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp3 y c p1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends integrator_aoi21

* y = not ((a or b) and c)
.subckt integrator_oai21 a b c y vdd vss
xmn1 y a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn2 y b n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn3 n1 c vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp1 y a p1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp2 p1 b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp3 y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends integrator_oai21

.subckt integrator_nand2 a b y vdd vss
xmn1 y a n1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn2 n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends integrator_nand2

* transmission gate, on while n is high
.subckt integrator_tg a b n p vdd vss
xmn a n b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp a p b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends integrator_tg
