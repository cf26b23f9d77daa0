# Differential pair matching

Four differential pairs are characterised after extraction by a testbench each. A bench prints the input offset at
equal drain currents, which is the figure that mismatch moves, and the capacitance of each side's gate and drain,
whose balance the layout is meant to keep. A post command computes the imbalance of each matched net pair.

| Cell | Device | Fingers per device | Finger W/L | Gate area per device | Bench |
|---|---|---|---|---|---|
| `diffpair_centroid_nfet_w5_l1_f6` | nfet_01v8, ABBA over BAAB | 6 | 5 um / 1 um | 30 um² | `pair_n_centroid` |
| `diffpair_interdigitated_abba_nfet_w5_l1_f6` | nfet_01v8, one ABBA row | 6 | 5 um / 1 um | 30 um² | `pair_n_abba` |
| `diffpair_centroid_pfet_w4_l1_f4` | pfet_01v8, ABBA over BAAB | 4 | 4 um / 1 um | 16 um² | `pair_p_centroid` |
| `diffpair_interdigitated_abba_pfet_w4_l1_f4` | pfet_01v8, one ABBA row | 4 | 4 um / 1 um | 16 um² | `pair_p_abba` |
| `diffpair_interdigitated_abab_nfet_w3_l1_f10` | nfet_01v8, one ABAB row | 10 | 3 um / 1 um | 30 um² | `pair_n_abab` |
| `diffpair_interdigitated_abab_pfet_w4_l1_f4` | pfet_01v8, one ABAB row | 4 | 4 um / 1 um | 16 um² | `pair_p_abab` |

Both the schematic and the extracted netlist hold one kit device per finger, without `m` or `mult`, so every
finger draws its own threshold shift.

## Testbenches

The decks `benches/pair_*.sp` are written by `benches/pair_benches.py` and committed beside it. The nfet benches
bias the pair as the CCII will bias its input pair, and the pfet benches at a common mode that a pfet pair can take
from a 1.8 V supply.

| Bench | Tail | GA, GB | DA, DB | Body |
|---|---|---|---|---|
| `pair_n_centroid`, `pair_n_abba`, `pair_n_abab` | 40 uA from S to ground | 0.9 V | 1.2 V | VSS at 0 V |
| `pair_p_centroid`, `pair_p_abba`, `pair_p_abab` | 40 uA from VDD into S | 0.4 V | 0.6 V | VDD at `{vdd}` |

The tail is an ideal current source, so each side carries 20 uA. Both drains are held by one fixed source through
two 0 V sources (`vda`, `vdb`), which read the drain currents. The drain levels are placed where the CCII's loads
are expected to hold them, since the CCII is not sized yet. The nfet pair works into a pfet mirror whose diode
sits about one pfet gate-source voltage below VDD (1.2 V), and a pfet pair would work into an nfet mirror one nfet
gate-source voltage above ground (0.6 V).

The pfet pair needs about 1.2 V from gate to source at 20 uA a side, so at the nfet pair's 0.9 V its source would
have to sit above VDD, which only an ideal tail can do. Its gates are therefore held at 0.4 V. The source then
stays 0.17 to 0.19 V below VDD over the corners, which leaves room for a real tail device.

Both drain levels keep the pair well in saturation. The operating point below is that of the first A finger on
the schematic netlist (`build/spice/CELL.spice`) with sign-off's header without mismatch, one ngspice run per
corner on commit ffe6f3d. The nfet values are the same as in the run made before the pfet bias changed, and are
now given per corner.

| Pair | Corner | V(S) | VGS | VDS | VDSAT | gm/ID |
|---|---|---|---|---|---|---|
| nfet 6 x 5/1 | tt, ss, ff | 0.220, 0.206, 0.234 V | 0.680, 0.694, 0.666 V | 0.980, 0.994, 0.966 V | 0.080, 0.081, 0.080 V | 18.5, 18.5, 18.6 /V |
| pfet 4 x 4/1 | tt, ss, ff | 1.620, 1.631, 1.608 V | -1.219, -1.231, -1.208 V | -1.019, -1.031, -1.007 V | -0.185, -0.187, -0.184 V | 9.8, 9.7, 9.9 /V |

### Offset

With `.param loop=1`, the B source `bga` drives GA as v(cm) - loop x 1e9 V/A x (I(vda) - I(vdb)) while GB stays at
the common mode, and the offset is `offset_mv` = (V(GA) - V(GB)) x 1000 at the operating point. With gm of 0.37 mS
(nfet) and 0.20 mS (pfet) per side at tt the loop gain is 3.7e5 and 2.0e5, so the finite gain leaves an error of a
few ppm of the offset. The deck prints the offset only where |I_A - I_B| / (I_A + I_B) is under 1e-6, and otherwise
the missing figure voids the run (checked with the limit set to 0 in a scratch deck). Every one of the 123 runs
per bench in `make test` met this (40 samples and the nominal run at each of tt, ss and ff).

