# Mirror matching

Two simple mirrors are characterised after extraction by a testbench each. Both print the current ratio error
at equal drain voltages, which is the figure that mismatch moves and that a mirror's layout is meant to protect.

| Cell | Device | Ratio | Units per side | Gate area per side |
|---|---|---|---|---|
| `mirror_simple_nfet_w2_l1_r1to4` | nfet_01v8, one finger W=2 L=1 per unit | 1:4 | 1 and 4 | 2 um2 and 8 um2 |
| `mirror_simple_pfet_w5_l2_r1to1_f4_rows2` | pfet_01v8, four fingers W=5 L=2 per unit, two rows | 1:1, doubled to 2:2 | 2 and 2 | 80 um2 and 80 um2 |

## Testbenches

Each deck feeds a reference current into the diode-connected side and holds DO at V(DR) with a unity VCVS. A
0 V source in series with DO reads the output current. S is tied to the body rail, VSS for the nfet and VDD for
the pfet. The printed figure is `ratio_error_pct` = (I_out / ((n/m) I_ref) - 1) x 100.

| Bench | Deck | Reference current | n/m |
|---|---|---|---|
| `mirror_n14` | `benches/mirror_n14.sp` | 10 uA from VDD into DR | 4 |
| `mirror_p11` | `benches/mirror_p11.sp` | 20 uA out of DR to ground | 1 |

The rows are stretch rows with no limit. The error rows run at every corner, and the sigma rows run 40
mismatch samples at tt, ss and ff with `statistic = "sigma"`.

## Results

The figures below are on the extracted netlists (Magic, parasitics "c"). They come from `make test` on
2026-12-25 (signoff 1.6c, `signoff run signoff/drystac.toml`), and a scratch configuration of the two cells
with the same corners, benches and rows gave the same figures to the digits shown. DRC, LVS and extraction
passed for both cells.

| Row | tt | ss | ff |
|---|---|---|---|
| `mirror_n14_error` | -2.1e-11 % | 3.9e-11 % | -2.1e-11 % |
| `mirror_n14_sigma`, 40 samples | 3.15 % | 3.11 % | 3.19 % |
| `mirror_p11_error` | -1.4e-10 % | 8.3e-11 % | -1.6e-10 % |
| `mirror_p11_sigma`, 40 samples | 1.12 % | 1.12 % | 1.13 % |

The nominal error is zero to numerical precision. Every finger has the same size and sees the same VDS, and
extraction with "c" adds no wire resistance, so nothing systematic is left at equal drain voltages.

On the schematic netlist (`signoff sim --schematic --corner tt`) the sigmas were 3.63 % and 0.91 %. A sigma
from 40 samples has a standard error of about 11 %. We expect the schematic and extracted runs to differ by
about that much, because the two netlists list their fingers in a different order and the same seed then gives
each finger a different draw. This was not checked further.

## Pelgrom estimate

The mismatch of the output over the reference is sigma(dI/I) = (gm/ID) x sigma(dVT), with
sigma(dVT) = (A_VT / sqrt 2) x sqrt(1/A_ref + 1/A_out) for the total gate areas of the two sides.

A_VT comes from the kit's combined models. `continuous/models_global.spice` gives the threshold matching
constants of one device, `sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03` and
`sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03` (V um). In `continuous/models_fet.spice` the pfet's `delvto`
adds this constant times AGAUSS(0,1,1) / sqrt(l w mult) directly, so A_VT = sqrt 2 x 5.856 = 8.28 mV um at every
size. The nfet puts the same draw inside `swx_vth`, which `delvto` multiplies by
(0.008·8/l + 0.992)(0.035·7/w + 0.965)(0.001·56/(w l) + 0.999). That factor is 1.179 at W=2 L=1, so the nfet
finger has A_VT = sqrt 2 x 3.356 x 1.179 = 5.60 mV um. `drystac.characterise.pelgrom.threshold_sigma` derives
both by evaluating `delvto` at a draw of one and of zero.

Because the nfet figure is not plain, we checked both with a two-device Monte Carlo on `tt_mm`, 1000 samples
per seed set, reading each device's `vth`.

| Device | Derived sigma(dVT) | Seeds 1 to 1000 | Seeds 50001 to 51000 |
|---|---|---|---|
| nfet_01v8 W=2 L=1 | 3.958 mV | 4.124 mV | 3.977 mV |
| pfet_01v8 W=5 L=2 | 2.619 mV | 2.732 mV | 2.635 mV |

gm/ID is taken from an ngspice operating point of the bench's own circuit on the schematic netlist and the
combined models at the corner, one thread, for the first reference finger (XR1).

