cb buffer-loaded bridge centre at both supply ends, and its pull from the bridge's own
.include ../spice/bias.spice
.include ../spice/cb.spice
.include ../spice/bridge.spice

.param vsup = {vdd}
vsup vdd 0 {vsup}

* bridge driven differentially through the drivers' on-resistance
vap ap 0 dc 0 ac 1
van an 0 dc 0 ac -1
rp0 ap lp0 150
rp1 ap lp1 150
rp2 ap lp2 150
rn0 an ln0 150
rn1 an ln1 150
rn2 an ln2 150
xbr lp0 lp1 lp2 ln0 ln1 ln2 bp bn 0 bridge
vmp bp bpi 0
vmn bn bni 0

* bias from the bias cell, its ring output into a copy of the ring's input diode
xbias vdd 0 vdd ready ibcb ibring rep ibint bias
xlint ibint ibint 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmib_load ibring ibring 0 0 sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vib ibcb ib 0

* choppers static, vc1 held at rep as the integrator holds it
evc1 vc1 0 rep 0 1
xcb vdd 0 bpi bni vdd 0 vdd 0 ib vc1 rep cb

* a second bridge alone, each half's legs driven in phase into a virtual ground
xalone ap ap ap an an an op on 0 bridge
vop op 0 0
von on 0 0

* the bridge's middle nodes reach dc only through the buffer's inputs
.nodeset v(bpi)=0.2 v(bni)=0.2

.control
save i(vmp) i(vmn) i(vop) i(von)

* the corner's own supply, then both ends
ac lin 801 50k 800k
let phase = cph(i(vmp) - i(vmn))
wrdata centre_corner.txt phase
let phase = cph(i(vop) - i(von))
wrdata centre_alone.txt phase
alterparam vsup = {vlow}
reset
ac lin 801 50k 800k
let phase = cph(i(vmp) - i(vmn))
wrdata centre_low.txt phase
alterparam vsup = {vhigh}
reset
ac lin 801 50k 800k
let phase = cph(i(vmp) - i(vmn))
wrdata centre_high.txt phase
.endc
.end
