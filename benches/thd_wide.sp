ccii wide THD: follower distortion at 0.65 Vpp and 1 MHz around 1.0 V, the filter's signal ground
* Y carries 1.0 V with 0.325 V amplitude at 1 MHz, X keeps 0.5 pF and Z is held at 1.0 V. thd_pct is ngspice's
* Fourier THD of Vx (harmonics 2 to 9) over the last of ten periods. Vx over the whole run goes to thd_x.txt,
* where benches/thd_fft.py takes its own FFT over the whole periods after the fifth.

vdd vdd 0 {vdd}
vy y 0 sin(1.0 0.325 1meg)
vz z 0 1.0
cx x 0 0.5p
xdut y x z vdd 0 ccii

.control
tran 1n 10u 0 1n
fourier 1meg v(x)
let thd_pct = thd11
print thd_pct
set numdgt=15
wrdata thd_x.txt v(x)
.endc
.end
