.subckt bias vdd vss en ready ibcb ibring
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
xmo1a ibcb pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo1b ibcb pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo1c ibcb pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmo2a ibring pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo2b ibring pg vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo2c ibring pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up: a few nA pull up sense, which twice the core current pulls down
xmsu sense vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmsd sense ng vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* long, so that it leaks nothing into pg once sense is low
xmst pg sense vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* enable
xeni en enb vdd vss bias_inv
xoffp pg en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffn ng enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoffs sense enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ready: a 0.1 uA copy charges 1 pF past an inverter threshold, a few us after the core runs
xmrc tim pg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xct tim vss cap_cmim w=25.8u l=25.8u
xrst tim hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xhold sense enb hold vdd vss bias_nor2n
* long devices keep the slow crossing from drawing much current
xrd1 tim rdb vdd vss bias_inv wn=0.3u wp=0.3u lenn=2u lenp=2u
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

* or of two inputs: y is high while either is high
.subckt bias_nor2n a b y vdd vss
xmn1 yb a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn2 yb b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp1 yb a n1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp2 n1 b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xinv yb y vdd vss bias_inv
.ends bias_nor2n
