# Review table

We keep one row for each finding of the design review of the plan, and one for each case of the second
review. A row names the test or run that shows the fix, or the step of the order of work that will, and the
pending row that stays open until then.

## Design review

| Finding | Fix | Shown by | Status |
|---|---|---|---|
| R1 CCII output stage has no headroom at X = 0.9 V | headroom table at tt, ss and ff for X from 0.7 to 1.1 V, schematic chosen to fit, sizing refuses VDS - VDSAT below 0.1 V | step 6 (headroom table), step 7 (sizing test) | open: `project:sizing:gmid_tables`, `project:sizing:ccii` |
| R2 Trimming C4 alone cannot move the -3 dB cutoff | C1 gets a half-size bank on the same code, f0 judged at the -90 degree crossing | step 11 (sympy test), steps 12 and 13 (`lpf` bench, trim code table check and its open-bit fault) | open: `project:filter:sympy`, `project:fault:trim_cap_open`, `project:stretch:cutoff`, `project:stretch:natural_frequency` |
| R3 Supply current rises at ff with low resistors | gm/ID tables at three corners, supply sized at ff, Rx and bandwidth at ss | step 7 (sizing report per worst corner), `spec:supply` at every corner | open: `drystac:spec:supply`, `project:sizing:ccii` |
| R4 Views read a report that does not exist yet | `make` builds layouts, netlists and records only, `make views` runs after sign-off | the Makefile (no target reads `report.json`), step 15 (test that `make views` fails on a missing report) | open: `project:view:*` |
| R5 CI budget does not hold on 2 cores | 90 core-minutes for all of CI, counted in `docs/budget.md` | the CI time on two cores in each closing note and in `docs/budget.md` | met for the primitives so far |
| R6 Pair-to-ring spacing fault is invisible to DRC | fixed matching rule `PAIR_TO_RING_UM` with its reason in `drystac/pdk.py` | `tests/test_pdk.py` (rule is at least twice difftap.3), step 2 (layout rule check and the ring-spacing fault) | open: `project:check:layout_rules`, `project:fault:ring_spacing` |
| R7 Bias start-up is never exercised | `startup` bench with two VDD ramps from 0 V, start-up fault | step 8 (bench), step 10 (fault) | open: `drystac:spec:startup`, `project:fault:startup_removed` |
| R8 One-step centroid tolerance fails correct cells | offset derived from the pattern, orientation compared, odd-to-odd mirrors doubled | `tests/test_drawn.py` (record centroids equal those of the drawn channels, one finger per channel), `tests/test_record.py` (centroid with unequal groups in both orders), each finger's orientation in the record; step 2 (check and off-centroid fault), step 3 (mirror tests) | open: `project:check:layout_rules`, `project:fault:pair_off_centroid`, `project:primitive:mirror_*` |
| R9 Offset is judged only at tt | the locked offset row runs 40 samples at tt, ss and ff | `spec:offset` in `signoff/drystac.limits.toml`, step 8 | open: `drystac:spec:offset`, `project:bench:mc_full` |

## Second review

Each case below held for the plan. None of the parts it concerns is built yet, so its rule is written into
the pending row of that part. Two cases were shown with a short ngspice run of a stand-in circuit, and the
two others by hand.

| Case | Rule for the part | Shown by | Status |
|---|---|---|---|
| 1 An unstable follower loop passes every `.ac` row | a step bench at Y and at X on the extracted netlist at tt, ss and ff, with 0.5 pF and with the filter load at X, fails unless X settles | `ngspice -b tests/cases/review/follower_rhp.sp`: a stable and a right-half-plane pole pair at 150 MHz with Q = 1 both give beta0 = 1.000 and a -3 dB point of 190.8 MHz (hand calculation 1.272 × 150 MHz), while the step error of the unstable one grows from 5.4e3 V to 6.5e9 V between 20 ns and 60 ns | open: `drystac:spec:beta0`, `drystac:spec:bandwidth` |
| 2 A trim capacitor open in one bank passes the half-step rule | each bit must move f0 by 0.75 to 1.25 times its sympy step, and the open capacitor is planted once in the C1 bank and once in the C4 bank | hand calculation: with one bank stuck, a bit that scales both capacitors by r moves f0 by 1 - sqrt(r) instead of 1 - r, a fraction 1/(1 + sqrt(r)) of the step, which is below 0.75 for every r above 1/9. The top bit (r = 0.713) gives 15.5 % against 28.7 %, a fraction of 0.54 | open: `project:fault:trim_cap_open` |
| 3 Dynamic range compares input current with output noise | the rms output fundamental at 1 % THD over the rms output noise current, both at the same output | hand calculation: with K = 0.5, 4 uA rms at the input and 4 nA rms of output noise give 60 dB by the plan's reading and 54 dB at the output | open: `project:stretch:dynamic_range` |
| 4 Current gain is never judged over mismatch | alpha0 as mean ± 3 sigma over 40 mismatch samples at tt, ss and ff in a project check, and M6/M7 sized to it | `NGSPICE_INPUT_DIR=$PDK_ROOT ngspice -b tests/cases/review/mirror_alpha_mc.sp`: a pfet_01v8 16/1 mirror at 20 uA, tt, seeds 1 to 40, gives a current ratio of 0.998 with a sigma of 2.0 %, so mean ± 3 sigma spans 0.938 to 1.058. The case's estimate of 1.1 % divides by the overdrive and misses the factor of two in gm/ID. Our hand calculation, gm/ID of 9.7 /V times the 2.2 mV of the plan, gives 2.1 % | open: `drystac:spec:alpha0`, `project:sizing:ccii` |

For case 4 the sizing must reach a sigma of 1 % or less. At the same gm/ID that needs four to five times the gate
area of a 16/1 device, and halving gm/ID halves the sigma at the cost of headroom (finding R1).
