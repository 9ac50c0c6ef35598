bridge centre frequency, ideal drive into a virtual ground
vp d 0 dc 0 ac 1
vn dn 0 dc 0 ac -1
xb d d d dn dn dn op on 0 bridge
vop op 0 0
von on 0 0
.control
ac lin 501 100k 600k
let idiff = i(vop) - i(von)
let ph = cph(idiff)
meas ac f0 when ph=0
.endc
.end
