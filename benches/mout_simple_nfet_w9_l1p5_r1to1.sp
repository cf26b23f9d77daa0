mirror_simple_nfet_w9_l1p5_r1to1 output resistance, compliance and current ratio at a real output voltage
* Written by benches/mirror_output_benches.py. 59 uA into DR puts each reference unit at gm/ID = 10 /V at tt.
* DO is held by vdo, and vout reads the output current. compliance_v is the lowest output voltage at which that current
* is 1 % below its value at 0.9 V, and a sweep that never gets there fails its measure.

vdd vdd 0 {vdd}
iref vdd dr 59u
vdo drive 0 dc 0.9 ac 1
vout drive do 0
xdut dr do 0 0 mirror_simple_nfet_w9_l1p5_r1to1

.control
op
let ratio_error_pct = (i(vout) / (1 * 59u) - 1) * 100
print ratio_error_pct
ac lin 1 10 10
let rout_kohm = 1 / real(i(vout)) / 1000
print rout_kohm
dc vdo 0 1.8 0.005
let iout = i(vout)
meas dc imid find iout at=0.9
let target = 0.99 * imid
meas dc compliance_v when iout=target cross=last from=0 to=0.9
.endc
.end
