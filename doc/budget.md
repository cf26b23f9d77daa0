# CI budget

CI must finish within 60 minutes on a 2-core machine, and the whole of it, planted faults included, is held to
90 core-minutes. We count the runs here and record each landing's time on two cores (`taskset -c 0,1`).

## Runs

| Part | Count | Runs |
|---|---|---|
| Pair cells (3 sizes of ABBA, ABAB and centroid pairs, nfet and pfet) | 18 | KLayout DRC, Magic DRC, LVS and extraction each |
| Mirror cells (3 sizes of simple and cascode mirrors, nfet and pfet) | 12 | the same |
| MIM arrays (a 1:2 pair, a bank of 20, 1, 2, 4 and 8, and the smallest) | 3 | the same |
| Resistor arrays (the filter's R2, R3 and R5, a 1:4 pair, and the smallest) | 3 | the same, extracted with wire resistance |
| Shielded routes (straight met2, met3 with two bends, the shortest) | 3 | KLayout DRC, Magic DRC, LVS and extraction each |
| Route test cells (the straight route with an aggressor, with and without its shield) | 2 | KLayout and Magic DRC and extraction |
| Common-gate pairs and multi-output mirrors | 6 | the same |
| Single MOS cells | 3 | the same |
| Guard ring cells | 3 | KLayout DRC, Magic DRC and extraction (LVS refuses a cell with no device) |
| Benches times corners | 120 | the four mirror, twelve mirror output, three MIM, three resistor, two route, six pair and four CCII benches at tt, ss and ff, and the CCII step bench at six loads and Y levels at each |
| Mismatch samples | 2160 | the mirror, MIM, resistor, pair, CCII conveyor and CCII offset benches, 40 samples at each of tt, ss and ff |
| Pelgrom tests | 207 | six operating points and a 200-sample Monte Carlo of two nfets in pytest |
| MIM tests | 2504 | three one-unit decks and a 2500-sample Monte Carlo of the 1:2 pair in one ngspice process |
| Resistor tests | 1009 | nine one-segment decks and a 1000-sample Monte Carlo of the 1:4 pair in one ngspice process |
| Pair tests | 12000 | a 1000-sample Monte Carlo of each of the six benched pairs, on its schematic and on its extracted netlist, one ngspice process each |
| gm/ID tables | 6 | one ngspice process per device and corner, 72 tables |
| Mismatch coefficients | 2 | a 1000-sample Monte Carlo of each device at three areas |
| Sizing and mirror tests | 6 | the mismatch and headroom checks and a 300-sample Monte Carlo of each multi-output mirror |
| Mirror output tests | 3 | two operating points on the schematic and one sweep that never falls 1 % |
| Planted fault copies | 12 | nine cells rebuilt and held to the layout rule check, and three CCII schematics rebuilt and held to one row each (alpha0's 120 samples, or stability's and settling's 18 steps), after one clean run of every row |

## Measured

| Landing | Command | Wall time | CPU time |
|---|---|---|---|
| First primitives | `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone, Python packages already installed | 14 s | 23 s |
| Lock copy and review table | the same | 16 s | 22 s |
| Layout rule check and its four faults | the same | 15 s | 24 s |
| Mirrors, their fault and benches | the same | 64 s | 95 s |
| MIM arrays, their fault, benches and check | the same | 172 s | 267 s |
| Resistor arrays, their fault, benches and check | the same | 208 s | 334 s |
| Shielded routes, their check and coupling cells | the same | 208 s | 325 s |
| Pairs balanced, one device per finger, pair benches | the same | 412 s | 597 s |
| ABAB pair benches | the same | 549 s | 773 s |
| Common-gate pairs, multi-output mirrors and their benches, gm/ID tables, mismatch and headroom | the same | 635 s | 874 s |
| Pins on met2, mirror output benches, the CCII schematic with its benches and two faults | the same | 842 s | 1224 s |
| Loop model and compensation choice, start-up, port and THD benches with our FFT, cascodes at Z, the CCII's transistor cells | the same | 934 s | 1386 s |
| Resistor marker on the shielded routes, which then run LVS and extraction (dcfeb2d) | the same | 822 s | 1169 s |
