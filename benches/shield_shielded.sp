shield_case_shielded coupling from the aggressor and total capacitance of the signal at 1 MHz
* Written by benches/shield_benches.py.

xdut a sh agg vss shield_case_shielded
va a 0 dc 0 ac 0
vsh sh 0 dc 0 ac 0
vagg agg 0 dc 0 ac 0
vvss vss 0 dc 0 ac 0

.control
set numdgt = 15
alter @vagg[acmag] = 1
ac lin 1 1e6 1e6
let c_coupling = abs(i(va)) / (2 * pi * 1e6) * 1e15
set coupling_plot = $curplot
alter @vagg[acmag] = 0
alter @va[acmag] = 1
ac lin 1 1e6 1e6
let c_total = abs(i(va)) / (2 * pi * 1e6) * 1e15
set total_plot = $curplot
alter @va[acmag] = 0
let coupling_ff = $coupling_plot[0].c_coupling
let total_ff = $total_plot[0].c_total
let total_ff_per_um = total_ff / 50
print coupling_ff total_ff total_ff_per_um
.endc
.end