| Cell | A_VT | sigma(dVT) | gm/ID tt, ss, ff | Pelgrom sigma tt, ss, ff | Simulated sigma tt, ss, ff | Simulated over Pelgrom |
|---|---|---|---|---|---|---|
| nfet 1:4 | 5.60 mV um | 3.13 mV | 9.42, 9.26, 9.58 /V | 2.95, 2.90, 3.00 % | 3.15, 3.11, 3.19 % | 1.07 |
| pfet 1:1 | 8.28 mV um | 0.93 mV | 10.52, 10.45, 10.59 /V | 0.97, 0.97, 0.98 % | 1.12, 1.12, 1.13 % | 1.15 |

The nfet sigma lies 7 % above the estimate, within the standard error of a 40-sample sigma, and the pfet
sigma 15 % above, about 1.4 standard errors. `tests/test_pelgrom.py` requires the tt sigmas that `make test` leaves in
`build/signoff/drystac/report.json` to lie within a factor of 1.5 of the estimate either way, and fails when
the report, the row or its corner is missing.

## Not done

- The schematic sigmas come from one `signoff sim --schematic` run at tt and are not part of CI.
- The balance of the matched nets' parasitics is not characterised.
- Extraction was "c" only, so the voltage drop on S and the drain rails is not in the nominal error.
- The ratio was not measured away from VDS(DO) = VDS(DR), at other currents, at the crossings or on the cascode
  mirror.
- The pfet cell floats the p substrate outside its n-well, so extraction gives a net `untied_substrate` with
  about 1 fF to DO and 0.25 fF to DR. It is tied to VSS once the cell sits in a block.
- Every corner uses the same 40 seeds, so the three sigmas of a row are not independent estimates.

## Multi-output mirrors

Two multi-output mirrors of the CCII's bias have a testbench each, written by `benches/mirror_multi_benches.py`.
Each deck feeds DR with the tt current of the reference device in the reference sizing of the architecture
(section The CCII), holds every output at 0.9 V through its own 0 V reader, and ties S and the body to
the rail. It prints `error_do1_pct` and `error_do2_pct`, each (I_out / ((n_out / n_ref) I_ref) - 1) x 100, and
`ratio_error_pct`, the larger of the two in magnitude, with `dr_v` for the diode's voltage.

| Bench | Cell | CCII devices | Units drawn | Reference current | n_out / n_ref |
|---|---|---|---|---|---|
| `mirror_multi_n` | `mirror_multi_nfet_w10_l2_r2to13to1_rows2` | M8, M12, M16 | 4:26:2 of 10/2 | 8 uA from VDD into DR | 13/2 and 1/2 |
| `mirror_multi_p` | `mirror_multi_pfet_w8_l4_r1to12to12` | M15, M13, M14 | 1:12:12 of 8/4 | 4 uA out of DR to ground | 12 and 12 |

The same current is used at every corner. The sizing gives M8 8.0, 6.9 and 9.5 uA and M15 4.0, 3.4 and 4.7 uA at
tt, ss and ff. Note that the nfet cell is drawn doubled, so its reference has 40 um of width against M8's 20 um,
and 8 uA gives each finger 2 uA, half of M8's current density in the sizing.

### Nominal error

The outputs sit at 0.9 V and the diode at its own VGS, so the nominal error is the outputs' channel-length
modulation and not mismatch. Both outputs of a cell have the same error to 1e-8 %, because every finger is the
same unit at the same VDS. The errors below are sign-off's on the extracted netlists (the `make test` of the
last section gave the same figures as the first `signoff sim` of the two benches), and an operating point of the
same circuit on the schematic netlist gave the same values to the digits shown.

| Cell | Diode VGS tt, ss, ff | Output VDS | Error tt, ss, ff | gds/ID tt | Hand error tt |
|---|---|---|---|---|---|
| nfet 2:13:1 | 0.581, 0.597, 0.566 V | 0.9 V | 3.79, 3.57, 4.02 % | 0.111 /V | 3.55 % |
| pfet 1:12:12 | 1.271, 1.283, 1.260 V | 0.9 V | -0.235, -0.244, -0.226 % | 0.0077 /V | -0.286 % |

The hand error is gds/ID x (VDS_out - VGS), with gds/ID from the gm/ID tables in `build/gmid` at the diode's VGS
and VDS = 0.9 V. The nfet outputs stand 0.32 V above the diode, so they carry more than their share. The pfet
outputs have 0.37 V less than the diode across them, so they carry less, and at L = 4 um their gds/ID is
fourteen times lower. The hand figure takes the slope at the output's end of the interval only, and it lies 6 %
below the simulated error for the nfet and 22 % beyond it for the pfet.

