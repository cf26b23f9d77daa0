ccii Z port: Zz from an AC current into Z, Y held, X driven by a current
* Y is held at 0.9 V and a DC current source of 0 A drives X, which keeps 0.5 pF. Z takes its 0.9 V through a
* 1 GH inductor, open to AC, and AC 1 A flows into Z without the 0.2 pF load, so Vz is Zz in ohm. Rz is Zz at
* 1 kHz, and Cz = 1 / (2 pi fz Rz) from the first frequency fz where Zz falls to Rz / sqrt(2).

vdd vdd 0 {vdd}
vy y 0 0.9
ix 0 x dc 0
cx x 0 0.5p
vzbias zb 0 0.9
lz zb z 1e9
iz 0 z dc 0 ac 1
xdut y x z vdd 0 ccii

.control
ac dec 40 100 10g
let impedance = mag(v(z))
meas ac rz find impedance at=1k
let corner = rz / sqrt(2)
meas ac fz when impedance=corner fall=1
let rz_kohm = rz / 1e3
let cz_ff = 1 / (2 * pi * fz * rz) * 1e15
print rz_kohm cz_ff
.endc
.end
