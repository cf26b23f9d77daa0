# Shielded route coupling

A shielded route carries a signal wire on met2, met3 or met4 along a Manhattan path. Shield wires run beside it
on the same layer at spacing s, and shield planes cover it on the metal below and the metal above. Via rows
along both shield wires tie the wires and planes into one net. The generator is
`drystac/primitives/shielded_route.py`, and its ports are A and B (the signal's ends) and SH (the shield).

Coupling needs an aggressor beside the route, so we measure the route on two test cells of our own, drawn by
`tests/cases/shield/cells.py`, which `make` runs before sign-off into `build/cases/gds`, `build/cases/spice` and
`build/cases/records`.

## Test cells

Both cells hold the straight 50 um met2 route of `shielded_route_met2_w0p3_s0p3_e50` and an aggressor wire.

| Cell | Contents | Ports |
|---|---|---|
| `shield_case_shielded` | the route exactly as `shielded_route.build("met2", 0.3, 0.3, [(0, 0), (50, 0)])` draws it, without B's pin and label and without the resistor marker across the signal, and the aggressor | A SH AGG VSS |
| `shield_case_bare` | the same signal and aggressor at the same places, without shield wires, planes or vias | A AGG VSS |

| Part | Layer | Geometry |
|---|---|---|
| signal | met2 | 0.3 um wide, from (0, 0) to (50, 0) |
| shield wires | met2 | 0.37 um wide (the generator's least width that encloses via and via2), 0.3 um from the signal, flush with its ends |
| shield planes | met1 and met3 | 1.64 um wide, over the signal, gaps and shield wires, flush with the signal's ends |
| via rows | via and via2 | 102 of each, along the centre of each shield wire at no more than 1 um pitch |
| aggressor | met2 | 0.3 um wide and 50 um long, from y = 1.12 to 1.42 um, 0.97 um from the signal's edge and 0.3 um from the shield wire's outer edge |
| ring | tap, li1, met1 | substrate tap ring on VSS, inner tap edge from (-1.185, -1.82) to (51.04, 2.42) um, contact pitch 0.5 um, the same in both cells |

The ring's inner edge keeps 1 um from everything drawn. The ring ties the substrate to a port. Without it the extracted
substrate is a floating node that couples every net to every other. The schematic of each cell is an empty
subcircuit with the ports above, because the cells hold no device.

`make` draws both cells with `python3 tests/cases/shield/cells.py build/cases`, and `signoff/drystac.toml` lists
them as `[[cell]]` entries with the benches and rows of the last section. In the `make test` run of commit
451ad54 (a clean clone, `.ci/run` on two cores) both cells passed drc (KLayout and Magic) and pex. LVS fails on
both with "the schematic holds no device", as it does on the guard rings, and that is a `tool:` row of
`signoff/pending`.

The extracted netlists of that run hold these capacitors.

| Cell | Capacitor | fF |
|---|---|---|
| `shield_case_shielded` | A to SH | 15.8723 |
| | A to VSS | 0.02325 |
| | AGG to SH | 5.40659 |
| | AGG to VSS | 2.58508 |
| | SH to VSS | 13.5838 |
| `shield_case_bare` | A to AGG | 1.9685 |
| | A to VSS | 2.71947 |
| | AGG to VSS | 2.87004 |

## Benches

`benches/shield_benches.py` writes `benches/shield_shielded.sp` and `benches/shield_bare.sp`. Each deck holds
every port of its cell at 0 V DC through its own source and runs two AC points at 1 MHz in one ngspice process.

| Figure | Unit | Drive |
|---|---|---|
| `coupling_ff` | fF | AGG at AC 1 V, from the current into A's source |
| `total_ff` | fF | A at AC 1 V, every other port at AC ground |
| `total_ff_per_um` | fF/um | `total_ff` over the route's 50 um |

Each value is printed with 15 digits, and each is read from its own plot, because a value kept in an ngspice
string variable is cut to six digits. Magic writes each capacitor with six digits, which sets the figures'
resolution.

## Hand calculation

`drystac/characterise/route.py` reads the extract section of the kit's Magic tech file
(`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`) and takes every term from it. The file holds no plain
`areacap`, `perimc`, `sidewall`, `overlap` or `sideoverlap` line for the metals, only their `default` forms,
so those are read. Only the lines of the chosen variant are taken. The nominal variant `()` is the one that
Magic extracts with when no style is named, as in sign-off's `extract.tcl`. A missing file, a missing term, a
line with the wrong field count or a value that is no number, a line set twice, a section not in microns and the
kit `nokit` each raise `RouteError`.

The shielded signal's capacitance per um is the sum of five terms.

- Area: w times the overlap capacitance to the plane below and to the plane above.
- Fringe: each of the two edges times the sideoverlap capacitance to each plane, times the share of that fringe
  that lands within the gap s. We take the fringe to spread like the field of a line charge at the dielectric
  height h above the plane, so the share within s is (2/pi) atan(s / h). The rest ends on the shield wire, which
  the sidewall term covers. h comes from the file's `height` lines.
- Sidewall: each of the two shield wires gives C_sw / (s + offset), with C_sw and the offset from the
  `defaultsidewall` line.

The bare signal has its area capacitance to the substrate, its whole perimeter capacitance on the open side, the
share within the 0.97 um gap on the aggressor's side (h from the top of the well to the bottom of met2), and
C_sw / (gap + offset) to the aggressor.

| Term | Tech file line | Value | Shielded met2, w = s = 0.3 um |
|---|---|---|---|
| area to met1 | `defaultoverlap allm2 metal2 allm1 metal1` | 133.86 aF/um² | 0.040158 fF/um |
| area to met3 | `defaultoverlap allm3 metal3 allm2 metal2` | 86.19 aF/um² | 0.025857 fF/um |
| fringe to met1 | `defaultsideoverlap allm2 metal2 allm1 metal1` | 67.05 aF/um, h = 0.27 um, share 0.5335 | 0.071539 fF/um |
| fringe to met3 | `defaultsideoverlap allm2 metal2 allm3 metal3` | 44.43 aF/um, h = 0.42 um, share 0.3949 | 0.035088 fF/um |
| sidewall to both shield wires | `defaultsidewall allm2 metal2` | 50 aF, offset 0.3 um | 0.166667 fF/um |
| total | | | 0.339308 fF/um, 16.965 fF over 50 um |

| Term | Tech file line | Value | Bare met2, w = 0.3 um, aggressor at 0.97 um |
|---|---|---|---|
| area to substrate | `defaultareacap allm2 metal2` | 17.5 aF/um² | 0.005250 fF/um |
| fringe, open side | `defaultperimeter allm2 metal2` | 37.76 aF/um | 0.037760 fF/um |
| fringe, aggressor side | the same, h = 1.7999 um, share 0.3147 | | 0.011882 fF/um |
| sidewall to the aggressor | `defaultsidewall allm2 metal2` | 50 aF, offset 0.3 um | 0.039370 fF/um |
| total | | | 0.094262 fF/um, 4.7131 fF over 50 um |

These are the output of `python3 -m drystac.characterise.route`. With the whole fringe instead of its share
within the gap, the shielded total would be 0.455642 fF/um. The shield wires take most of the fringe that would
otherwise reach the planes, so a hand figure without that cut is 43 % above the extraction.

## Against sign-off's extraction

The extracted figures are sign-off's rows of that `make test` run, read from
`build/signoff/drystac/spec/values.csv`.

| Figure | Hand | Sign-off's extraction | Hand over extraction |
|---|---|---|---|
| shielded total per um | 0.339308 fF/um | 0.317911 fF/um (15.8956 fF) | 1.067 |
| bare total per um | 0.094262 fF/um | 0.0937594 fF/um (4.68797 fF) | 1.005 |
| bare coupling to the aggressor | 1.968504 fF | 1.9685 fF | 1.000 |

The shielded route agrees within 6.7 %, inside the 20 % that `test_signed_off_total_agrees` allows. The
difference is the fringe. Magic spreads an edge's fringe with the same arctangent, but with a spread length of
1 / (0.02 C_overlap) um, where 0.02 is the constant `FRINGE_MULT` of Magic's source (`extract/ExtTech.c` and
`extract/ExtCouple.c` as read in Magic's public repository, and not the source of the installed 8.3.629). That puts 0.431 of the fringe
to met1 and 0.304 of the fringe to met3 inside the 0.3 um gap, against our 0.533 and 0.395. With those shares the
terms above give 15.8723 fF over 50 um, the extracted A to SH capacitor to its six digits (evaluated in a Python
session, not kept). The remaining 0.023 fF of the shielded total is A to VSS at the signal's ends.

## Coupling with and without the shield

| Cell | `coupling_ff` | `total_ff` | `total_ff_per_um` |
|---|---|---|---|
| `shield_case_shielded` | 0 fF | 15.8956 fF | 0.317911 fF/um |
| `shield_case_bare` | 1.9685 fF | 4.68797 fF | 0.0937594 fF/um |

The same runs made both rows. The extracted shielded cell holds no capacitor from A to AGG, so its coupling
is exactly zero and the ratio of bare to shielded coupling has no finite value. In Magic's model the shield wire
is the nearest facing edge of A and AGG alike, and it cuts each wire's fringe, so no capacitor from A to AGG is
written. In silicon some field still passes over the shield wire, and no run here
measures it. `test_shield_cuts_coupling` requires the shielded coupling to stay at least 100 times below the
bare one at every corner, so any path that opens between A and AGG is caught.

The shield costs load. The signal's total capacitance is 3.39 times the bare one (15.90 against 4.69 fF).

## Corners

Sign-off extracts each cell once with Magic's default style and simulates that netlist at tt, ss and ff.
`signoff sim CONFIG BENCH --samples 0` at all three corners gave the same figures at each, so the rows move with no
corner. The tech file also holds minimum and maximum capacitance variants, which sign-off does not use. By hand
(`python3 -m drystac.characterise.route --variant "(hrlc)"` and `"(hrhc)"`) they give 0.301116 and
0.466683 fF/um for the shielded route, 11 % below and 38 % above the nominal figure.

## Sign-off rows

The rows are stretch rows with no limit, on `shield_case_shielded` and `shield_case_bare`.

| Row | Figure | Unit |
|---|---|---|
| `shield_coupling` | `shield_shielded.coupling_ff` | fF |
| `shield_total_per_um` | `shield_shielded.total_ff_per_um` | fF/um |
| `shield_bare_coupling` | `shield_bare.coupling_ff` | fF |
| `shield_bare_total_per_um` | `shield_bare.total_ff_per_um` | fF/um |

`tests/test_route_coupling.py` reads them from `build/signoff/drystac/report.json` after `make test`. It fails
when the report, a row or its note is missing, or when a row is reported at a corner other than tt.

| Test | Holds |
|---|---|
| `test_signed_off_total_agrees` | `shield_total_per_um` at tt and its lowest and highest value over the corners lie within 20 % of the hand figure |
| `test_signed_off_bare_agrees` | `shield_bare_total_per_um` lies within 20 % of the bare hand figure, and `shield_bare_coupling` within 20 % of the hand sidewall term over 50 um |
| `test_shield_cuts_coupling` | the bare coupling is above zero over every corner, and the shielded coupling at its highest is at least 100 times below the bare one at its lowest |

The rows of that `make test` run of commit 451ad54 (`build/signoff/drystac/spec/values.csv`):

| Row | tt | ss | ff |
|---|---|---|---|
| `shield_coupling` | 0 fF | 0 fF | 0 fF |
| `shield_total_per_um` | 0.317911 fF/um | 0.317911 fF/um | 0.317911 fF/um |
| `shield_bare_coupling` | 1.9685 fF | 1.9685 fF | 1.9685 fF |
| `shield_bare_total_per_um` | 0.0937594 fF/um | 0.0937594 fF/um | 0.0937594 fF/um |

The corners give the same figures because sign-off extracts once, with Magic's nominal capacitance, and the
cells hold no device whose model moves with the corner.

## Not done

- Only the straight met2 route of 0.3 um at 0.3 um is measured. Bends, met3 and met4 routes and other spacings
  are covered by the hand code alone.
- The coupling that passes over the shield wire in silicon is outside Magic's model, so no figure here bounds it.
- The kit's minimum and maximum capacitance variants are evaluated by hand only, because sign-off extracts with
  the nominal one at every corner.
