mirror_multi_nfet_w10_l2_r2to13to1_rows2 ratio error of each output with 8 uA from VDD into DR and the outputs at 0.9 V
* Written by benches/mirror_multi_benches.py.
* Every output is held at 0.9 V by vhold through its own 0 V reader, so its VDS differs from the diode's.

vdd vdd 0 {vdd}
vhold hold 0 0.9
iref vdd dr 8u
vdo1 hold do1 0
vdo2 hold do2 0
xdut dr do1 do2 0 0 mirror_multi_nfet_w10_l2_r2to13to1_rows2

.control
op
let error_do1_pct = (i(vdo1) / (13 / 2 * 8u) - 1) * 100
let error_do2_pct = (i(vdo2) / (1 / 2 * 8u) - 1) * 100
let ratio_error_pct = error_do1_pct
if abs(error_do2_pct) > abs(ratio_error_pct)
  let ratio_error_pct = error_do2_pct
end
let dr_v = v(dr)
print error_do1_pct error_do2_pct ratio_error_pct dr_v
.endc
.end
