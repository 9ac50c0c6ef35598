.subckt combiner vdd vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 clk9
* each tap's rising edge opens a window until the next tap falls, 1/18 of a ring period
xp0 tap0 tap1 p0 vdd vss combiner_nand2
xp1 tap1 tap2 p1 vdd vss combiner_nand2
xp2 tap2 tap3 p2 vdd vss combiner_nand2
xp3 tap3 tap4 p3 vdd vss combiner_nand2
xp4 tap4 tap5 p4 vdd vss combiner_nand2
xp5 tap5 tap6 p5 vdd vss combiner_nand2
xp6 tap6 tap7 p6 vdd vss combiner_nand2
xp7 tap7 tap8 p7 vdd vss combiner_nand2
xp8 tap8 tap0 p8 vdd vss combiner_nand2

* or of the nine windows
xg0 p0 p3 p6 g0 vdd vss combiner_nand3
xg1 p1 p4 p7 g1 vdd vss combiner_nand3
xg2 p2 p5 p8 g2 vdd vss combiner_nand3
xor g0 g1 g2 clkn vdd vss combiner_nor3
xout clkn clk9 vdd vss combiner_inv wn=0.5u wp=1u

* taps 0, 1 and 8 also carry the divider's clock buffers; the legs and the chopper all take their
* edges from those three, so the uneven load moves only the spacing of the clk9 pulses

* estimated wire loads
cwire_clk9 clk9 vss 5f
cwire_clkn clkn vss 2f
.ends combiner

.subckt combiner_nand2 a b y vdd vss
xmn1 y a n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn2 n1 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp1 y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp2 y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends combiner_nand2

.subckt combiner_nand3 a b c y vdd vss
xmn1 y a n1 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmn2 n1 b n2 vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmn3 n2 c vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmp1 y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp2 y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp3 y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends combiner_nand3

.subckt combiner_nor3 a b c y vdd vss
xmn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn3 y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* three pmos in series need three times the width
xmp1 y a n1 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xmp2 n1 b n2 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
xmp3 n2 c vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
.ends combiner_nor3

.subckt combiner_inv a y vdd vss wn=0.5u wp=1u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends combiner_inv
