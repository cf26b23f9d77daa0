# MIM matching

The three MIM arrays are characterised by a testbench each. A bench drives one capacitor's top plate at a time
with AC 1 V at 1 MHz, holds every other port at 0 V and prints each capacitor's value (`NAME_ff`), the error of
each capacitor per unit against the first one per unit (`error_NAME_pct` = ((C_k / n_k) / (C_1 / n_1) - 1) x 100)
and the error of largest magnitude (`ratio_error_pct`). Placement and routing are described in `doc/mim_array.md`.

| Cell | Unit | Units drawn | Bench | Figure of the sigma row |
|---|---|---|---|---|
| `mim_array_w4p2_l4p2_C1x1_C4x2` | 4.2 x 4.2 um | C1 1, C4 2 | `mim_pair` | `ratio_error_pct`, C4 against C1 |
| `mim_array_w6_l6_BASEx20_B0x1_B1x2_B2x4_B3x8` | 6 x 6 um | BASE 20, B0 1, B1 2, B2 4, B3 8 | `mim_bank` | `error_b0_pct`, B0 against BASE |
| `mim_array_w2_l2_C1x1_C2x1` | 2 x 2 um | C1 2, C2 2 (1:1 doubled) | `mim_small` | `ratio_error_pct`, C2 against C1 |

Every unit is one `sky130_fd_pr__cap_mim_m3_1` instance with W and L in um and no multiplier. The hand figures
below come from `drystac.characterise.mim`, which reads every term from the kit's combined models, and
`tests/test_mim_capacitance.py` holds them against ngspice and against sign-off.

## Unit model

The kit's subcircuit in `continuous/models_capacitors.spice` computes one capacitor as

    wc = w + sw_cap_mim_dw * 1e6
    lc = l + sw_cap_mim_dw * 1e6
    carea = sw_cap_mim_ca * wc * lc * (1 + mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1,1) * sw_mm_cmim / sqrt(wc * lc * mult))

so a unit is C = ca (W + dw)(L + dw), an area part ca W L, an edge part ca dw (W + L) and a corner part ca dw².
The hand code refuses a kit whose `wc`, `lc` or `carea` differ from this form.

| Term | Read from | tt | ss | ff |
|---|---|---|---|---|
| ca, `sw_cap_mim_ca` | `continuous/parameters_cap_nom`, `_high`, `_low.spice` | 2.00 fF/um² | 2.23 fF/um² | 1.78 fF/um² |
| dw, `sw_cap_mim_dw` | the same files | 0.150 um | 0.245 um | 0.055 um |
| `sw_mm_cmim` | `continuous/models_global.spice` | 4.7e-3 um | 4.7e-3 um | 4.7e-3 um |

Each value is the file's nominal term plus `corner_factor` (1) times its corner shift. The process draw is
multiplied by `MC_PR_SWITCH`, which is 0 in every deck used here.

Sign-off's own decks show which file it loads. The `run.sp` written by
`signoff sim signoff/drystac.toml mim_pair --corner ss --schematic` includes `parameters_cap_high.spice`, and the
decks of `mim_small` at ff and tt include `parameters_cap_low.spice` and `parameters_cap_nom.spice`. A sampled
run at ss (`--samples 2`) sets `MC_MM_SWITCH=1` with the same file. Note that the kit's own `ss` and `ff` library sections load
`parameters_cap_nom.spice`, so `.lib sky130.lib.spice ss` does not give sign-off's ss capacitance. Our decks use
the kit sections that load the same capacitor file as sign-off: `tt`, `hh` and `ll`, and `tt_mm`, `hh_mm` and
`ll_mm` with mismatch. They are written out as `.param` and `.include` lines as sign-off does, because ngspice's
`.lib` reads every section's files and takes about 6 s to load against 0.2 s.

| Unit | Area part, tt | Edge part, tt | Corner part, tt | C at tt | C at ss | C at ff |
|---|---|---|---|---|---|---|
| 2 x 2 um | 8.000 fF | 1.200 fF | 0.045 fF | 9.245 fF | 11.239 fF | 7.517 fF |
| 4.2 x 4.2 um | 35.280 fF | 2.520 fF | 0.045 fF | 37.845 fF | 44.060 fF | 32.227 fF |
| 6 x 6 um | 72.000 fF | 3.600 fF | 0.045 fF | 75.645 fF | 86.970 fF | 65.260 fF |

The edge adds 0.15 fF per um of perimeter at tt. Edge and corner parts together are 13.5 % of a 2 um unit and
4.8 % of a 6 um unit at tt, and 21 % of a 2 um unit at ss. Every unit of an array has the same W and L, so the edge part scales with the unit
count and leaves the ratio alone.

## Unit capacitance against ngspice