### Capacitance

The deck then sets `alterparam loop=0` and `reset`, which leaves both gates at the common mode. Sign-off keeps the
run's mismatch sample across both. In one sample of `pair_n_centroid` the open loop left the drain currents 0.115 uA
apart, close to gm (0.377 mS a side) times its 0.310 mV offset. Each of `vga`, `vgb`, `vda` and `vdb` then carries
AC 1 V at 1 MHz alone while every other port is at AC ground, and the capacitance is the imaginary part of the
current, |Im I| / (2 pi f). The real part is left out because a drain also passes its gds, about 30 times its
capacitive current (2.1 uS against 0.07 uS for the nfet at tt). S is held at AC ground by 1 uF (0.16 ohm at 1 MHz),
since the ideal tail would let S follow a driven gate. The bench prints `ga_ff`, `gb_ff`, `da_ff` and `db_ff`.

### Imbalance

`benches/pair_post.py` runs after each run of a deck (`post` in the bench entry). It reads `$SIGNOFF_DIR/run.log`
and prints `gate_imbalance_pct` = |C(GA) - C(GB)| / mean(C(GA), C(GB)) x 100 and `drain_imbalance_pct` for DA and
DB. The code is `drystac/characterise/imbalance.py`. A missing or repeated value, a line that names a capacitance
but holds no plain number after `=`, a capacitance that is not positive, or a missing `run.log` or `SIGNOFF_DIR`
makes it exit with status 1 and a message on stderr, and it prints no figure then.

## Sign-off rows

Each bench has seven stretch rows with no limit:

| Row | Figure | Runs |
|---|---|---|
| `BENCH_sigma` | `BENCH.offset_mv`, `statistic = "sigma"` | 40 mismatch samples at each of tt, ss and ff |
| `BENCH_ga`, `_gb`, `_da`, `_db` | `BENCH.ga_ff` and so on, in fF | nominal, every corner |
| `BENCH_gate_imbalance`, `_drain_imbalance` | `BENCH.gate_imbalance_pct`, `BENCH.drain_imbalance_pct` | nominal, every corner |

The rows are in `signoff/drystac.toml`, and every sign-off figure in this note comes from `make test` on commit
ffe6f3d, 2026-12-25 (signoff 1.6c, extraction by Magic with parasitics "c"), read from
`build/signoff/drystac/spec/values.csv`. The ABAB benches came later, and their rows are from the `make test` of
the commit that adds them, whose other rows read the same as before. `tests/test_pair_bench.py` reads the same rows from
`build/signoff/drystac/report.json`.
The pins have moved to met2 on the cell's edge since that run, and `doc/pins.md` gives how the rows moved.

| Row | tt | Range over tt, ss, ff |
|---|---|---|
| `pair_n_centroid_sigma` | 0.913 mV | 0.912 to 0.914 mV |
| `pair_n_abba_sigma` | 1.098 mV | 1.097 to 1.100 mV |
| `pair_p_centroid_sigma` | 1.863 mV | 1.861 to 1.864 mV |
| `pair_p_abba_sigma` | 2.460 mV | 2.457 to 2.462 mV |
| `pair_n_abab_sigma` | 1.001 mV | 1.000 to 1.003 mV |
| `pair_p_abab_sigma` | 2.421 mV | 2.419 to 2.424 mV |
| `pair_n_centroid_gate_imbalance`, `_drain_imbalance` | 0.03268 %, 0.1300 % | 0.03266 to 0.03270 %, 0.1245 to 0.1367 % |
| `pair_n_abba_gate_imbalance`, `_drain_imbalance` | 0.02642 %, 12.05 % | 0.02640 to 0.02644 %, 11.40 to 12.59 % |
| `pair_p_centroid_gate_imbalance`, `_drain_imbalance` | 0.02780 %, 0.1366 % | 0.02774 to 0.02785 %, 0.1336 to 0.1402 % |
| `pair_p_abba_gate_imbalance`, `_drain_imbalance` | 0.06133 %, 21.71 % | 0.06120 to 0.06146 %, 21.37 to 22.00 % |
| `pair_n_abab_gate_imbalance`, `_drain_imbalance` | 0.005809 %, 0.3745 % | 0.005804 to 0.005814 %, 0.3585 to 0.3939 % |
| `pair_p_abab_gate_imbalance`, `_drain_imbalance` | 0.01627 %, 1.187 % | 0.01624 to 0.01631 %, 1.16 to 1.218 % |

