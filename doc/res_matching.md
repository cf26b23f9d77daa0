# Resistor matching

A resistor array is a row of `sky130_fd_pr__res_xhigh_po` segments of one kit width and body length, placed in
common centroid with dummies at both ends. Each segment is one instance of the kit's fixed-width subcircuit,
for example `XR2_1_1 R2_A R2_1 VSS sky130_fd_pr__res_xhigh_po_1p41 L=16.89`, and a resistor is S segments in
series, or P parallel strings of S. Three benches characterise the arrays. A bench drives one resistor's A end
with 50 mV DC and its B end at 0 V, holds every other port at 0 V, and prints each resistor's value (`NAME_kohm`),
the error of each resistor per segment against the first one
(`error_NAME_pct` = ((R_k p_k / s_k) / (R_1 p_1 / s_1) - 1) x 100) and the error of largest magnitude
(`ratio_error_pct`). The decks are written by `benches/res_benches.py`.

| Cell | Segment | Segments drawn | Bench | Ratio of the Monte Carlo below |
|---|---|---|---|---|
| `res_array_w1p41_l16p89_R2x2_R3x2_R5x4` | 1.41 x 16.89 um | R2 2, R3 2, R5 4 | `res_filter` | R5 against R2 |
| `res_array_w0p69_l3p17_RAx1_RBx4` | 0.69 x 3.17 um | RA 1, RB 4 | `res_quad` | RB against RA |
| `res_array_w0p35_l0p51_RAx1_RBx1` | 0.35 x 0.51 um | RA 2, RB 2 (1:1 doubled in series) | `res_small` | RB against RA |

The hand figures below come from `drystac.characterise.res`, which reads every term from the kit's combined
models, and `tests/test_res_resistance.py` holds them against ngspice and against sign-off.

## Segment lengths

The filter needs 50 kohm per unit of its 1:1:2 set, built from two segments in series, so one segment must be
25 kohm at tt on 1.41 um. The hand model gives L = 16.892 um for exactly 25 kohm. We took 16.89 um, which gives
24997.0 ohm (-0.012 %), where the next 5 nm step (16.895 um) would give 25004.4 ohm. For the 1:4 array on
0.69 um we took a round 10 kohm per segment, which needs L = 3.1708 um. We took 3.17 um (9997.4 ohm, -0.026 %).
Both lengths are `FILTER_LENGTH` and `QUAD_LENGTH` in the bench script.

The smallest array is drawn at L = 0.51 um, because the generator refuses 0.5 um. Its minimum comes from Magic,
which holds the body less 0.08 um at each end to poly.1a (`RES_MIN_L_UM` in `drystac/pdk.py`).

## Segment model

The kit's subcircuit `sky130_fd_pr__res_xhigh_po` in `continuous/models_resistors.spice` computes one segment as
two heads around a body:

    leff   = l - 0.0592
    weff   = w - 0.056 + 2 * sw_polycd
    rbody0 = sw_sky130_fd_pr__res_xhigh_po_rs * leff / (weff - 0.0672 * max(0.69 - w, 0))
    rhead0 = 188.2 / (weff - 0.0672 * max(0.69 - w, 0) + 1.41)
    rhead  = rhead0 * sw_poly_head_res * (1 + sw_mm_..._res_generic_po_head * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1,1) / sqrt(w * mult))
    rbody  = rbody0 * (1 + sw_mm_..._res_xhigh_po * mismatch_factor * MC_MM_SWITCH * AGAUSS(0,1,1) / sqrt(w * l * mult))

with `rend1` and `rend2` of value `{rhead}` at the two ends and `rbody` between them, so a segment is
R = rbody0 + 2 rhead0 sw_poly_head_res. W and L are in um, and L is the length of the poly.res marker. The
term 0.0672 max(0.69 - w, 0) is the model's current-crowding correction, which only the 0.35 um width sees.
The hand code evaluates the kit's own expressions for leff, weff, rbody and rhead, and it refuses a kit whose
head and body lines or whose parasitic capacitor differ from this form.

