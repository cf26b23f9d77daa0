M6/M7 as a pfet_01v8 16/1 mirror, current ratio over 40 mismatch samples at tt
* The output is held at the diode voltage so that only mismatch moves the ratio.
* The kit is found through NGSPICE_INPUT_DIR, which must be set to PDK_ROOT.

.lib sky130A/libs.tech/combined/sky130.lib.spice tt_mm

vdd vdd 0 1.8
iin in 0 20u
xm6 in in vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1
xm7 out in vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1
eout out 0 in 0 1

.control
let samples = 40
let ratio = vector(samples)
let overdrive = vector(samples)
let gm_over_id = vector(samples)
let n = 0
while n < samples
  let seed = n + 1
  setseed $&seed
  reset
  op
  let ratio[n] = i(eout) / 20u
  let overdrive[n] = 1.8 - v(in) - abs(@m.xm6.msky130_fd_pr__pfet_01v8[vth])
  let gm_over_id[n] = @m.xm6.msky130_fd_pr__pfet_01v8[gm] / 20u
  let n = n + 1
end

let ratio_mean = mean(ratio)
let ratio_sigma = sqrt(mean((ratio - ratio_mean) * (ratio - ratio_mean)) * samples / (samples - 1))
let ratio_low = ratio_mean - 3 * ratio_sigma
let ratio_high = ratio_mean + 3 * ratio_sigma
let overdrive_mean = mean(overdrive)
let gm_over_id_mean = mean(gm_over_id)
print ratio_mean ratio_sigma ratio_low ratio_high overdrive_mean gm_over_id_mean
.endc
.end
