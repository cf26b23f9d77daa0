ccii X port: Rx from the .ac impedance at 1 kHz
* Y and Z are held at the 0.9 V bias and AC 1 A flows into X, so Vx is Rx in ohm.

vdd vdd 0 {vdd}
vy y 0 0.9
vz z 0 0.9
ix 0 x dc 0 ac 1
xdut y x z vdd 0 ccii

.control
ac dec 10 100 10k
meas ac rx_ohm find vm(x) at=1k
.endc
.end
