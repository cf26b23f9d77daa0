mirror_multi_pfet_w8_l4_r1to12to12 ratio error of each output with 4 uA out of DR to ground and the outputs at 0.9 V
* Written by benches/mirror_multi_benches.py.
* Every output is held at 0.9 V by vhold through its own 0 V reader, so its VDS differs from the diode's.

vdd vdd 0 {vdd}
vhold hold 0 0.9
iref dr 0 4u
vdo1 do1 hold 0
vdo2 do2 hold 0
xdut dr do1 do2 vdd vdd mirror_multi_pfet_w8_l4_r1to12to12

.control
op
let error_do1_pct = (i(vdo1) / (12 / 1 * 4u) - 1) * 100
let error_do2_pct = (i(vdo2) / (12 / 1 * 4u) - 1) * 100
let ratio_error_pct = error_do1_pct
if abs(error_do2_pct) > abs(ratio_error_pct)
  let ratio_error_pct = error_do2_pct
end
let dr_v = v(dr)
print error_do1_pct error_do2_pct ratio_error_pct dr_v
.endc
.end
