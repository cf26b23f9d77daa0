res_array_w0p69_l3p17_RAx1_RBx4 resistance of each resistor at 0.05 V DC, driven alone with every other port at 0 V
* Written by benches/res_benches.py.

xdut ra_a ra_b rb_a rb_b vss res_array_w0p69_l3p17_RAx1_RBx4
vra_a ra_a 0 dc 0
vra_b ra_b 0 dc 0
vrb_a rb_a 0 dc 0
vrb_b rb_b 0 dc 0
vvss vss 0 dc 0

.control
alter @vra_a[dc] = 0.05
op
let r_ra = 0.05 / -i(vra_a) / 1000
set ra_plot = $curplot
alter @vra_a[dc] = 0
alter @vrb_a[dc] = 0.05
op
let r_rb = 0.05 / -i(vrb_a) / 1000
set rb_plot = $curplot
alter @vrb_a[dc] = 0
let ra_kohm = $ra_plot[0].r_ra
let rb_kohm = $rb_plot[0].r_rb
let error_rb_pct = ((rb_kohm * 1 / 4) / (ra_kohm * 1 / 1) - 1) * 100
let ratio_error_pct = error_rb_pct
print ra_kohm rb_kohm error_rb_pct ratio_error_pct
.endc
.end
