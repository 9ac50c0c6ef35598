.subckt divider vdd vss en tap0 tap1 tap8 q0 q1 chop legm leg0 legp
* johnson divide-by-4 on tap 1
xq0 q1b tap1 en q0 vdd vss divider_dff
xq1 q0 tap1 en q1 vdd vss divider_dff
xq1b q1 q1b vdd vss divider_inv wn=0.3u wp=0.6u

* retiming, each output moves on the next rising edge of its own tap
xq0b q0 q0b vdd vss divider_inv wn=0.3u wp=0.6u
xchop q0 tap0 en chop vdd vss divider_dff
xlegm q0b tap1 en legm vdd vss divider_dff
xleg0 q1b tap0 en leg0 vdd vss divider_dff
xlegp q1b tap8 en legp vdd vss divider_dff

* dummy clock loads, so that taps 0, 1 and 8 each drive three flop clocks
xload0 tap0 nc0 vdd vss divider_inv wn=0.3u wp=0.6u
xload8 tap8 nc8 vdd vss divider_inv wn=0.6u wp=1.2u

* estimated wire loads
cwire_q0 q0 vss 2f
cwire_q1 q1 vss 2f
cwire_q0b q0b vss 1f
cwire_q1b q1b vss 1f
.ends divider

.subckt divider_inv a y vdd vss wn=0.3u wp=0.6u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends divider_inv

* transmission gate, on while n is high
.subckt divider_tg a b n p vdd vss
xmn a n b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp a p b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends divider_tg

* master-slave flop with asynchronous clear while rn is low
.subckt divider_dff d clk rn q vdd vss
xclkb clk clkb vdd vss divider_inv wn=0.3u wp=0.6u
xclki clkb clki vdd vss divider_inv wn=0.3u wp=0.6u
xrst rn rst vdd vss divider_inv wn=0.3u wp=0.6u

* master, transparent while clk is low
xtm d m1 clkb clki vdd vss divider_tg
xmn1 m2 m1 na vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn2 na rn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp1 m2 m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp2 m2 rn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* weak keeper so the master follows d without a fight
xkm m2 m1f vdd vss divider_inv wn=0.15u wp=0.15u
xtmf m1f m1 clki clkb vdd vss divider_tg

* slave, transparent while clk is high
xts m2 s1 clki clkb vdd vss divider_tg
xmn3 q s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn4 q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp3 q s1 nb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp4 nb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xks q s1f vdd vss divider_inv wn=0.15u wp=0.15u
xtsf s1f s1 clkb clki vdd vss divider_tg
.ends divider_dff
