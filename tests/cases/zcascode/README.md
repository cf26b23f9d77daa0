# Cascodes at the Z port

`python3 tests/cases/zcascode/study.py [--out build/zcascode]` measures the four attempts behind the Z cascodes of
doc/ccii.md. `variants.py` builds them from the tables of `drystac.sizing.ccii` and stops if attempt 2 is no longer
the design held there. Each attempt runs with the schematic's C1 24 um / R2 1.65 um, and attempts 1 to 3 also with
the compensation chosen for them (`attemptNc`).

- At tt, ss and ff, 27 C, 1.8 V, the study runs zport, conveyor, follower and step (three Y levels, two loads) of
  benches/, `ccii.headroom` at Y = 0.7, 0.9 and 1.1 V, and `xrange.sp` and `zswing.sp` from this folder.
- At ff 125 C 1.62 V and ss -40 C 1.8 V, it runs the follower at the three Y levels, zport and the headroom deck
  for attempt2c, attempt0 and attempt3c.
- It writes `tables.md` into `--out`, with each run's `run.sp`, `run.log` and `.spiceinit` in a folder of its own
  under `--out/VARIANT/`.
- Time: 324 ngspice runs took 281 s alone and 765 s beside another study of 3 processes, with at most 3 ngspice
  processes at once, each on one thread.

Any error that ngspice prints stops the study, with one exception, which is still needed. The message is
`Error: ..., 2 out of range for ^` followed by `in line b.xdut.xr2.x0.brbody`: R2's body expression at a wild trial
point of gmin stepping. In the last run, with `itl2=500` in the two sweep decks, it came up 19 times in 14 of
the 324 runs, 13 of them X range sweeps and one the zport run of attempt2c at ff 125 C. The study lets it pass
only when the log also reports a completed gmin stepping.