We simulated the units twice on the kit's combined models. The single-unit deck is
`mim.simulated_units([(2, 2), (4.2, 4.2), (6, 6)], CORNER, FOLDER)`, one kit capacitor of each
size driven by its own AC source at 1 MHz in one ngspice process per corner (0.26 to 0.29 core-seconds). The
bench figures are `signoff sim signoff/drystac.toml BENCH --corner CORNER --schematic --samples 0` on the
schematic netlists, divided by the capacitor's unit count.

| Unit | Corner | Hand | Single-unit deck | Bench on the schematic |
|---|---|---|---|---|
| 2 x 2 um | tt | 9.2450 fF | 9.245 fF | 18.49 / 2 fF (`mim_small` C1) |
| 2 x 2 um | ss | 11.2393 fF | 11.23926 fF | 22.479 / 2 fF |
| 2 x 2 um | ff | 7.5170 fF | 7.516985 fF | 15.034 / 2 fF |
| 4.2 x 4.2 um | tt | 37.845 fF | 37.845 fF | 37.845 fF (`mim_pair` C1) |
| 4.2 x 4.2 um | ss | 44.060 fF | 44.0604 fF | 44.06 fF |
| 4.2 x 4.2 um | ff | 32.227 fF | 32.22694 fF | 32.227 fF |
| 6 x 6 um | tt | 75.645 fF | 75.645 fF | 75.645 fF (`mim_bank` B0) |
| 6 x 6 um | ss | 86.970 fF | 86.97006 fF | 86.97 fF |
| 6 x 6 um | ff | 65.260 fF | 65.26018 fF | 65.26 fF |

Hand and simulation agree to every digit printed. `test_unit_capacitance_agrees` repeats the single-unit deck at
each corner and holds it to 5 % of the hand figure.

## Mismatch

The kit draws one AGAUSS per instance, so one unit has sigma(C)/C = mismatch_factor x sw_mm_cmim / sqrt(wc lc mult)
with mult = 1. Capacitor k of n_k units against capacitor 1 of n_1 units then has a ratio error with
sigma = sigma_unit x sqrt(1/n_k + 1/n_1).

| Unit | sigma_unit at tt | ss | ff |
|---|---|---|---|
| 2 x 2 um | 0.2186 % | 0.2094 % | 0.2287 % |
| 4.2 x 4.2 um | 0.1080 % | 0.1057 % | 0.1105 % |
| 6 x 6 um | 0.0764 % | 0.0753 % | 0.0776 % |

The Monte Carlo is `mim.ratio_monte_carlo` on `build/spice/CELL.spice` with 50 seeds and 50 copies, one process
per cell and corner (`python3 tests/cases/mim_mc/monte_carlo.py`, which writes `build/mim_mc/results.json`). The deck holds 50 independent copies of the schematic
array, with only the two capacitors of the figure driven. A `while` loop sets seeds 1 to 50 with `setseed`,
redraws every unit with `reset` and runs one AC point, which gives 2500 samples and a sigma known to about 1.4 %.
A `.option seed` line can't be used, because ngspice applies it again at every reset and every seed then gives
the same draw.

| Bench | Ratio | Pelgrom tt, ss, ff | Monte Carlo tt, ss, ff | Monte Carlo over Pelgrom | Core-seconds tt, ss, ff |
|---|---|---|---|---|---|
| `mim_pair` | C4 (2) against C1 (1) | 0.1323, 0.1295, 0.1353 % | 0.1310, 0.1282, 0.1339 % | 0.990 | 3.8, 4.4, 4.2 |
| `mim_bank` | B0 (1) against BASE (20) | 0.0783, 0.0771, 0.0795 % | 0.0788, 0.0776, 0.0800 % | 1.006 | 11.7, 11.5, 10.2 |
| `mim_small` | C2 (2) against C1 (2) | 0.2186, 0.2094, 0.2287 % | 0.2214, 0.2120, 0.2317 % | 1.013 | 5.3, 4.6, 5.6 |

Each cell has the same ratio to four digits at all three corners, because the same seeds give the same normal
draws and the corner only scales sigma_unit. The three corners are therefore one check, not three. A longer run
of `mim_pair` at tt with 200 seeds and 100 copies (20000 samples) gave 0.13235 % against 0.13233 %, but took 308
core-seconds, as the loop's cost grows faster than its sample count. `test_ratio_monte_carlo_agrees` runs the
2500-sample `mim_pair` case at tt in about 5 core-seconds and holds it to 5 % of the estimate.

