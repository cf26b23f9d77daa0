mirror_simple_pfet_w2_l1_r1to3 output resistance, compliance and current ratio at a real output voltage
* Written by benches/mirror_output_benches.py. 4.64 uA out of DR puts each reference unit at gm/ID = 10 /V at tt.
* DO is held by vdo, and vout reads the output current. compliance_v is the highest output voltage at which that current
* is 1 % below its value at 0.9 V, and a sweep that never gets there fails its measure.

vdd vdd 0 {vdd}
iref dr 0 4.64u
vdo drive 0 dc 0.9 ac 1
vout drive do 0
xdut dr do vdd vdd mirror_simple_pfet_w2_l1_r1to3

.control
op
let ratio_error_pct = (-i(vout) / (3 * 4.64u) - 1) * 100
print ratio_error_pct
ac lin 1 10 10
let rout_kohm = 1 / real(i(vout)) / 1000
print rout_kohm
dc vdo 0 1.8 0.005
let iout = -i(vout)
meas dc imid find iout at=0.9
let target = 0.99 * imid
meas dc compliance_v when iout=target cross=1 from=0.9 to=1.8
.endc
.end
