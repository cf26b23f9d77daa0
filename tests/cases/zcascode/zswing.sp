ccii Z swing: Iz for Ix = +10 uA and -10 uA into X, Y held at 0.9 V, Vz swept from 0.1 to 1.7 V in 10 mV
* alpha_dc(Vz) = (Iz(+10 uA) - Iz(-10 uA)) / 20 uA; vzread reads the current that flows from the block into Z
vdd vdd 0 {vdd}
vy y 0 0.9
ix 0 x dc 10u
cx x 0 0.5p
vz zb 0 0.9
vzread zb z 0
xdut y x z vdd 0 ccii
* More Newton iterations per point keep ngspice from gmin stepping onto a wrong solution mid-sweep
.options itl2=500
.control
dc vz 0.1 1.7 0.01
let izp = i(vzread)
let vxp = v(x)
alter ix dc = -10u
dc vz 0.1 1.7 0.01
let izm = i(vzread)
let vxm = v(x)
let alpha_dc = (dc1.izp - izm) / 20u
wrdata zswing.dat alpha_dc dc1.izp izm
.endc
.end
