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
