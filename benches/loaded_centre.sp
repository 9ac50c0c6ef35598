cb buffer-loaded bridge centre at both supply ends
.include ../spice/bias.spice
.include ../spice/cb.spice
.include ../spice/bridge.spice

.param vsup = {vlow}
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

* the bridge's middle nodes reach dc only through the buffer's inputs
.nodeset v(bpi)=0.2 v(bni)=0.2

.control
save i(vmp) i(vmn)

* supply low
ac lin 801 50k 800k
let phase = cph(i(vmp) - i(vmn))
* zero of the phase by linear interpolation, since meas keeps only seven digits (up to 4 ppm)
let last = length(phase) - 1
let above = phase[0, last - 1]
let below = phase[1, last]
let freq = real(frequency)
let f_left = freq[0, last - 1]
let f_right = freq[1, last]
let falls = (above gt 0) * (below le 0)
let crossing = f_left + above * (f_right - f_left) / (above - below + 1 - falls)
let f_low = mean(falls * crossing) * last
let count_low = mean(falls) * last

* supply high
alterparam vsup = {vhigh}
reset
ac lin 801 50k 800k
let phase = cph(i(vmp) - i(vmn))
let last = length(phase) - 1
let above = phase[0, last - 1]
let below = phase[1, last]
let freq = real(frequency)
let f_left = freq[0, last - 1]
let f_right = freq[1, last]
let falls = (above gt 0) * (below le 0)
let crossing = f_left + above * (f_right - f_left) / (above - below + 1 - falls)
let f_high = mean(falls * crossing) * last
let count_high = mean(falls) * last

* crossings must be 2, one at each end
let shift_ppm = (f_high / ac1.f_low - 1) * 1e6
let f_low = ac1.f_low
let crossings = ac1.count_low + count_high
if crossings = 2
  print f_low f_high shift_ppm crossings
else
  echo the phase crosses zero $&crossings times over both supply ends, not once at each
end
.endc
.end