| Term | Read from | tt | ss | ff |
|---|---|---|---|---|
| `sw_sky130_fd_pr__res_xhigh_po_rs` | `continuous/parameters_res_nom`, `_high`, `_low.spice` | 2000 ohm/sq | 2300 ohm/sq | 1700 ohm/sq |
| `sw_poly_head_res` | the same files | 1.000 | 1.125 | 0.875 |
| `sw_polycd` | `continuous/parameters_fet_tt`, `_ss`, `_ff.spice` | 0 | 5.5e-9 | -5.5e-9 |
| `sw_mm_sky130_fd_pr__res_xhigh_po` | `continuous/models_global.spice` | 0.0464 um | 0.0464 um | 0.0464 um |
| `sw_mm_sky130_fd_pr__res_generic_po_head` | `continuous/models_global.spice` | 0.063 um^0.5 | 0.063 um^0.5 | 0.063 um^0.5 |
| `mismatch_factor` | section `tt_mm` of `sky130.lib.spice` | 1 | 1 | 1 |

Each value is the file's nominal term plus `corner_factor` (1) times its corner shift, with every process draw
at zero. Note that `sw_polycd` is in metres, as the fet models use it, while the resistor adds it to a width in
um, so at ss and ff it moves weff by 1.1e-8 um and the segment by less than 1e-8.

