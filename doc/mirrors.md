# Current mirrors

`mirror_simple` and `mirror_cascode` draw a mirror of whole units. A unit is one device of `f` fingers of
the named W and L on a diffusion of its own, with its source contacts at both ends when `f` is even. Every
unit is drawn alike and stands between the same island gaps, so the only difference between reference and
output is where their units sit. Each row ends in `d` dummy islands whose terminals are all on the body
net, and the whole cell sits in a substrate ring (nfet) or an n-well ring (pfet) at the pair-to-ring
spacing of 0.54 um.

## Placement

We place units, not fingers. For a ratio of m reference units to n output units:

- In one row the units form a palindrome, so both centroids fall on the row's centre. The odd group, if
  there is one, takes the middle slot, and the two halves spread their units as evenly as whole slots
  allow, with the letters next to the middle slot taken from the other group where possible.
- In two rows the lower row is the upper row reversed, which puts every group's centroid on the cell's
  centre in x and y.
- A palindrome holds at most one odd group, and two rows need every group even because each row takes half
  of it. Where the ratio breaks this the generator doubles both unit counts, which keeps the ratio, and
  writes `doubled`, the reason in `doubling`, and the counts in `units_per_device`.

| Ratio and rows | Units drawn | Pattern |
|---|---|---|
| 1:1, one row | 2:2 (doubled) | `ORRO` |
| 1:3, one row | 2:6 (doubled) | `OOROOROO` |
| 2:3, one row | 2:3 | `ORORO` |
| 3:2, one row | 3:2 | `ROROR` |
| 1:4, one row | 1:4 | `OOROO` |
| 1:1, two rows | 2:2 (doubled) | `RO/OR` |
| 3:5, two rows | 6:10 (doubled) | `OROROORO/OROORORO` |

The patterns are the records' `pattern` strings, top row first, written by `python -m drystac build`.

The cascode mirror adds a tier of cascode devices in the same pattern (letters `r` and `o`) beside each
mirror row: above a single row, and outside each of two rows so that the two mirror rows share their gate
bar in the middle. The cascode tier has the unit's W and L. Its units are drawn drain first, so that the
inner node of each unit (NR or NO) lies in the same column as the drain of the mirror unit below it and
the two are joined by one straight met1 strap.

## Wiring

Every gate of a mirror tier hangs from one poly bar per row (one bar shared by the two rows of a simple
mirror), contacted along its length, and each cascode row has its own bar. The rails are met2 and run along the rows, and each contact column reaches its rail
by a met1 strap with one via.

| Cell | Rails |
|---|---|
| simple, one row | DR over the gate bar, S above it, DO below the row |
| simple, two rows | DR and S between the rows, DO above and below, joined at the right end |
| cascode, one row | S below the mirror row, NR over the mirror bar, NO over the cascode bar, DR and DO above the cascode row |
| cascode, two rows | S between the mirror rows, NR and NO between each mirror row and its cascode row, DR and DO outside, each pair of split rails joined at an end |

The diode strap runs in li1 from the mirror gate bar to a landing beyond the end dummy and joins DR there.
The straps that join split rails run vertically beyond the end dummies in met2, each in its own slot, and
are nested so that no strap crosses a rail it does not belong to: for the cascode cells GC is innermost on
the right, then DR and DO, and NR and NO lie on the left.

## Netlist

The SPICE subcircuit holds one kit device line per finger, without `m` or `mult`. Every finger then draws
its own mismatch in a schematic Monte Carlo, exactly as it does in the extracted netlist, and LVS merges
the parallel fingers.

## Checks

DRC, LVS and extraction run on every listed mirror in `signoff run`. The layout rule check holds each mirror
to its record and to the rules in `doc/layout_rules.md`: the units in their pattern's order, reference and
output (and both cascode groups) at a common centroid within 5 nm, which the pattern itself must give, the
unit counts of the ratio, one orientation sequence for every unit of a tier, dummies at every row end, and
the ring. The planted fault `mirror_unit_swapped` draws the reference unit of the 1:4 nfet mirror one place
to the left of its pattern, and the check fails it on the centroid.

## Not covered

- The matched nets do not see the same wiring. DR carries the gate bar and the diode strap, and DO of a
  1:4 mirror four times the drains of DR. Their extracted capacitances are not compared yet.
- A separate cascode length is not offered, because the inner-node straps need the tiers' contact columns
  to line up.
- M6/M7 of the CCII need this placement with the mirror gates on a net of their own instead of DR. No such
  cell is built yet.
