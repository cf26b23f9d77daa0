mim_array_w4p2_l4p2_C1x1_C4x2 capacitance of each capacitor at 1 MHz, driven alone with every other port at 0 V
* Written by benches/mim_benches.py.

xdut c1 c4 bot 0 mim_array_w4p2_l4p2_C1x1_C4x2
vc1 c1 0 dc 0 ac 0
vc4 c4 0 dc 0 ac 0
vbot bot 0 dc 0

.control
alter @vc1[acmag] = 1
ac lin 1 1e6 1e6
let c_c1 = abs(i(vc1)) / (2 * pi * 1e6) * 1e15
set c1 = $curplot
alter @vc1[acmag] = 0
alter @vc4[acmag] = 1
ac lin 1 1e6 1e6
let c_c4 = abs(i(vc4)) / (2 * pi * 1e6) * 1e15
set c4 = $curplot
alter @vc4[acmag] = 0
let c1_ff = $c1[0].c_c1
let c4_ff = $c4[0].c_c4
let error_c4_pct = ((c4_ff / 2) / (c1_ff / 1) - 1) * 100
let ratio_error_pct = error_c4_pct
print c1_ff c4_ff error_c4_pct ratio_error_pct
.endc
.end