The three corners use the same 40 seeds, so they are one estimate three times, not three estimates. A sigma from
40 samples has a standard error of about 11 %, and its 99 % band is 0.72 to 1.30 times the true value
(`res.sigma_band(40)`). All four sigmas lie inside that band around Pelgrom's figure (0.937 mV nfet, 2.070 mV pfet,
below). At tt they are 0.97 (`pair_n_centroid`), 1.17 (`pair_n_abba`), 0.90 (`pair_p_centroid`) and 1.19
(`pair_p_abba`) times Pelgrom's figure.

The nominal offset in `make test` is below 2e-8 mV for three pairs and 3.6e-6 to 2.8e-5 mV for `pair_p_abba`. The
cause of the latter was not traced.

## Pelgrom estimate

Only the threshold carries mismatch in the kit's `nfet_01v8` and `pfet_01v8` (the `deltox` terms are commented
out), and both sides share S, so the offset at equal currents is the difference of the two devices' mean threshold
shifts. For f fingers per device with one kit device per finger

    sigma(offset) = sqrt(2) x sigma(dVT of one finger) / sqrt(f)

`drystac.characterise.pelgrom.threshold_sigma` evaluates each finger's `delvto` from the kit's combined models, as
described in `doc/mirror_matching.md`. The nfet finger of 5/1 has the geometry factor 1.0817 on
`sw_mm_vth0_sky130_fd_pr__nfet_01v8` = 3.356 mV um, and the pfet term 5.856 mV um is plain.

| Pair | sigma(dVT) of a finger | f | Pelgrom sigma(offset) |
|---|---|---|---|
| nfet 5/1 | 1.6235 mV | 6 | 0.9373 mV |
| pfet 4/1 | 2.9280 mV | 4 | 2.0704 mV |
| nfet 3/1 | 2.1794 mV | 10 | 0.9747 mV |

`hand_offset` in `benches/pair_benches.py` gives these figures from the schematic and the extracted netlist
alike, on commit ffe6f3d.

A 40-sample sigma is too coarse to test this, so we ran 1000 samples per netlist with `offset_monte_carlo` in
`benches/pair_benches.py` (40 seeds, 25 copies). One ngspice process holds 25 copies of the bench circuit, with
the loop always closed, and redraws all of them for each of the seeds 1 to 40 (`setseed` before every `reset`).
The header is sign-off's own at the corner with `MC_MM_SWITCH=1`. The netlists are the generator's schematic
(`build/spice/CELL.spice`) and the extracted netlist of `make test` (`build/signoff/drystac/netlists/CELL.spice`).
Every row below but the ABAB ones comes from one rerun of all 16 runs on commit ffe6f3d with the pfet gates at
0.4 V, one run after another on one core. The ABAB rows come from the same function on the netlists of the
`make test` that added their benches. The nfet sigmas and means are the same to the last digit as in the run made before the pfet
bias changed, and only their core-seconds differ.

| Bench | Netlist | Corner | Sigma | Mean | Over Pelgrom | Core-seconds |
|---|---|---|---|---|---|---|
| `pair_n_centroid` | schematic | tt | 0.9415 mV | 0.024 mV | 1.004 | 13.1 |
| | extracted | tt, ss, ff | 0.9484, 0.9494, 0.9473 mV | 0.024 mV | 1.012, 1.013, 1.011 | 23.6, 22.2, 22.4 |
| `pair_n_abba` | schematic | tt | 0.9415 mV | 0.024 mV | 1.004 | 13.8 |
| | extracted | tt, ss, ff | 0.9642, 0.9652, 0.9631 mV | 0.047 mV | 1.029, 1.030, 1.028 | 20.2, 20.7, 19.9 |
| `pair_p_centroid` | schematic | tt | 2.0910 mV | -0.017 mV | 1.010 | 9.4 |
| | extracted | tt, ss, ff | 2.1346, 2.1366, 2.1326 mV | -0.031 mV | 1.031, 1.032, 1.030 | 16.5, 16.4, 16.8 |
| `pair_p_abba` | schematic | tt | 2.0910 mV | -0.017 mV | 1.010 | 10.3 |
| | extracted | tt, ss, ff | 2.1367, 2.1387, 2.1346 mV | 0.092 mV | 1.032, 1.033, 1.031 | 14.7, 20.9, 15.0 |
| `pair_n_abab` | schematic | tt | 1.0038 mV | -0.031 mV | 1.030 | 21.6 |
| | extracted | tt, ss, ff | 0.9855, 0.9867, 0.9843 mV | -0.037 mV | 1.011, 1.012, 1.010 | 24.6, 24.3, 23.3 |
| `pair_p_abab` | schematic | tt | 2.0910 mV | -0.017 mV | 1.010 | 8.9 |
| | extracted | tt, ss, ff | 2.1554, 2.1574, 2.1533 mV | -0.011 mV | 1.041, 1.042, 1.040 | 12.1, 11.8, 11.2 |

