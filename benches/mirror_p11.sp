mirror_simple_pfet_w5_l2_r1to1_f4_rows2 current ratio error at equal drain voltages
* DO is held at V(DR) by eout, and vout reads the output current.

vdd vdd 0 {vdd}
iref dr 0 20u
xdut dr do vdd vdd mirror_simple_pfet_w5_l2_r1to1_f4_rows2
eout copy 0 dr 0 1
vout do copy 0

.control
op
let ratio_error_pct = (i(vout) / 20u - 1) * 100
print ratio_error_pct
.endc
.end
