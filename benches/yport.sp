ccii Y port: Zy from an AC voltage at Y, X free, Z held
* Y carries 0.9 V DC and AC 1 V, X keeps 0.5 pF and Z is held at 0.9 V. Yy = Iy / Vy. Ry is the parallel
* resistance 1 / Re(Yy) and Cy the parallel capacitance Im(Yy) / (2 pi f), both at 1 kHz, where Zy is that
* Ry and Cy in parallel with its corner at 1 / (2 pi Ry Cy). A negative Re(Yy) gives a negative Ry.

vdd vdd 0 {vdd}
vy y 0 dc 0.9 ac 1
vz z 0 0.9
cx x 0 0.5p
xdut y x z vdd 0 ccii

.control
ac dec 10 100 10k
let admittance = -i(vy)
let conductance = real(admittance)
let susceptance = imag(admittance)
meas ac g_y find conductance at=1k
meas ac b_y find susceptance at=1k
let ry_gohm = 1 / g_y / 1e9
let cy_ff = b_y / (2 * pi * 1k) * 1e15
print ry_gohm cy_ff
.endc
.end
