# Mirror output resistance, compliance and ratio

A simple mirror is chosen for headroom and a cascode for output resistance, so every listed simple and cascode
mirror is measured as a block would use it: DO held at mid-supply (0.9 V), away from the diode's own voltage,
and swept across the supply. The benches `benches/mout_*.sp` are written by `benches/mirror_output_benches.py`
and run by `signoff run` on the extracted netlists at tt, ss and ff. Each feeds DR with the current that puts a
reference unit at gm/ID = 10 /V at tt (from our gm/ID tables) and prints:

| Figure | Meaning |
|---|---|
| `ratio_error_pct` | output current over the ratio times the reference, less one, with DO at 0.9 V |
| `rout_kohm` | output resistance at DO = 0.9 V, from a 10 Hz .ac |
| `compliance_v` | the lowest DO voltage (nfet) or the highest (pfet) at which the output current is 1 % below its value at 0.9 V |
| `gc_v` | the cascode gate's distance from the mirror's rail |

The compliance is found by a DC sweep from 0 to 1.8 V in 5 mV steps. A sweep that never falls 1 % below its
mid-supply value fails its `meas`, and ngspice's error voids the run, so no number is printed
(`tests/test_mirror_output.py` runs such a sweep).

## Cascode bias

The cascode mirrors are the low-voltage kind: the lower devices' gates sit on DR, which is the drain of the
reference cascode, and every cascode gate is on GC. The gate bias follows one rule, computed by
`drystac.characterise.mirror_output.cascode_bias` from our gm/ID tables at the bench's current density:

- at each of tt, ss and ff, the cascode's VGS (table at VDS = 0.9 V) plus the lower device's VDSAT (table at
  VDS = 0.2 V) plus a margin of 0.1 V, the same margin over VDSAT that the CCII sizing asks of every device;
- the bias is the largest of the three, so every corner keeps at least its margin, and the bench holds GC at
  that distance from the mirror's rail (ground for nfet, VDD for pfet);
- the rule refuses the mirror if that bias leaves the reference cascode less than its own VDSAT at some corner,
  because the reference cascode's drain is the lower devices' gate, or if the bias falls outside the supply.

The tables hold VSB = 0, so the cascodes' body effect is not in the rule and comes off the margin. The tests
bias the 1:4 nfet cascode with a margin just under the one at which its reference cascode reaches VDSAT, and
refuse it 2 mV past that margin.

Over a short sweep of the bias around the rule's value, on the extracted netlists at tt
(`python3 benches/mirror_output_sweep.py` after `make signoff`, on the commit that adds these benches):

| Cell | Gate from its rail | Rout | Compliance | Ratio error |
|---|---|---|---|---|
| `mirror_cascode_nfet_w2_l1_r1to4` | 0.919 V | 0.91 Mohm | 0.616 V | 0.203 % |
| `mirror_cascode_nfet_w2_l1_r1to4` | 0.969 V | 1.48 Mohm | 0.517 V | 0.179 % |
| `mirror_cascode_nfet_w2_l1_r1to4` | 1.019 V | 2.78 Mohm | 0.425 V | 0.108 % |
| `mirror_cascode_nfet_w2_l1_r1to4` | 1.069 V (rule) | 4.95 Mohm | 0.398 V | 0.064 % |
| `mirror_cascode_nfet_w2_l1_r1to4` | 1.119 V | 7.36 Mohm | 0.401 V | 0.045 % |
| `mirror_cascode_nfet_w2_l1_r1to4` | 1.169 V | 9.43 Mohm | 0.416 V | 0.036 % |
| `mirror_cascode_nfet_w2_l1_r1to4` | 1.269 V | 11.84 Mohm | 0.460 V | 0.031 % |
| `mirror_cascode_pfet_w5_l2_r1to1_f4_rows2` | 1.337 V | 6.94 Mohm | 1.465 V | -0.171 % |
| `mirror_cascode_pfet_w5_l2_r1to1_f4_rows2` | 1.387 V | 13.66 Mohm | 1.475 V | -0.082 % |
| `mirror_cascode_pfet_w5_l2_r1to1_f4_rows2` | 1.437 V | 33.68 Mohm | 1.481 V | -0.032 % |
| `mirror_cascode_pfet_w5_l2_r1to1_f4_rows2` | 1.487 V (rule) | 77.11 Mohm | 1.485 V | -0.014 % |
| `mirror_cascode_pfet_w5_l2_r1to1_f4_rows2` | 1.537 V | 138.03 Mohm | 1.486 V | -0.008 % |
| `mirror_cascode_pfet_w5_l2_r1to1_f4_rows2` | 1.587 V | 198.69 Mohm | 1.483 V | -0.005 % |
| `mirror_cascode_pfet_w5_l2_r1to1_f4_rows2` | 1.687 V | 275.96 Mohm | 1.470 V | -0.003 % |

