mim_array_w2_l2_C1x1_C2x1 capacitance of each capacitor at 1 MHz, driven alone with every other port at 0 V
* Written by benches/mim_benches.py.

xdut c1 c2 bot 0 mim_array_w2_l2_C1x1_C2x1
vc1 c1 0 dc 0 ac 0
vc2 c2 0 dc 0 ac 0
vbot bot 0 dc 0

.control
alter @vc1[acmag] = 1
ac lin 1 1e6 1e6
let c_c1 = abs(i(vc1)) / (2 * pi * 1e6) * 1e15
set c1 = $curplot
alter @vc1[acmag] = 0
alter @vc2[acmag] = 1
ac lin 1 1e6 1e6
let c_c2 = abs(i(vc2)) / (2 * pi * 1e6) * 1e15
set c2 = $curplot
alter @vc2[acmag] = 0
let c1_ff = $c1[0].c_c1
let c2_ff = $c2[0].c_c2
let error_c2_pct = ((c2_ff / 1) / (c1_ff / 1) - 1) * 100
let ratio_error_pct = error_c2_pct
print c1_ff c2_ff error_c2_pct ratio_error_pct
.endc
.end
