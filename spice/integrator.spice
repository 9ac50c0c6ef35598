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

* phases: sa while q0 and not q1, sb while q1 and not q0, tr while neither
* slow inverters delay the opening edges, so that no two phases overlap
xq1b q1 q1b vdd vss integrator_inv wn=0.3u wp=0.6u lenn=0.13u lenp=0.13u
xq1d1 q1 q1d1 vdd vss integrator_inv wn=0.3u wp=0.3u lenn=1u lenp=1u
xq1d2 q1d1 q1d2 vdd vss integrator_inv wn=0.3u wp=0.3u lenn=1u lenp=1u
xq1d3 q1d2 q1d3 vdd vss integrator_inv wn=0.3u wp=0.3u lenn=1u lenp=1u
xq1d4 q1d3 q1d vdd vss integrator_inv wn=0.3u wp=0.3u lenn=1u lenp=1u
xq0d1 q0 q0d1 vdd vss integrator_inv wn=0.3u wp=0.3u lenn=1u lenp=1u
xq0d2 q0d1 q0d2 vdd vss integrator_inv wn=0.3u wp=0.3u lenn=1u lenp=1u
xq0d3 q0d2 q0db vdd vss integrator_inv wn=0.3u wp=0.3u lenn=1u lenp=1u
xsan q0db q1 sa0 vdd vss integrator_nor2
xsbn q0 q1b sb0 vdd vss integrator_nor2
xtrn q0 q1d tr0 vdd vss integrator_nor2

* preset closes every notch switch, so ca, cb and vc2 settle with vc1
xpre en ready prei vdd vss integrator_nand2
xpreb prei preb vdd vss integrator_inv wn=0.3u wp=0.6u lenn=0.13u lenp=0.13u
xpre2 preb pre vdd vss integrator_inv wn=0.3u wp=0.6u lenn=0.13u lenp=0.13u
xsag sa0 pre sab vdd vss integrator_nor2
xsbg sb0 pre sbb vdd vss integrator_nor2
xtrg tr0 pre trb vdd vss integrator_nor2
xsai sab sa vdd vss integrator_inv wn=0.3u wp=0.6u lenn=0.13u lenp=0.13u
xsbi sbb sb vdd vss integrator_inv wn=0.3u wp=0.6u lenn=0.13u lenp=0.13u
xtri trb tr vdd vss integrator_inv wn=0.3u wp=0.6u lenn=0.13u lenp=0.13u

* preset to the ring's mid-window replica while en or ready is low
xp1 vmid vc1 pre preb vdd vss integrator_tg
xp2 vmid vc2 pre preb vdd vss integrator_tg
xp3 vmid na pre preb vdd vss integrator_tg
xp4 vmid nb pre preb vdd vss integrator_tg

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

.subckt integrator_nor2 a b y vdd vss
xmn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp1 y a n1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp2 n1 b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends integrator_nor2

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
