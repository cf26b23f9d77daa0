ccii start-up: supply current after VDD ramps from 0 V in 1 us and in 1 ms, every node from 0 V
* Two copies of the block, each on its own supply: vdd1 ramps in 1 us, vdd2 in 1 ms. Y and Z of each copy ramp
* with its supply to 0.9 V and X keeps 0.5 pF. Each copy has a transient of its own from 0 V on every node
* (uic): 60 us with steps of at most 10 ns for the fast ramp, since coarser steps let the solver settle X above
* VDD, and 1.1 ms with steps of at most 200 ns for the slow one. The operating point gives each supply's current
* at rest. idd_ratio is the mean supply current over the last 10 us (fast) or 50 us (slow) of the record over
* that value, whichever copy lies further from 1. It is printed only if abs(Vx - Vy) of both copies is under
* 5 mV at the end of its record, so a loop that does not start fails the row.

vdd1 vdd1 0 dc {vdd} pwl(0 0 1u {vdd})
vy1 y1 0 dc 0.9 pwl(0 0 1u 0.9)
vz1 z1 0 dc 0.9 pwl(0 0 1u 0.9)
cx1 x1 0 0.5p
xfast y1 x1 z1 vdd1 0 ccii

vdd2 vdd2 0 dc {vdd} pwl(0 0 1m {vdd})
vy2 y2 0 dc 0.9 pwl(0 0 1m 0.9)
vz2 z2 0 dc 0.9 pwl(0 0 1m 0.9)
cx2 x2 0 0.5p
xslow y2 x2 z2 vdd2 0 ccii

.control
op
let rest1 = i(vdd1)
let rest2 = i(vdd2)
set rest1 = $&rest1
set rest2 = $&rest2

* fast ramp
tran 2n 60u 0 10n uic
meas tran settled1 avg i(vdd1) from=50u to=60u
let gap1 = abs(v(x1) - v(y1))
meas tran end1 find gap1 at=60u
let ratio1 = settled1 / $rest1
set ratio1 = $&ratio1
set end1 = $&end1

* slow ramp
tran 20n 1.1m 0 200n uic
meas tran settled2 avg i(vdd2) from=1.05m to=1.1m
let gap2 = abs(v(x2) - v(y2))
meas tran end2 find gap2 at=1.1m
let ratio2 = settled2 / $rest2

let ratio1 = $ratio1
let end1 = $end1
if abs(ratio1 - 1) > abs(ratio2 - 1)
  let idd_ratio = ratio1
else
  let idd_ratio = ratio2
end
if end1 < 5m and end2 < 5m
  print idd_ratio
else
  echo abs(Vx - Vy) is 5 mV or more at the end of a record, so idd_ratio is not printed
end
.endc
.end