### Mismatch

Pelgrom's sigma is computed as for the simple mirrors, per output against the reference. A_VT is the kit's
threshold term of one finger (`pelgrom.threshold_sigma`, times sqrt 2 and sqrt(W L)), and gm/ID is taken from an
operating point of the bench on the schematic netlist for the first reference finger (XR1).

| Cell | A_VT | Gate area DR, DO1, DO2 | gm/ID tt, ss, ff | Pelgrom DO1, DO2 at tt |
|---|---|---|---|---|
| nfet 2:13:1 | 4.82 mV um | 80, 520, 40 um2 | 20.71, 20.68, 20.75 /V | 0.847, 1.366 % |
| pfet 1:12:12 | 8.28 mV um | 32, 384, 384 um2 | 7.90, 7.86, 7.94 /V | 0.852, 0.852 % |

The Monte Carlo (`ratio_monte_carlo` in the bench script) runs on the schematic netlist with sign-off's header
and mismatch, 20 copies of the bench for each of seeds 1 to 50, so 1000 samples, with `setseed` before each
`reset`. Each mirror and corner is one ngspice process on one thread, and the six runs took 136 core-seconds
(19 to 25 s each). A 1000-sample sigma has a standard error of about 2 %.

| Output | Pelgrom tt, ss, ff | Monte Carlo tt, ss, ff | Monte Carlo over Pelgrom | `signoff sim`, 40 samples, tt |
|---|---|---|---|---|
| nfet DO1 | 0.847, 0.846, 0.849 % | 0.891, 0.889, 0.893 % | 1.05 | 0.915 % |
| nfet DO2 | 1.366, 1.364, 1.369 % | 1.425, 1.421, 1.428 % | 1.04 | 1.453 % |
| pfet DO1 | 0.852, 0.847, 0.856 % | 0.890, 0.886, 0.894 % | 1.05 | 0.852 % |
| pfet DO2 | 0.852, 0.847, 0.856 % | 0.869, 0.865, 0.873 % | 1.02 | 0.865 % |

Every Monte Carlo sigma lies 2 to 5 % above Pelgrom's figure. The 40-sample sigmas come from the extracted
netlists with `--samples 40` and lie within their 11 % standard error of both. The Monte Carlo means
(3.79 and 3.75 % for the nfet at tt, -0.238 and -0.228 % for the pfet) agree with the nominal errors.

`tests/test_mirror_multi_bench.py` repeats the comparison at tt with 300 samples and requires 25 %, checks the
nominal error's sign and size against the gds/ID figure within 30 %, and reads sign-off's own rows from
`build/signoff/drystac/report.json`. Those row tests fail until the rows are in `signoff/drystac.toml` and
`make test` has run.

### Sign-off rows

From `make test` on the working tree of commit 7a7d1eb with these rows added to `signoff/drystac.toml`, 2026-12-25
(`build/signoff/drystac/spec/values.csv`). The rows are stretch rows with no limit. The error rows run at every corner, and
the sigma rows run 40 mismatch samples at tt, ss and ff with `statistic = "sigma"`.

| Row | tt | ss | ff |
|---|---|---|---|
| `mirror_multi_n_do1_error` | 3.794 % | 3.574 % | 4.018 % |
| `mirror_multi_n_do2_error` | 3.794 % | 3.574 % | 4.018 % |
| `mirror_multi_n_do1_sigma`, 40 samples | 0.915 % | 0.913 % | 0.917 % |
| `mirror_multi_n_do2_sigma`, 40 samples | 1.453 % | 1.449 % | 1.456 % |
| `mirror_multi_p_do1_error` | -0.2351 % | -0.2438 % | -0.2264 % |
| `mirror_multi_p_do2_error` | -0.2351 % | -0.2438 % | -0.2264 % |
| `mirror_multi_p_do1_sigma`, 40 samples | 0.852 % | 0.848 % | 0.856 % |
| `mirror_multi_p_do2_sigma`, 40 samples | 0.865 % | 0.861 % | 0.869 % |

### Not done

- The outputs were measured at 0.9 V only, not at the drain voltages that M12, M16, M13 and M14 will see in the
  CCII, and with the sizing's tt current at every corner.
- Pelgrom's figure takes the kit's threshold term alone.
- The smallest multi-output mirror, `mirror_multi_nfet_w0p42_l0p15_r1to1to1`, has no bench.
