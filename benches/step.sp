ccii step: overshoot and 1 % settling of Vx after a 10 mV step at Y
* Y steps from ydc to ydc + 10 mV at 10 ns in 50 ps, Z is held at the 0.9 V bias. xload 1 puts 0.5 pF at X,
* xload 2 the filter's load, 2.7 pF in series with 25 kohm. overshoot_pct is the peak of Vx over its final value
* (the mean of the last 20 ns) in % of the 10 mV step. settle_ns is the last time that Vx leaves the band of
* 1 % of the step around its final value, counted from the step. If Vx has not stayed in the band over the last
* 60 ns, settle_ns is not printed, and the row fails for want of its figure.

vdd vdd 0 {vdd}
vy y 0 pwl(0 {ydc} 10n {ydc} 10.05n {ydc + 0.01})
vz z 0 0.9
cx1 x 0 {xload < 1.5 ? 0.5p : 1a}
rx2 x xl 25k
cx2 xl 0 {xload < 1.5 ? 1a : 2.7p}
xdut y x z vdd 0 ccii

.control
tran 50p 110n 0 50p
meas tran final avg v(x) from=90n to=110n
meas tran peak max v(x) from=10n to=110n
let overshoot_pct = (peak - final) / 0.01 * 100
if overshoot_pct < 0
  let overshoot_pct = 0
end
print overshoot_pct
let miss = abs(v(x) - final)
let band = 0.01 / 100
meas tran late max miss from=50n to=110n
meas tran leave when miss=band cross=last from=10n to=110n
if late <= band
  let settle_ns = (leave - 10n) * 1e9
  print settle_ns
else
  echo Vx has not stayed within 1 % of the step over the last 60 ns, so settle_ns is not printed
end
.endc
.end
