ccii X range: Vx - Vy over a DC sweep of Y from 0.4 to 1.6 V in 10 mV, Z held at 0.9 V, 0.5 pF at X
vdd vdd 0 {vdd}
vy y 0 0.9
vz z 0 0.9
cx x 0 0.5p
xdut y x z vdd 0 ccii
* More Newton iterations per point keep ngspice from gmin stepping onto a wrong solution mid-sweep
.options itl2=500
.control
dc vy 0.4 1.6 0.01
let err_mv = (v(x) - v(y)) * 1000
wrdata xrange.dat err_mv
.endc
.end
