ccii X port: Rx from the .ac impedance at 1 kHz and from the DC slope
* Y and Z are held at the 0.9 V bias and a current source drives X. With AC 1 A into X, Vx at 1 kHz is Rx in
* ohm. A DC sweep of that source from -10 to +10 uA moves Vx by tens of microvolts, so the tolerances are
* tightened and rx_dc_ohm is the least-squares slope of Vx over the whole sweep.

.options reltol=1e-7 vntol=1e-10 abstol=1e-16
vdd vdd 0 {vdd}
vy y 0 0.9
vz z 0 0.9
ix 0 x dc 0 ac 1
xdut y x z vdd 0 ccii

.control
ac dec 10 100 10k
meas ac rx_ohm find vm(x) at=1k
dc ix -10u 10u 1u
let current = -10u + 1u * vector(length(v(x)))
let level = v(x)
let spread = current - mean(current)
let rx_dc_ohm = mean(spread * (level - mean(level))) / mean(spread * spread)
print rx_dc_ohm
.endc
.end