Below the rule the lower devices lose their margin over VDSAT, and 0.15 V below it Rout has fallen by a factor
of 5 (nfet) and 11 (pfet) while the nfet's compliance rises. Above it Rout keeps rising, and the nfet's compliance rises again because the lower devices
take more of the headroom, so the rule sits close to the nfet's least compliance. The pfet's compliance barely
moves over the sweep (1.465 to 1.486 V).

## Figures

From `make signoff` on the commit that adds these benches, read from `build/signoff/drystac/spec/values.csv`:

| Cell | Reference | Gate from rail | Rout tt, ss, ff (kohm) | Compliance tt, ss, ff (V) | Ratio error tt, ss, ff (%) |
|---|---|---|---|---|---|
| `mirror_simple_nfet_w0p42_l0p15_r1to1` | 20.6 uA | - | 91.07, 100.9, 66.48 | 0.881, 0.880, 0.885 | 1.328, -2.728, 6.995 |
| `mirror_simple_nfet_w2_l1_r1to4` | 9.55 uA | - | 335.7, 340.1, 331.1 | 0.777, 0.776, 0.778 | 0.986, 0.798, 1.183 |
| `mirror_simple_nfet_w5_l1p5_r1to1_f2_rows2` | 65.6 uA | - | 265.2, 267, 263.5 | 0.732, 0.731, 0.733 | 0.836, 0.724, 0.950 |
| `mirror_simple_pfet_w1_l0p5_r2to3` | 4.58 uA | - | 1914, 2168, 1663 | 1.024, 1.039, 1.009 | -1.327, -1.296, -1.353 |
| `mirror_simple_pfet_w2_l1_r1to3` | 4.64 uA | - | 2455, 2500, 2411 | 1.184, 1.188, 1.181 | -0.651, -0.674, -0.626 |
| `mirror_simple_pfet_w5_l2_r1to1_f4_rows2` | 23 uA | - | 2233, 2233, 2233 | 1.292, 1.292, 1.293 | -0.505, -0.524, -0.486 |
| `mirror_cascode_nfet_w0p42_l0p15_r1to1` | 20.6 uA | 1.089 V | 555, 247, 597.3 | 0.791, 0.851, 0.782 | -0.292, -3.204, 0.332 |
| `mirror_cascode_nfet_w2_l1_r1to4` | 9.55 uA | 1.069 V | 4955, 3828, 6112 | 0.398, 0.409, 0.394 | 0.064, 0.064, 0.064 |
| `mirror_cascode_nfet_w1_l0p5_r3to5_rows2` | 55.6 uA | 1.088 V | 1093, 721.2, 1531 | 0.431, 0.492, 0.404 | 0.059, 0.036, 0.066 |
| `mirror_cascode_pfet_w0p42_l0p15_r1to1` | 4.39 uA | 1.192 V | 6153, 5261, 4647 | 1.146, 1.107, 1.094 | 0.114, -0.243, 0.640 |
| `mirror_cascode_pfet_w1_l0p5_r2to3_f2_rows2` | 18.3 uA | 1.447 V | 1.793e+04, 1.649e+04, 1.807e+04 | 1.429, 1.427, 1.425 | -0.035, -0.042, -0.031 |
| `mirror_cascode_pfet_w5_l2_r1to1_f4_rows2` | 23 uA | 1.487 V | 7.711e+04, 6.245e+04, 9.336e+04 | 1.485, 1.482, 1.487 | -0.014, -0.018, -0.011 |

The cell listed for the CCII's M3/M4, `mirror_simple_nfet_w9_l1p5_r1to1`, joined the list later. It is drawn with
two devices a side against one in the schematic (`doc/ccii.md`, Cells for the layout). From `make test` on the
commit that lists it: a 59 uA reference, Rout 296.9, 298.2 and 295.7 kohm, compliance 0.732, 0.731 and 0.732 V and
ratio error 0.868, 0.763 and 0.975 % at tt, ss and ff.

