.subckt divider vdd vss tap0 tap1 tap8 q0 q1 chop legm leg0 legp
* one clock buffer a tap, so that taps 0, 1 and 8 each carry one inverter input
xb1a tap1 c1b vdd vss divider_inv wn=0.3u wp=0.6u
xb1b c1b c1 vdd vss divider_inv wn=0.6u wp=1.2u
xb0a tap0 c0b vdd vss divider_inv wn=0.3u wp=0.6u
xb0b c0b c0 vdd vss divider_inv wn=0.6u wp=1.2u
xb8a tap8 c8b vdd vss divider_inv wn=0.3u wp=0.6u
xb8b c8b c8 vdd vss divider_inv wn=0.6u wp=1.2u

* johnson divide-by-4 on tap 1; every state is legal, so no reset is needed
xq0 legm c1 c1b q0 vdd vss divider_dff
xq1 q0 c1 c1b q1 vdd vss divider_dff
* q1 is q0 one tap-1 edge later, so its inverse is the -40 degree leg itself
xq1b q1 legm vdd vss divider_inv wn=0.3u wp=0.6u

* retiming, each output moves on the next rising edge of its own tap
* q0 and q1 move 1/18 of a ring period after tap 0 falls, so latches open on tap 0 serve as its flops
xchop q0 c0 c0b chopb vdd vss divider_latchn
xchopi chopb chop vdd vss divider_inv wn=0.3u wp=0.6u
xleg0 q1 c0 c0b leg0 vdd vss divider_latchn
xlegp legm c8 c8b legp vdd vss divider_dff

* estimated wire loads
cwire_c1 c1 vss 3f
cwire_c1b c1b vss 3f
cwire_c0 c0 vss 2f
cwire_c0b c0b vss 2f
cwire_q0 q0 vss 2f
cwire_q1 q1 vss 2f
cwire_c8 c8 vss 2f
cwire_c8b c8b vss 2f
cwire_legm legm vss 2f
cwire_leg0 leg0 vss 2f
cwire_legp legp vss 2f
cwire_chopb chopb vss 1f
cwire_chop chop vss 2f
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

* static latch, transparent while c is high, inverting
.subckt divider_latchn d c cb qb vdd vss
xt d l1 c cb vdd vss divider_tg
xi l1 qb vdd vss divider_inv wn=0.3u wp=0.6u
xk qb l1f vdd vss divider_inv wn=0.15u wp=0.15u
xtf l1f l1 cb c vdd vss divider_tg
cwire_l1 l1 vss 0.5f
cwire_l1f l1f vss 0.5f
.ends divider_latchn

* static master-slave flop, rising edge; keepers hold each latch for the 0.5 us
* between tap edges, which a dynamic node would not survive at ff and 125 C
.subckt divider_dff d c cb q vdd vss
xtm d m1 cb c vdd vss divider_tg
xim m1 m2 vdd vss divider_inv wn=0.3u wp=0.6u
xkm m2 m1f vdd vss divider_inv wn=0.15u wp=0.15u
xtmf m1f m1 c cb vdd vss divider_tg
xts m2 s1 c cb vdd vss divider_tg
xis s1 q vdd vss divider_inv wn=0.3u wp=0.6u
xks q s1f vdd vss divider_inv wn=0.15u wp=0.15u
xtsf s1f s1 cb c vdd vss divider_tg
cwire_m1 m1 vss 0.5f
cwire_m2 m2 vss 0.5f
cwire_m1f m1f vss 0.5f
cwire_s1 s1 vss 0.5f
cwire_s1f s1f vss 0.5f
.ends divider_dff
