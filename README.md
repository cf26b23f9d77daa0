# Drystac

Drystac draws matched analog layout primitives for the sky130A process in Python with klayout.db, sizes
circuits with sympy, numpy and scipy, and takes every figure from ngspice 45. The primitives are proven on a
wide-band second-generation current conveyor (CCII+) and on a trimmed CCII low-pass filter.

Each primitive writes three files for one cell, all built from its parameters:

| File | Contents |
|---|---|
| `build/gds/CELL.gds` | the layout |
| `build/spice/CELL.spice` | the schematic subcircuit, with the layout's port order |
| `build/records/CELL.json` | fingers with their roles and orientation, centroids, dummies, rings and pins |

## Cells

| Primitive | Cell name | Ports |
|---|---|---|
| Interdigitated differential pair, one row, ABBA or ABAB, one dummy island at each end | `diffpair_interdigitated_abba_nfet_w5_l1_f6` | DA DB GA GB S VSS (pfet: VDD) |
| Common-centroid differential pair, ABBA over BAAB, dummies at every row end | `diffpair_centroid_nfet_w4_l1_f4` | DA DB GA GB S VSS (pfet: VDD) |
| Single transistor, drain and source contacts alternating, gate bar on top, in its guard ring | `mos_nfet_w1_l0p15_f3` | D G S VSS (pfet: VDD) |
| Substrate guard ring (p+ tap to VSS) or n-well guard ring (n+ tap to VDD) | `guard_ring_sub_w5_h3`, `guard_ring_nwell_w5_h3` | VSS or VDD |

In a pair name, `w` is the width of one finger and `l` its length in um (`0p42` is 0.42 um), and `f` is the
number of fingers of each device. ABBA rows and centroid pairs need an even `f`. Each pair sits in its own
guard ring, a substrate ring for nfets and an n-well ring for pfets, and its dummies are tied to the ring.
Every ring around devices keeps the pair-to-ring spacing of 0.54 um (`PAIR_TO_RING_UM` in `drystac/pdk.py`)
from the nearest diffusion, single transistors included.
A ring name gives the inner size of the ring in um. Optional suffixes `_dN` and `_pX` set the dummies per
row end and the ring's contact pitch.

    python -m drystac build diffpair_centroid_nfet_w4_l1_f4
    python -m drystac build --primitive diffpair_interdigitated --device pfet --w 2 --l 0.5 --fingers 3 --pattern ABAB

## Layout rule check

DRC and LVS can't see a pair off its centroid, a missing dummy or a ring butted to the pair, so every built
cell is also held to its record by our own check:

    python -m drystac check diffpair_centroid_nfet_w4_l1_f4
    python -m drystac check --config signoff/drystac.toml      # every listed cell, as make test does

It reads the GDS and the record and prints one line per statement and cell, PASS, FAIL or N/A, and exits with
1 on any FAIL. A missing or unreadable GDS or record, an unknown layer or a pattern it can't parse is a FAIL.

| Statement | Holds when |
|---|---|
| channels | every poly-over-diffusion channel is in the record with the same group, gate net and orientation and has the W and L of the cell's parameters, and every recorded finger is drawn |
| centroid | each row is drawn in its pattern's order, and each group's centroid lies within one grid step (5 nm) in x and y of where the pattern puts it |
| orientation | every matched group has the same count of source-left and source-right fingers |
| dummies | each row of matched fingers ends in a dummy on both sides, every recorded dummy is drawn, and dummies sit on the ring's net |
| ring | each recorded ring is one closed rectangular loop of tap on its net, under its implant and well, with no contact gap over its pitch, around every channel of the cell |
| spacing | every diffusion inside a ring keeps at least 0.54 um from the ring's tap |

How each fact is taken from the GDS is described in `doc/layout_rules.md`. Four planted faults in
`tests/faults/` (a dummy deleted, a pair off its centroid, a ring opened, a ring butted to its pair) are
listed in `signoff/drystac.toml` and must each be caught by this check in every `signoff run`.

## Getting started

Drystac needs the sky130A kit under `$PDK_ROOT`, ngspice 45, Magic, netgen, KLayout, GNU make, Python 3.11
with the packages of `requirements.txt` (`python3 -m pip install -r requirements.txt`), and the `signoff`
command. `signoff` is the project's sign-off tool: it runs the kit's DRC in KLayout and Magic, LVS in Magic
and netgen, extraction and the testbenches, and holds every figure against the specification. Only a run whose
last line is SIGNOFF PASS is signed off.

On a fresh machine, these two commands are all a new user runs:

    make signoff    # builds every layout, netlist and record from source, then runs signoff run signoff/drystac.toml
    make test       # the same, then the layout rule check and the pytest suite; fails on any of them

CI runs `.ci/run`, which installs what it uses and calls `make test`, then prints `signoff/pending`.

## Design notes

The review table, with each finding, its severity, its fix and the test or run that covers it, is
`doc/design_review.rst`. The layout rule check is described in `doc/layout_rules.md`. The CI budget and the measured CI times are in `doc/budget.md`.

## Sign-off

`signoff/drystac.toml` lists every cell and includes `signoff/drystac.limits.toml`, the locked specification
table with its corners, which is an exact copy and is never edited here. `signoff/pending` lists every item
that is not met or not built yet, with its reason, and only an empty list allows a release.
