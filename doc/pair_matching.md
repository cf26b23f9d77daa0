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

Both the schematic and the extracted netlist hold one kit device per finger, without `m` or `mult`, so every
finger draws its own threshold shift.

## Testbenches

The decks `benches/pair_*.sp` are written by `benches/pair_benches.py` and committed beside it. Each one biases
the pair as the CCII will bias its input pair.

| Bench | Tail | GA, GB | DA, DB | Body |
|---|---|---|---|---|
| `pair_n_centroid`, `pair_n_abba` | 40 uA from S to ground | 0.9 V | 1.2 V | VSS at 0 V |
| `pair_p_centroid`, `pair_p_abba` | 40 uA from VDD into S | 0.9 V | 0.6 V | VDD at `{vdd}` |

The tail is an ideal current source, so each side carries 20 uA. Both drains are held by one fixed source through
two 0 V sources (`vda`, `vdb`), which read the drain currents. The drain levels are placed where the CCII's loads
are expected to hold them, since the CCII is not sized yet. The nfet pair works into a pfet mirror whose diode
sits about one pfet gate-source voltage below VDD (1.2 V), and a pfet pair would work into an nfet mirror one nfet
gate-source voltage above ground (0.6 V). Both levels keep the pair well in saturation, as the operating point of
the schematic netlist shows (first A finger, sign-off's header without mismatch).

| Pair | Corner | V(S) | VGS | VDS | VDSAT | gm/ID |
|---|---|---|---|---|---|---|
| nfet 6 x 5/1 | tt, ss, ff | 0.220, 0.206, 0.234 V | 0.680, 0.694, 0.666 V | 0.980, 0.994, 0.966 V | 0.081 V | 18.5 /V |
| pfet 4 x 4/1 | tt, ss, ff | 2.014, 2.025, 2.003 V | -1.114, -1.125, -1.103 V | -1.414, -1.425, -1.403 V | -0.178 V | 9.6 /V |

Note that the pfet pair at a 0.9 V common mode needs its source 0.21 V above VDD at tt. Only the ideal tail can
give that, and the source junctions to the n-well are then forward-biased by about 0.2 V. With the gates at 0.4 V
the source sits at 1.62 V (tt), which still leaves only 0.18 V for a tail device. The pfet benches keep the
specified 0.9 V, because the offset is set by the threshold draws and hardly depends on the bias, but the pfet
pair can't be the CCII's input pair at this common mode and a 1.8 V supply.

### Offset

With `.param loop=1`, the B source `bga` drives GA as v(cm) - loop x 1e9 V/A x (I(vda) - I(vdb)) while GB stays at
the common mode, and the offset is `offset_mv` = (V(GA) - V(GB)) x 1000 at the operating point. With gm of 0.37 mS
(nfet) and 0.19 mS (pfet) per side the loop gain is 3.7e5 and 1.9e5, so the finite gain leaves an error of a few
ppm of the offset. The deck prints the offset only where |I_A - I_B| / (I_A + I_B) is under 1e-6, and otherwise
the missing figure voids the run (checked with the limit set to 0 in a scratch deck). Every one of the 123 runs
per bench in the scratch sign-off below met this (40 samples and the nominal run at each of tt, ss and ff).

### Capacitance

The deck then sets `alterparam loop=0` and `reset`, which leaves both gates at 0.9 V. Sign-off keeps the run's
mismatch sample across both. In one sample of `pair_n_centroid` the open loop left the drain currents 0.115 uA
apart, close to gm (0.377 mS a side) times its 0.310 mV offset. Each of `vga`, `vgb`, `vda` and `vdb` then carries
AC 1 V at 1 MHz alone while every other port is at AC ground, and the capacitance is the imaginary part of the
current, |Im I| / (2 pi f). The real part is left out because a drain also passes its gds, about 30 times its
capacitive current (2.1 uS against 0.07 uS for the nfet at tt). S is held at AC ground by 1 uF (0.16 ohm at 1
MHz), since the ideal tail would let S follow a driven gate. The bench prints `ga_ff`, `gb_ff`, `da_ff` and
`db_ff`.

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

The rows are not yet in `signoff/drystac.toml`. The figures below come from a scratch configuration of the four
cells built by `python3 -m drystac build NAME --build build/h9`, with these benches and rows and the project's
limits file, run as `signoff run CONFIG --only pex,spec -v` (signoff 1.6c). `signoff sim CONFIG BENCH` gave the
same figures. Extraction was Magic with parasitics "c".

| Bench | Offset sigma tt | ss | ff | Pelgrom |
|---|---|---|---|---|
| `pair_n_centroid` | 0.913 mV | 0.912 mV | 0.914 mV | 0.937 mV |
| `pair_n_abba` | 1.098 mV | 1.097 mV | 1.100 mV | 0.937 mV |
| `pair_p_centroid` | 1.845 mV | 1.844 mV | 1.847 mV | 2.070 mV |
| `pair_p_abba` | 2.437 mV | 2.435 mV | 2.439 mV | 2.070 mV |

The three corners use the same 40 seeds, so they are one estimate three times, not three estimates. A sigma from
40 samples has a standard error of about 11 %, and its 99 % band is 0.72 to 1.30 times the true value
(`res.sigma_band(40)`). All four lie inside that band around Pelgrom's figure, the ABBA pairs at 1.17 and 1.18.

The nominal offset is below 2e-8 mV for three pairs and -3.2e-6 to -5.2e-6 mV for `pair_p_abba`. The cause of the
latter was not traced.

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

A 40-sample sigma is too coarse to test this, so we ran 1000 samples per netlist with `offset_monte_carlo` in
`benches/pair_benches.py` (40 seeds, 25 copies). One ngspice process holds 25 copies of the bench circuit, with
the loop always closed, and redraws all of them for each of the seeds 1 to 40 (`setseed` before every `reset`).
The header is sign-off's own at the corner with `MC_MM_SWITCH=1`, and the netlists are the generator's schematic
and the extracted netlist of the scratch sign-off run.

| Bench | Netlist | Corner | Sigma | Mean | Over Pelgrom | Core-seconds |
|---|---|---|---|---|---|---|
| `pair_n_centroid` | schematic | tt | 0.9415 mV | 0.024 mV | 1.004 | 15.9 |
| | extracted | tt, ss, ff | 0.9484, 0.9494, 0.9473 mV | 0.024 mV | 1.012, 1.013, 1.011 | 24.5, 22.8, 22.3 |
| `pair_n_abba` | schematic | tt | 0.9415 mV | 0.024 mV | 1.004 | 12.9 |
| | extracted | tt, ss, ff | 0.9642, 0.9652, 0.9631 mV | 0.047 mV | 1.029, 1.030, 1.028 | 20.6, 21.7, 22.5 |
| `pair_p_centroid` | schematic | tt | 2.0715 mV | -0.017 mV | 1.001 | 10.5 |
| | extracted | tt, ss, ff | 2.1147, 2.1165, 2.1129 mV | -0.031 mV | 1.021, 1.022, 1.021 | 23.4, 20.5, 18.9 |
| `pair_p_abba` | schematic | tt | 2.0715 mV | -0.017 mV | 1.001 | 9.8 |
| | extracted | tt, ss, ff | 2.1168, 2.1186, 2.1150 mV | 0.091 mV | 1.022, 1.023, 1.022 | 16.9, 16.9, 14.9 |

The 16 runs took 295 core-seconds. A 1000-sample sigma has a standard error of 2.2 %, and every sigma lies within
3 % of Pelgrom's figure. The schematic netlists of the centroid and ABBA pairs list the same devices in the same
order, so their schematic runs are the same draws.

## Schematic against extracted

The extracted sigma over the schematic one at tt is 1.007 (`pair_n_centroid`), 1.024 (`pair_n_abba`), 1.021
(`pair_p_centroid`) and 1.022 (`pair_p_abba`). The extracted netlist lists its fingers in another order and adds
the dummies, so the same seed gives every finger a different draw. Over the 1000 paired samples of
`pair_n_centroid` the correlation of the two offsets was 0.05, and we treat the two sigmas as independent. Their
ratio then has a spread of about 1/sqrt(1000) = 3.2 % rms, so the 15 % bound of the test is almost five times that
spread, and a netlist that lost or merged fingers or changed their size by more would be seen.

## Capacitance and imbalance

Sign-off's nominal rows at tt, with the range over tt, ss and ff for the drains and the imbalances:

| Bench | GA | GB | DA | DB | Gate imbalance | Drain imbalance |
|---|---|---|---|---|---|---|
| `pair_n_centroid` | 171.48 fF | 171.53 fF | 24.84 fF (23.62 to 25.93) | 24.80 fF (23.59 to 25.90) | 0.033 % | 0.130 % (0.124 to 0.137) |
| `pair_n_abba` | 170.27 fF | 170.23 fF | 24.30 fF (23.08 to 25.39) | 21.54 fF (20.59 to 22.38) | 0.026 % | 12.05 % (11.41 to 12.59) |
| `pair_p_centroid` | 92.13 fF | 92.15 fF | 11.45 fF (11.15 to 11.70) | 11.46 fF (11.17 to 11.72) | 0.027 % | 0.137 % (0.134 to 0.141) |
| `pair_p_abba` | 91.05 fF | 91.00 fF | 10.99 fF (10.70 to 11.25) | 8.83 fF (8.62 to 9.01) | 0.060 % | 21.83 % (21.50 to 22.12) |

The gate capacitances move by less than 0.5 % over the corners. The centroid pairs balance both net pairs to 0.15
% or better. In one ABBA row DA owns both end diffusions, so its junctions are larger than DB's in the extracted
netlist (5.65 against 4.20 um² for the nfet, 3.40 against 2.24 um² for the pfet), and its wiring to the ring is
1.21 against 0.13 fF (nfet) and 1.29 against 0.38 fF (pfet). That sets the ABBA drain imbalance of 12 % and 22 %.
Where the drain imbalance matters, as at the CCII's pair outputs, the centroid pair is the one to use.

Under mismatch the gate imbalance of the 40-sample runs reaches 0.20 % (nfet) and 0.37 % (pfet), because a
threshold shift moves each side's gate capacitance at the fixed bias. The imbalance rows are nominal and do not
show this.

## Sign-off rows from make test

To be filled from `make test` once the rows are in `signoff/drystac.toml`. `tests/test_pair_bench.py` reads these
rows from `build/signoff/drystac/report.json` and fails until they are there.

| Row | tt | Range over tt, ss, ff |
|---|---|---|
| `pair_n_centroid_sigma` | | |
| `pair_n_abba_sigma` | | |
| `pair_p_centroid_sigma` | | |
| `pair_p_abba_sigma` | | |
| `pair_n_centroid_gate_imbalance`, `_drain_imbalance` | | |
| `pair_n_abba_gate_imbalance`, `_drain_imbalance` | | |
| `pair_p_centroid_gate_imbalance`, `_drain_imbalance` | | |
| `pair_p_abba_gate_imbalance`, `_drain_imbalance` | | |

## Tests

`tests/test_pair_bench.py` holds the imbalance code and the post command to their failure cases, checks that the
decks are the script's and close their loop at tt, ss and ff with one mismatch draw, and runs the 1000-sample
Monte Carlo of each pair on the generator's netlist (within 20 % of Pelgrom) and on the extracted netlist that
`make test` leaves in `build/signoff/drystac/netlists` (within 15 % of the schematic). It also requires each
signed-off sigma at tt, ss and ff inside the 99 % band of a 40-sample sigma around Pelgrom's figure, and each
imbalance row to match its capacitance rows.

## Not done

- The pfet benches bias the pair with its source above VDD (see Testbenches), and no pfet bias that fits a 1.8 V
  supply was characterised.
- The ABAB pairs and the other sizes have no bench.
- Extraction was "c" only, so the drop on S and on the drain wiring is not in the nominal offset.
- The pfet cells float the p substrate outside the n-well, and extraction gives a net `untied_substrate` with 0.15
  to 0.28 fF to each gate, and 0.22 fF to each drain of the centroid pair. The benches leave it floating.
- The capacitances were measured at a 0.9 V common mode and 1 MHz only, and the imbalance rows are nominal.
