ccii follower: voltage transfer Vx/Vy, its -3 dB bandwidth and the supply current
* Y carries 0.9 V DC and AC 1, X is free with 0.5 pF, Z is held at the 0.9 V bias.

vdd vdd 0 {vdd}
vy y 0 dc 0.9 ac 1
vz z 0 0.9
cx x 0 0.5p
cz z 0 0.2p
xdut y x z vdd 0 ccii

.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua
ac dec 40 100 10g
let gain = mag(v(x))
meas ac beta0 find gain at=1k
let corner = beta0 / sqrt(2)
meas ac bw when gain=corner fall=1
let bw_mhz = bw / 1e6
print bw_mhz
.endc
.end
