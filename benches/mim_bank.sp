mim_array_w6_l6_BASEx20_B0x1_B1x2_B2x4_B3x8 capacitance of each capacitor at 1 MHz, driven alone with every other port at 0 V
* Written by benches/mim_benches.py.

xdut base b0 b1 b2 b3 bot 0 mim_array_w6_l6_BASEx20_B0x1_B1x2_B2x4_B3x8
vbase base 0 dc 0 ac 0
vb0 b0 0 dc 0 ac 0
vb1 b1 0 dc 0 ac 0
vb2 b2 0 dc 0 ac 0
vb3 b3 0 dc 0 ac 0
vbot bot 0 dc 0

.control
alter @vbase[acmag] = 1
ac lin 1 1e6 1e6
let c_base = abs(i(vbase)) / (2 * pi * 1e6) * 1e15
set base = $curplot
alter @vbase[acmag] = 0
alter @vb0[acmag] = 1
ac lin 1 1e6 1e6
let c_b0 = abs(i(vb0)) / (2 * pi * 1e6) * 1e15
set b0 = $curplot
alter @vb0[acmag] = 0
alter @vb1[acmag] = 1
ac lin 1 1e6 1e6
let c_b1 = abs(i(vb1)) / (2 * pi * 1e6) * 1e15
set b1 = $curplot
alter @vb1[acmag] = 0
alter @vb2[acmag] = 1
ac lin 1 1e6 1e6
let c_b2 = abs(i(vb2)) / (2 * pi * 1e6) * 1e15
set b2 = $curplot
alter @vb2[acmag] = 0
alter @vb3[acmag] = 1
ac lin 1 1e6 1e6
let c_b3 = abs(i(vb3)) / (2 * pi * 1e6) * 1e15
set b3 = $curplot
alter @vb3[acmag] = 0
let base_ff = $base[0].c_base
let b0_ff = $b0[0].c_b0
let b1_ff = $b1[0].c_b1
let b2_ff = $b2[0].c_b2
let b3_ff = $b3[0].c_b3
let error_b0_pct = ((b0_ff / 1) / (base_ff / 20) - 1) * 100
let error_b1_pct = ((b1_ff / 2) / (base_ff / 20) - 1) * 100
let error_b2_pct = ((b2_ff / 4) / (base_ff / 20) - 1) * 100
let error_b3_pct = ((b3_ff / 8) / (base_ff / 20) - 1) * 100
let ratio_error_pct = error_b0_pct
if abs(error_b1_pct) > abs(ratio_error_pct)
  let ratio_error_pct = error_b1_pct
end
if abs(error_b2_pct) > abs(ratio_error_pct)
  let ratio_error_pct = error_b2_pct
end
if abs(error_b3_pct) > abs(ratio_error_pct)
  let ratio_error_pct = error_b3_pct
end
print base_ff b0_ff b1_ff b2_ff b3_ff error_b0_pct error_b1_pct error_b2_pct error_b3_pct ratio_error_pct
.endc
.end
