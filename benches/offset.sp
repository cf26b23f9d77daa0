ccii offset: Vx - Vy at the bias point
* Y is held at 0.9 V, X is free with 0.5 pF, Z is held at the 0.9 V bias.

vdd vdd 0 {vdd}
vy y 0 0.9
vz z 0 0.9
cx x 0 0.5p
xdut y x z vdd 0 ccii

.control
op
let offset_mv = (v(x) - v(y)) * 1000
print offset_mv
.endc
.end
