res_array_w1p41_l16p89_R2x2_R3x2_R5x4 resistance of each resistor at 0.05 V DC, driven alone with every other port at 0 V
* Written by benches/res_benches.py.

xdut r2_a r2_b r3_a r3_b r5_a r5_b vss res_array_w1p41_l16p89_R2x2_R3x2_R5x4
vr2_a r2_a 0 dc 0
vr2_b r2_b 0 dc 0
vr3_a r3_a 0 dc 0
vr3_b r3_b 0 dc 0
vr5_a r5_a 0 dc 0
vr5_b r5_b 0 dc 0
vvss vss 0 dc 0

.control
alter @vr2_a[dc] = 0.05
op
let r_r2 = 0.05 / -i(vr2_a) / 1000
set r2_plot = $curplot
alter @vr2_a[dc] = 0
alter @vr3_a[dc] = 0.05
op
let r_r3 = 0.05 / -i(vr3_a) / 1000
set r3_plot = $curplot
alter @vr3_a[dc] = 0
alter @vr5_a[dc] = 0.05
op
let r_r5 = 0.05 / -i(vr5_a) / 1000
set r5_plot = $curplot
alter @vr5_a[dc] = 0
let r2_kohm = $r2_plot[0].r_r2
let r3_kohm = $r3_plot[0].r_r3
let r5_kohm = $r5_plot[0].r_r5
let error_r3_pct = ((r3_kohm * 1 / 2) / (r2_kohm * 1 / 2) - 1) * 100
let error_r5_pct = ((r5_kohm * 1 / 4) / (r2_kohm * 1 / 2) - 1) * 100
let ratio_error_pct = error_r3_pct
if abs(error_r5_pct) > abs(ratio_error_pct)
  let ratio_error_pct = error_r5_pct
end
print r2_kohm r3_kohm r5_kohm error_r3_pct error_r5_pct ratio_error_pct
.endc
.end
