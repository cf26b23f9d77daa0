mirror_simple_nfet_w2_l1_r1to4 current ratio error at equal drain voltages
* DO is held at V(DR) by eout, and vout reads the output current.

vdd vdd 0 {vdd}
iref vdd dr 10u
xdut dr do 0 0 mirror_simple_nfet_w2_l1_r1to4
eout copy 0 dr 0 1
vout copy do 0

.control
op
let ratio_error_pct = (i(vout) / (4 * 10u) - 1) * 100
print ratio_error_pct
.endc
.end