Sign-off's own sampling runs one ngspice process per sample. `signoff sim signoff/drystac.toml mim_bank
--schematic --corner CORNER` with its 40 samples took about 12 core-seconds a corner and gave 0.0714, 0.0703 and
0.0725 % at tt, ss and ff, which is 0.91 of the estimate and inside the 40-sample band below. 2500 samples that
way would cost about 13 core-minutes.

## Extracted arrays

On the extracted arrays each capacitor's value also holds the fixed capacitance of its wiring, which has no
mismatch. Only the units' share f = n u / C of a capacitor's total C moves, and the nominal ratio R of the two
capacitors per unit scales the error, so the estimate becomes
sigma = R x sigma_unit x sqrt(f_k² / n_k + f_1² / n_1) (`mim.wired_ratio_sigma_pct`). The wiring of each
capacitor is its tt value in the report less its units at tt, and it is taken as the same at ss and ff. In a
run of the extracted 2 um array (`signoff sim signoff/drystac.toml mim_small --corner tt --samples 0`,
C1 24.389 fF and C2 24.574 fF, each holding 18.49 fF of units) the shares are 0.76 and 0.75, and the plain
estimate is 1.31 times the one with wiring.

`tests/test_mim_capacitance.py` reads `build/signoff/drystac/report.json` after `make test`. It fails when the
report, a row or its note is missing, or when a row is reported at a corner other than tt.

| Test | Holds |
|---|---|
| `test_signed_off_capacitance` | the units' share of every capacitor row at tt lies between 0.5 and 1, and the row's lowest and highest value over the corners lie within 1 % of its tt wiring plus its units at ff and at ss |
| `test_signed_off_error` | the nominal error row equals, within 1e-3 %, the error computed from the capacitor rows at tt (for `mim_bank` the largest in magnitude) |
| `test_signed_off_sigma` | the 40-sample sigma at tt lies between 0.716 and 1.296 times the estimate with wiring, the 99 % chi-square interval of a sigma of 40 samples, and its values over the corners lie within that band of the lowest and highest corner estimate |

The figures below are sign-off's on the extracted arrays, from `make test` at commit 5703533 on 2026-12-25
(`signoff run signoff/drystac.toml`, read from `build/signoff/drystac/spec/values.csv`). The estimate with
wiring takes the capacitor rows at tt.
The pins have moved to met2 on the cell's edge since that run, and `doc/pins.md` gives how the rows moved.

| Row | tt | ss | ff | Estimate with wiring, tt |
|---|---|---|---|---|
| `mim_pair_c1` | 43.09 fF | 49.30 fF | 37.47 fF | |
| `mim_pair_c4` | 84.78 fF | 97.22 fF | 73.55 fF | |
| `mim_pair_error` | -1.615 % | -1.411 % | -1.857 % | |
| `mim_pair_sigma`, 40 samples | 0.1189 % | 0.1185 % | 0.1188 % | 0.1150 % (measured over estimate 1.034) |
| `mim_bank_base` | 1638.0 fF | 1864.5 fF | 1430.3 fF | |
| `mim_bank_b0` | 85.39 fF | 96.71 fF | 75.00 fF | |
| `mim_bank_b1` | 167.70 fF | 190.35 fF | 146.93 fF | |
| `mim_bank_b2` | 329.50 fF | 374.80 fF | 287.96 fF | |
| `mim_bank_b3` | 655.78 fF | 746.38 fF | 572.70 fF | |
| `mim_bank_error` | 4.258 % | 3.741 % | 4.876 % | |
| `mim_bank_sigma`, 40 samples | 0.0731 % | 0.0727 % | 0.0734 % | 0.0725 % (1.008) |
| `mim_small_c1` | 24.39 fF | 28.38 fF | 20.93 fF | |
| `mim_small_c2` | 24.57 fF | 28.56 fF | 21.12 fF | |
| `mim_small_error` | 0.760 % | 0.653 % | 0.885 % | |
| `mim_small_sigma`, 40 samples | 0.1427 % | 0.1427 % | 0.1415 % | 0.1664 % (0.858) |

The extracted capacitors hold 5 to 8 fF of wiring per 38 to 76 fF unit beside the MIM itself, which is why
the bank's per-unit values exceed the hand unit. The nominal errors are the wiring's, discussed in
`doc/mim_array.md`. All three sigmas lie inside the 40-sample band of their estimates.

## Not done

- The Monte Carlo and the estimate cover the mismatch term of the kit's model only. Process spread
  (`MC_PR_SWITCH`) is not run, and the model has no voltage or temperature coefficient.
- The bank's sigma row covers B0 against BASE. B1 to B3 have the same estimate form with more units.
- The wiring is taken from the report at tt and assumed the same at ss and ff. This holds while the extracted
  wiring is plain capacitors, as in the extracted netlists under `build/signoff/drystac/netlists/`.
- Every corner uses the same seeds, both here and in sign-off, so the three sigmas of a row are not independent.
