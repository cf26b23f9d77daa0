Follower loop with a stable and a right-half-plane pole pair at 150 MHz, Q = 1
* Two second-order sections of equal magnitude. The negative resistor puts the
* pole pair in the right half plane, which .ac cannot see.

.param f0 = 150e6
.param cload = 1p
.param lser = {1 / (pow(6.283185307 * f0, 2) * cload)}
.param rq = {sqrt(lser / cload)}

vy y 0 dc 0 ac 1 pulse(0 10m 1n 100p 100p 1 2)

* STABLE
rs y ns {rq}
ls ns xs {lser}
cs xs 0 {cload}

* RIGHT HALF PLANE
ru y nu {-rq}
lu nu xu {lser}
cu xu 0 {cload}

.control
ac dec 200 1k 10g
meas ac beta0_stable find vm(xs) at=1k
meas ac beta0_rhp find vm(xu) at=1k
meas ac bw_stable_hz when vdb(xs)=-3.0103 fall=last
meas ac bw_rhp_hz when vdb(xu)=-3.0103 fall=last
let bw_stable_mhz = bw_stable_hz / 1e6
let bw_rhp_mhz = bw_rhp_hz / 1e6
print bw_stable_mhz bw_rhp_mhz

tran 10p 60n 0 10p
let err_stable = abs(v(xs) - 10m)
let err_rhp = abs(v(xu) - 10m)
meas tran dev_stable_early max err_stable from=20n to=30n
meas tran dev_stable_late max err_stable from=50n to=60n
meas tran dev_rhp_early max err_rhp from=20n to=30n
meas tran dev_rhp_late max err_rhp from=50n to=60n
.endc
.end
