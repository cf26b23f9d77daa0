ccii conveyor: current transfer Iz/Ix and its -3 dB frequency
* Y and Z are held at the 0.9 V bias, AC 1 A flows into X, which keeps 0.5 pF, and vzread reads Iz.

vdd vdd 0 {vdd}
vy y 0 0.9
ix 0 x dc 0 ac 1
cx x 0 0.5p
vzbias zb 0 0.9
vzread zb z 0
xdut y x z vdd 0 ccii

.control
ac dec 40 100 10g
let alpha = mag(i(vzread))
meas ac alpha0 find alpha at=1k
let corner = alpha0 / sqrt(2)
meas ac fa when alpha=corner fall=1
let f_alpha_mhz = fa / 1e6
print f_alpha_mhz
.endc
.end
