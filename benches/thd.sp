ccii THD: follower distortion at 0.4 Vpp and 1 MHz around 0.9 V
* Y carries 0.9 V with 0.2 V amplitude at 1 MHz, X keeps 0.5 pF and Z is held at 0.9 V. thd_pct is ngspice's
* Fourier THD of Vx (harmonics 2 to 9) over the last of ten periods. Vx over the whole run goes to thd_x.txt,
* where benches/thd_fft.py takes its own FFT over the whole periods after the fifth.

vdd vdd 0 {vdd}
vy y 0 sin(0.9 0.2 1meg)
vz z 0 0.9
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
