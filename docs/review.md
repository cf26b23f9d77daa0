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
