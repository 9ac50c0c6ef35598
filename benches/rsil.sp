rsil temperature coefficient and noise
i1 0 b dc 0 ac 1
xr b 0 0 rsil w=0.5u l=10m
.control
noise v(b) i1 lin 1 1k 1k
setplot noise1
let ires = onoise_spectrum/134.6k
print ires
.endc
.end