The 16 runs took 276 core-seconds. A 1000-sample sigma has a standard error of 2.2 %, and every sigma lies within
3.3 % of Pelgrom's figure. The schematic netlists of the centroid and ABBA pairs list the same devices in the same
order, so their schematic runs are the same draws.

## Schematic against extracted

In the rerun above, the extracted sigma over the schematic one at tt is 1.007 (`pair_n_centroid`), 1.024
(`pair_n_abba`), 1.021 (`pair_p_centroid`) and 1.022 (`pair_p_abba`). The extracted netlist lists its fingers in
another order and adds the dummies, so the same seed gives every finger a different draw. Over the 1000 paired
samples of `pair_n_centroid` the correlation of the two offsets was 0.05, and we treat the two sigmas as
independent. Their ratio then has a spread of about 1/sqrt(1000) = 3.2 % rms, so the 15 % bound of the test is
almost five times that spread, and a netlist that lost or merged fingers or changed their size by more would be
seen.

## Capacitance and imbalance

The table gives the capacitance rows of `make test` at tt, with the range over tt, ss and ff for the drains. The
imbalance rows are in the table of sign-off rows above.

| Bench | GA | GB | DA | DB |
|---|---|---|---|---|
| `pair_n_centroid` | 171.48 fF | 171.53 fF | 24.84 fF (23.62 to 25.93) | 24.80 fF (23.59 to 25.90) |
| `pair_n_abba` | 170.27 fF | 170.23 fF | 24.30 fF (23.08 to 25.39) | 21.54 fF (20.59 to 22.38) |
| `pair_p_centroid` | 90.69 fF | 90.71 fF | 11.50 fF (11.21 to 11.76) | 11.52 fF (11.22 to 11.77) |
| `pair_p_abba` | 89.61 fF | 89.56 fF | 11.04 fF (10.75 to 11.30) | 8.88 fF (8.68 to 9.06) |
| `pair_n_abab` | 171.44 fF | 171.45 fF | 35.96 fF (34.19 to 37.56) | 35.83 fF (34.05 to 37.43) |
| `pair_p_abab` | 90.77 fF | 90.76 fF | 14.73 fF (14.35 to 15.07) | 14.56 fF (14.18 to 14.89) |

The gate capacitances move by less than 0.5 % over the corners. The centroid pairs balance both net pairs to 0.15
% or better. In one ABBA row DA owns both end diffusions, so its junctions are larger than DB's in the extracted
netlist (5.65 against 4.20 um² for the nfet, 3.40 against 2.24 um² for the pfet), and its wiring to the ring is
1.21 against 0.13 fF (nfet) and 1.29 against 0.38 fF (pfet). That sets the ABBA drain imbalance of 12 % and 22 %.
Where the drain imbalance matters, as at the CCII's pair outputs, the centroid pair is the one to use.

Under mismatch the gate imbalance of the 40-sample runs of `make test` reaches 0.20 % (nfet) and 0.39 % (pfet),
because a threshold shift moves each side's gate capacitance at the fixed bias. The imbalance rows are nominal
and do not show this.

## Tests

`tests/test_pair_bench.py` holds the imbalance code and the post command to their failure cases, checks that the
decks are the script's and close their loop at tt, ss and ff with one mismatch draw, and runs the 1000-sample
Monte Carlo of each pair on the generator's netlist (within 20 % of Pelgrom) and on the extracted netlist that
`make test` leaves in `build/signoff/drystac/netlists` (within 15 % of the schematic). It also requires each
signed-off sigma at tt, ss and ff inside the 99 % band of a 40-sample sigma around Pelgrom's figure, and each
imbalance row to match its capacitance rows.

## Not done

- The ABAB pairs and the other sizes have no bench.
- Extraction was "c" only, so the drop on S and on the drain wiring is not in the nominal offset.
- The pfet cells float the p substrate outside the n-well, and extraction gives a net `untied_substrate` with 0.15
  to 0.28 fF to each gate, and 0.22 fF to each drain of the centroid pair. The extracted netlist also ties that
  net to ground through 1 mohm (`Rsubstrate`), so the benches hold it at 0 V.
- The capacitances were measured at each bench's one common mode and at 1 MHz only, and the imbalance rows are
  nominal.
