diffpair_interdigitated_abab_nfet_w3_l1_f10 input offset at equal drain currents, and gate and drain capacitances at 1 MHz
* Written by benches/pair_benches.py.
* 40 uA tail into S, gates at 0.9 V, drains held at 1.2 V by vda and vdb.
* With loop = 1, bga drives GA until the drain currents are equal, and GA - GB is the offset.

.param loop=1
itail s 0 40u
vcm cm 0 0.9
vdrain drain 0 1.2
cs s 0 1u
bga gdrive 0 v = v(cm) - loop * 1e9 * (i(vda) - i(vdb))
vga gdrive ga dc 0 ac 0
vgb cm gb dc 0 ac 0
vda drain da dc 0 ac 0
vdb drain db dc 0 ac 0
xdut da db ga gb s 0 diffpair_interdigitated_abab_nfet_w3_l1_f10

.control
op
let current_error = abs(i(vda) - i(vdb)) / abs(i(vda) + i(vdb))
if current_error < 1e-06
  let offset = (v(ga) - v(gb)) * 1000
else
  echo the offset loop left the drain currents unbalanced and no offset is printed
end
set offset_plot = $curplot

alterparam loop=0
reset
alter @vga[acmag] = 1
ac lin 1 1e6 1e6
let c_ga = abs(imag(i(vga))) / (2 * pi * 1e6) * 1e15
set ga_plot = $curplot
alter @vga[acmag] = 0
alter @vgb[acmag] = 1
ac lin 1 1e6 1e6
let c_gb = abs(imag(i(vgb))) / (2 * pi * 1e6) * 1e15
set gb_plot = $curplot
alter @vgb[acmag] = 0
alter @vda[acmag] = 1
ac lin 1 1e6 1e6
let c_da = abs(imag(i(vda))) / (2 * pi * 1e6) * 1e15
set da_plot = $curplot
alter @vda[acmag] = 0
alter @vdb[acmag] = 1
ac lin 1 1e6 1e6
let c_db = abs(imag(i(vdb))) / (2 * pi * 1e6) * 1e15
set db_plot = $curplot
alter @vdb[acmag] = 0

let offset_mv = $offset_plot[0].offset
let ga_ff = $ga_plot[0].c_ga
let gb_ff = $gb_plot[0].c_gb
let da_ff = $da_plot[0].c_da
let db_ff = $db_plot[0].c_db
print offset_mv ga_ff gb_ff da_ff db_ff
.endc
.end