Sign-off's own decks show which files it loads. The `run.sp` of `signoff sim signoff/drystac.toml res_filter
--schematic --samples 0` at ss includes `parameters_fet_ss.spice`, `parameters_res_high.spice` and
`parameters_cap_high.spice`, and the tt and ff decks include the `_tt`, `_nom` and `_ff`, `_low` files in the
same places. Its sampled runs set `MC_MM_SWITCH=1` with the same files. No section of the kit's
`sky130.lib.spice` pairs the ss fet file with the high resistor file, so `res.header` writes sign-off's header
itself: the switches of the kit's `tt` or `tt_mm` section, then the same thirteen files in the same order.

| Segment | Corner | Body | One head | R, hand |
|---|---|---|---|---|
| 1.41 x 16.89 um | tt | 24860.857 ohm | 68.090 ohm | 24997.036 ohm |
| 1.41 x 16.89 um | ss | 28589.985 ohm | 76.601 ohm | 28743.187 ohm |
| 1.41 x 16.89 um | ff | 21131.728 ohm | 59.579 ohm | 21250.885 ohm |
| 0.69 x 3.17 um | tt | 9813.249 ohm | 92.074 ohm | 9997.398 ohm |
| 0.69 x 3.17 um | ss | 11285.236 ohm | 103.584 ohm | 11492.404 ohm |
| 0.69 x 3.17 um | ff | 8341.262 ohm | 80.565 ohm | 8502.392 ohm |
| 0.35 x 0.51 um | tt | 3325.072 ohm | 111.947 ohm | 3548.966 ohm |
| 0.35 x 0.51 um | ss | 3823.833 ohm | 125.940 ohm | 4075.714 ohm |
| 0.35 x 0.51 um | ff | 2826.312 ohm | 97.954 ohm | 3022.219 ohm |

These are the output of `python3 -m drystac.characterise.res hand`. The heads are 0.5 % of the filter segment
and 6.3 % of the smallest one at tt.

## Spread across corners

The body follows the sheet resistance (+15 % at ss, -15 % at ff) and the heads follow `sw_poly_head_res`
(+12.5 % and -12.5 %), so every segment moves by nearly the sheet's share. Against tt the filter segment is
1.1499 at ss and 0.8501 at ff, the 0.69 um segment 1.1495 and 0.8505, and the 0.35 um segment 1.1484 and
0.8516. The filter's 50 kohm unit therefore lies between 42.50 and 57.49 kohm, by hand and on the bench alike, and the CCII
bias and the filter trim must absorb this absolute spread. The ratios do not move with the corner. Note that
sign-off couples the resistor and capacitor corners, so with the 6 um MIM unit of `doc/mim_matching.md`
(1.1497 at ss and 0.8627 at ff against tt) an RC product moves by +32 % at ss and -27 % at ff.

## Segment resistance against ngspice

We simulated the segments twice on the kit's combined models at 27 °C, sign-off's temperature. The single-segment
deck is `python3 -m drystac.characterise.res segments --folder FOLDER`, one kit subcircuit of each
size with 50 mV across it from its own source, in one ngspice process per corner (0.28 core-seconds each). The
bench figures are `signoff sim signoff/drystac.toml BENCH --corner CORNER --schematic --samples 0` on the
schematic netlists, divided by the segments in series.

| Segment | Corner | Hand | Single-segment deck | Bench on the schematic |
|---|---|---|---|---|
| 1.41 x 16.89 um | tt | 24997.036 ohm | 24996.887 ohm | 49993.485 / 2 ohm (`res_filter` R2) |
| 1.41 x 16.89 um | ss | 28743.187 ohm | 28743.018 ohm | 57485.704 / 2 ohm |
| 1.41 x 16.89 um | ff | 21250.885 ohm | 21250.755 ohm | 42501.265 / 2 ohm |
| 0.69 x 3.17 um | tt | 9997.398 ohm | 9997.090 ohm | 9997.090 ohm (`res_quad` RA) |
| 0.69 x 3.17 um | ss | 11492.404 ohm | 11492.053 ohm | 11492.053 ohm |
| 0.69 x 3.17 um | ff | 8502.392 ohm | 8502.126 ohm | 8502.126 ohm |
| 0.35 x 0.51 um | tt | 3548.966 ohm | 3548.651 ohm | 7097.425 / 2 ohm (`res_small` RA) |
| 0.35 x 0.51 um | ss | 4075.714 ohm | 4075.356 ohm | 8150.854 / 2 ohm |
| 0.35 x 0.51 um | ff | 3022.219 ohm | 3021.946 ohm | 6043.996 / 2 ohm |

Hand and simulation agree within 1e-4 at every size and corner, and the remainder is the terms below.
`test_segment_resistance_agrees` repeats the single-segment deck at each corner and holds it to 3 % of the hand
figure. `test_deck_reads_every_resistor` runs each bench deck at tt on the generator's netlist and holds every
resistor to its segments within 1e-4.

## Terms the hand figure leaves out

Each was evaluated from the kit's own expression with `res.SegmentModel` at the benches' bias.

- Voltage coefficient. The body is multiplied by 1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)²) with bp2 = -0.1228 and
  bq2 = 1.304. The largest segment voltage of any bench is 50 mV across the single RA segment of `res_quad`,
  where the factor is 1 - 1.43e-5. A filter segment at 25 mV sees 1 - 2.5e-7.
- Substrate coefficient. The body is also scaled by a tanh of v(sub,r1), which the kit writes as
  v(sub,r1)+v(sub,r1). A segment whose r1 end sits 25 mV above VSS loses 1.31e-5. This term and the voltage
  coefficient give the nominal bench errors on the schematic, -3.08e-4 % for R5 against R2 and +3.48e-4 % for
  RB against RA, because the resistors divide the 50 mV into different segment voltages. At a bias of 0.9 V
  above the substrate the same term would take 4.8e-4.
- Temperature. The body's model has tc1 = -1.47e-3 - 5e-7 x `sw_..._rs` (-2.47e-3/K at tt) and tc2 = 2.7e-6,
  the heads' tc1 = -4.3e-4 and tc2 = -1.3e-5, all at tnom = 25 °C. ngspice 45 applies only the heads'
  coefficients. The kit writes the body as a resistor whose value depends on v(t1,t2), and its model's
  coefficients do not reach it. The single-segment deck at 25 °C and 85 °C (`res.simulated_segments(..., temp=85)`)
  gave 24997.011 and 24987.124 ohm for the filter segment, a change of 9.89 ohm that is the heads' alone, where
  the body's coefficients would have taken 14 %. At sign-off's 27 °C the heads lose 9.1e-4 of their value, which
  is 5e-6 of the filter segment and 5.8e-5 of the 0.35 um one. The body's own drift in silicon is not modelled
  by any run here.
- Parasitic capacitance. Each end carries half of weff (L + 2.08 um) at 1.06e-4 F/m² times `sw_fox_poly_cap`
  (1, 1.19 and 0.81 at tt, ss and ff) to VSS. That is 2.72 fF for a filter segment at tt, 0.35 fF for the
  0.69 um segment and 0.08 fF for the smallest one. It carries no current in an operating point, and the filter
  segment's R C of 68 ps puts its effect far above the filter's band.

## Mismatch

The kit draws one AGAUSS for the body and one for each head of every instance, so one segment has

    sigma(R) / R = sqrt((rbody0 s_body)² + 2 (rhead s_head)²) / R
    s_body = mismatch_factor x sw_mm_..._res_xhigh_po / sqrt(W L mult)
    s_head = mismatch_factor x sw_mm_..._res_generic_po_head / sqrt(W mult)

with mult = 1. That the two heads of one instance are drawn apart we checked with 2000 seeds of one 0.35 um
segment (a scratch deck, not kept): the two head values had a correlation of -0.019 and a
sigma of 10.68 % against 10.65 % by hand. Resistor k of s_k segments in series and p_k strings in parallel moves
by sigma_segment / sqrt(s_k p_k), so its per-segment error against resistor 1 has
sigma = sigma_segment x sqrt(1 / (s_1 p_1) + 1 / (s_k p_k)).

| Segment | Body, tt | One head, tt | Segment, tt | ss | ff |
|---|---|---|---|---|---|
| 1.41 x 16.89 um | 0.9508 % | 5.3056 % | 0.9459 % | 0.9460 % | 0.9457 % |
| 0.69 x 3.17 um | 3.1374 % | 7.5843 % | 3.0812 % | 3.0823 % | 3.0796 % |
| 0.35 x 0.51 um | 10.9824 % | 10.6489 % | 10.3006 % | 10.3142 % | 10.2821 % |

The heads lower the segment's sigma slightly, because they add value with a smaller share of the variance.

The Monte Carlo is `res.ratio_monte_carlo` with 20 seeds and 50 copies, one process per cell and corner
(`python3 -m drystac.characterise.res monte-carlo --netlists build/spice --folder build/res_mc`, on the
generator's netlists). The deck holds 50 independent copies of the schematic array with the two resistors of
the ratio driven at 50 mV. A `while` loop sets seeds 1 to 20 with `setseed`, redraws every segment with `reset`
and runs one operating point, which gives 1000 samples and a sigma known to about 2.2 %. A `.option seed` line
can't be used, because ngspice applies it again at every reset and every seed then gives the same draw.

| Bench | Ratio | Pelgrom tt, ss, ff | Monte Carlo tt, ss, ff | Monte Carlo over Pelgrom | Core-seconds tt, ss, ff |
|---|---|---|---|---|---|
| `res_filter` | R5 (4) against R2 (2) | 0.8191, 0.8192, 0.8190 % | 0.8099, 0.8100, 0.8098 % | 0.989 | 5.9, 6.0, 7.6 |
| `res_quad` | RB (4) against RA (1) | 3.4448, 3.4461, 3.4431 % | 3.3984, 3.3997, 3.3967 % | 0.987 | 4.2, 4.3, 4.0 |
| `res_small` | RB (2) against RA (2) | 10.3006, 10.3142, 10.2821 % | 10.4151, 10.4291, 10.3963 % | 1.011 | 3.8, 4.6, 3.4 |

Each cell has the same ratio to three digits at all three corners, because the same seeds give the same draws and
the corner barely moves sigma_segment, so the three corners are one check. The Pelgrom figure is the first-order
one. At 10 % a segment the ratio of two resistors is no longer linear in the draws, and
`res.largest_error_sigma_pct`, which takes the exact ratio over 200000 normal draws, gives 10.458 % for
`res_small` (Monte Carlo over this 0.996). `test_ratio_monte_carlo_agrees` runs the 1000-sample `res_quad` case at
tt in about 6 core-seconds and holds it to 10 % of the estimate.

Sign-off's own sampling runs one ngspice process per sample. `signoff sim signoff/drystac.toml BENCH --schematic`
on the sigma rows (`res_filter.error_r5_pct`, `res_quad.ratio_error_pct` and `res_small.ratio_error_pct`, 40
samples) took 29 to 31 core-seconds a bench for three corners and gave the figures below.

| Bench | 40-sample sigma at tt | Range over tt, ss, ff | Over Pelgrom |
|---|---|---|---|
| `res_filter` | 0.8322 % | 0.83215 to 0.83222 % | 1.016 |
| `res_quad` | 3.3326 % | 3.3306 to 3.3341 % | 0.967 |
| `res_small` | 12.018 % | 11.993 to 12.035 % | 1.167 |

All three lie inside 0.716 to 1.296, the 99 % chi-square interval of a sigma of 40 samples (`res.sigma_band`).
Where a sigma row takes `ratio_error_pct` of the three-resistor filter, the figure is the larger of two
correlated errors and not a Pelgrom ratio. Its estimate is then `res.largest_error_sigma_pct`, 1.092 % at tt,
against 0.819 % for R5 against R2 and 0.946 % for R3 against R2.

## Sign-off rows

`tests/test_res_resistance.py` reads `build/signoff/drystac/report.json` after `make test`. It fails when the
report, a row or its note is missing, or when a row is reported at a corner other than tt, and it reads the
figure of each sigma row from `signoff/drystac.toml`.

| Test | Holds |
|---|---|
| `test_signed_off_values` | every resistor row at tt lies above its segments in series and parallel by hand at tt and within 3 % of them, and the row's lowest and highest value over the corners within 3 % of the hand figure at ff and at ss; the margin is the wiring, which sign-off extracts with its resistance |
| `test_signed_off_error` | the nominal error row equals, within 1e-3 %, the largest error computed from the resistor rows at tt |
| `test_signed_off_sigma` | the 40-sample sigma at tt lies between 0.716 and 1.296 times the estimate, and its values over the corners lie within that band of the lowest and highest corner estimate |

The figures below are sign-off's on the extracted arrays, from `make test` at commit b2dd100 on 2026-12-25
(`signoff run signoff/drystac.toml`, read from `build/signoff/drystac/spec/values.csv`). Sign-off extracts the
three arrays with wire resistance (`parasitics = "rc"`), so each value holds its straps, tracks, risers and head
metal besides its segments.
The pins have moved to met2 on the cell's edge since that run, and `doc/pins.md` gives how the rows moved.

| Row | tt | ss | ff | Estimate, tt |
|---|---|---|---|---|
| `res_filter_r2` | 50.045 kohm | 57.537 kohm | 42.553 kohm | 49.994 kohm |
| `res_filter_r3` | 50.045 kohm | 57.537 kohm | 42.553 kohm | 49.994 kohm |
| `res_filter_r5` | 100.083 kohm | 115.067 kohm | 85.099 kohm | 99.988 kohm |
| `res_filter_error` | -0.0074 % | -0.0065 % | -0.0087 % |  |
| `res_filter_sigma`, 40 samples | 0.8860 % | 0.8863 % | 0.8857 % | 0.8191 % (R5 against R2) |
| `res_quad_ra` | 10.052 kohm | 11.547 kohm | 8.557 kohm | 9.997 kohm |
| `res_quad_rb` | 40.159 kohm | 46.139 kohm | 34.180 kohm | 39.990 kohm |
| `res_quad_error` | -0.1236 % | -0.1076 % | -0.1452 % |  |
| `res_quad_sigma`, 40 samples | 3.1598 % | 3.1638 % | 3.1545 % | 3.4448 % |
| `res_small_ra` | 7.223 kohm | 8.276 kohm | 6.170 kohm | 7.098 kohm |
| `res_small_rb` | 7.223 kohm | 8.276 kohm | 6.170 kohm | 7.098 kohm |
| `res_small_error` | -1.4e-06 % | -1.2e-06 % | -1.6e-06 % |  |
| `res_small_sigma`, 40 samples | 8.6966 % | 8.7280 % | 8.6544 % | 10.3006 % |

The wiring adds 51 ohm to R2 and R3 (0.10 %), 95 ohm to R5, 55 ohm to RA and 170 ohm to RB of the 1:4 array,
and 125 ohm to each 7.1 kohm resistor of the smallest array. A terminal's riser and track is shared by the whole
resistor while the junctions scale with its segments, so the 1:4 array reads -0.124 % at tt where its schematic
reads +0.0003 %, and the filter -0.0074 %. Both are far below one sigma of mismatch. All three sigmas lie inside
the 40-sample band of their estimates.

## Not done

- The Monte Carlo and the estimate cover the mismatch terms of the kit's model only. Process spread
  (`MC_PR_SWITCH`) is not run.
- Every corner uses the same seeds, both here and in sign-off, so the three sigmas of a row are not independent.
- The body's temperature coefficient is not applied by ngspice, so no run here shows the resistors' drift with
  temperature.