The worst corner of each, picked by `mirror_output.worst` (the least Rout, and the compliance that leaves the
least swing: the highest for an nfet mirror, the lowest for a pfet one):

| Cell | Least Rout | Compliance leaving the least swing |
|---|---|---|
| `mirror_simple_nfet_w0p42_l0p15_r1to1` | 66.48 kohm at ff | 0.885 V at ff |
| `mirror_simple_nfet_w2_l1_r1to4` | 331.1 kohm at ff | 0.778 V at ff |
| `mirror_simple_nfet_w5_l1p5_r1to1_f2_rows2` | 263.5 kohm at ff | 0.733 V at ff |
| `mirror_simple_pfet_w1_l0p5_r2to3` | 1663 kohm at ff | 1.009 V at ff |
| `mirror_simple_pfet_w2_l1_r1to3` | 2411 kohm at ff | 1.181 V at ff |
| `mirror_simple_pfet_w5_l2_r1to1_f4_rows2` | 2233 kohm at ff | 1.292 V at ss |
| `mirror_cascode_nfet_w0p42_l0p15_r1to1` | 247 kohm at ss | 0.851 V at ss |
| `mirror_cascode_nfet_w2_l1_r1to4` | 3828 kohm at ss | 0.409 V at ss |
| `mirror_cascode_nfet_w1_l0p5_r3to5_rows2` | 721.2 kohm at ss | 0.492 V at ss |
| `mirror_cascode_pfet_w0p42_l0p15_r1to1` | 4647 kohm at ff | 1.094 V at ff |
| `mirror_cascode_pfet_w1_l0p5_r2to3_f2_rows2` | 1.649e+04 kohm at ss | 1.425 V at ff |
| `mirror_cascode_pfet_w5_l2_r1to1_f4_rows2` | 6.245e+04 kohm at ss | 1.482 V at ss |


The cascode's Rout at tt is 6.1, 14.8 and 34.5 times the simple mirror's of the same unit (nfet 0.42/0.15 1:1,
nfet 2/1 1:4, pfet 5/2 1:1 of four fingers). The minimum-length nfet cascode keeps only 247 kohm at ss, 2.4
times its simple mirror's 100.9 kohm there, and its ratio error at 0.9 V spans -3.2 to 0.33 % over the corners.

## Against a hand calculation

The operating points are ngspice's on the schematic netlists with sign-off's tt models and no mismatch, at the
bench's bias (`mirror_output.operating_point`); the measured figures are sign-off's tt rows above.

| Mirror | Figure | Measured | Hand | Difference |
|---|---|---|---|---|
| `mirror_simple_nfet_w2_l1_r1to4` | Rout | 335.7 kohm | 1/gds of the four outputs, 334.4 kohm | +0.4 % |
| `mirror_cascode_nfet_w2_l1_r1to4` | Rout | 4955 kohm | gm ro1 ro2, 3863 kohm | +28 % |
| `mirror_cascode_nfet_w2_l1_r1to4` | Rout | 4955 kohm | (gm + gmb) ro1 ro2, 4637 kohm | +6.9 % |
| `mirror_simple_nfet_w2_l1_r1to4` | compliance | 0.777 V | VDSAT of an output device, 0.177 V | +0.600 V |
| `mirror_simple_nfet_w2_l1_r1to4` | compliance | 0.777 V | 0.9 V less 1 % of 38.58 uA times 335.7 kohm, 0.770 V | +6.5 mV |

`tests/test_mirror_output.py` holds both Rout figures within 30 % of gm ro1 ro2 and 1/gds. The compliance does
not lie within 0.15 V of VDSAT as the issue expected, and that test stays as an expected failure: a simple
mirror's output current falls 1 % below its mid-supply value where the straight line of its output resistance
has dropped 1 %, 0.13 V below 0.9 V, long before the output device leaves saturation. The test that passes
holds the compliance above VDSAT and within 30 mV of that straight line. Every listed simple mirror shows the
same, with its compliance 0.5 to 0.9 V from its rail against VDSAT of 0.1 to 0.2 V.
