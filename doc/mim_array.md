# MIM arrays

A MIM array is a grid of equal `sky130_fd_pr__cap_mim_m3_1` units, each a capm plate of W by L over a shared
met3 bottom plate, with its top plate taken up through an array of via3 to a met4 plate of the same size. The
capacitors of the array are whole numbers of units. The unit count is what the ratio rests on, so everything
that the generator draws around a unit is drawn the same way for every unit.

## Placement

The inner grid is chosen with few spare slots and close to square, and with a centre slot when the total is
odd. Slots are taken in point-symmetric pairs, so each capacitor's centroid is the centre of the array to the
grid step, and the capacitor with the odd count takes the centre slot. Two odd counts cannot both be centred,
so then every count is doubled and the record says so.

Pairs are filled from the centre row outwards, and within a row from the centre outwards, smallest capacitor
first. The bank `BASEx20_B0x1_B1x2_B2x4_B3x8` is drawn as follows (`d` a dummy, A to E the capacitors in port
order).

    ddddddddd
    dAAAAAAAd
    dAEEEEAAd
    dDDCBCDDd
    dAAEEEEAd
    dAAAAAAAd
    ddddddddd

A first version spread every capacitor over the whole grid in order of distance from the centre. That is the
usual choice against gradients, but it put the two units of B1 in different rows, and each row needs a trunk of
its own to the bus. Its largest ratio error was 6.3 % at tt against 4.4 % with the rows filled from the centre
(`signoff sim` of the bank bench on scratch builds of the two placements, with the same trunk and bus spacing,
before the trunks of a channel were spread over its tracks). The MIM's own mismatch is 0.08 %
for one 6 um unit, and the shared wiring costs several percent, so the placement is chosen for the wiring.

## Routing

| Layer | Net | Drawn as |
|---|---|---|
| met3 | BOT | one strip under each row, 0.14 um outside its capm (capm.3), joined by a spine on the left |
| capm, via3, met4 | each top plate | a via3 array 0.14 um inside the capm (capm.4) under a met4 plate |
| met4 | each top plate | a 0.4 um stub from the plate's lower edge straight across the channel below |
| met3 | each capacitor, and BOT | 0.4 um trunks across the channel, 1 um apart, the BOT track last |
| met4 | each capacitor | a 0.4 um bus right of the array over the capacitor's channels, buses 1 um apart |

Every stub crosses the whole band of tracks and lands on one via3 on its own trunk, so every unit, dummies
included, has the same length of met4 and the same via count to its trunk. A trunk runs from the capacitor's
leftmost unit in the row to its bus. The trunks present in a channel are spread evenly over its tracks. Every
met3 of a top plate keeps 1.34 um from any capm, which is Magic's capm.11 and the KLayout deck's capm.2b_a
(1.2 um from the bottom plate, itself 0.14 um outside the capm).

## Measured ratio error

The benches drive each capacitor's top plate alone with AC 1 V at 1 MHz and hold every other port at 0 V, so a
capacitor's value holds everything its top-plate net couples to. The ratio error of capacitor k is
(C_k / n_k) / (C_1 / n_1) - 1 against the first capacitor. The figures below are from
`python3 tests/cases/mim_usual/compare.py` on the extracted arrays, run after the commit that spreads the
trunks over the tracks. They predate the met2 pins, which raise the bank's largest error to 5.00 % and the
pair's to -2.22 % at tt (Pins, What the stubs cost). The equal stubs are the generator's, and the usual stubs are
the same arrays with each stub stopped on its own track (`tests/cases/mim_usual/usual_routing.patch`), which is
the shortest straight way from a unit to its trunk.

| Array | Error | tt, equal stubs | tt, usual stubs | ss, equal | ss, usual | ff, equal | ff, usual |
|---|---|---|---|---|---|---|---|
| 1:2 pair, 4.2 um | C4 against C1 | -1.62 % | -1.32 % | -1.41 % | -1.15 % | -1.86 % | -1.51 % |
| bank, 6 um | B0 (1 unit) | 4.26 % | 3.93 % | 3.74 % | 3.45 % | 4.88 % | 4.51 % |
| bank, 6 um | B1 (2 units) | 2.38 % | 2.33 % | 2.09 % | 2.04 % | 2.72 % | 2.67 % |
| bank, 6 um | B2 (4 units) | 0.58 % | 0.74 % | 0.51 % | 0.65 % | 0.66 % | 0.84 % |
| bank, 6 um | B3 (8 units) | 0.09 % | 0.22 % | 0.08 % | 0.20 % | 0.10 % | 0.26 % |

The equal stubs help the larger bits and cost the smaller ones, and the largest error is 0.3 points worse with
them. A full-length stub crosses every trunk of its channel, and the coupling to a foreign trunk counts in the
capacitor's value. In these arrays the smallest capacitor's track is the first in its channel, so its usual
stub crosses no other trunk at all. Either way the stub is the smaller term. The larger one is the shared trunk and bus, which
does not scale with the unit count. B0 has one unit at the centre and a trunk of half the array's width. With
the met2 pins, the extracted netlist of `make signoff` on commit 66ff9fa gives it 2.23 fF to B1, 5.33 fF to BOT
and 2.28 fF to VSS against a 75.6 fF unit, and the 1:2 pair's C1 gets 2.91 fF to BOT and 1.75 fF to C4 against
37.8 fF. The units are the kit's 2 fF/um2 over the drawn plate grown by 0.15 um at tt (6.15 um and 4.35 um a
side), and each unit with its couplings gives the bench's figure (86.04 and 43.51 fF) within 0.01 fF. The
errors are systematic and move little with the corner, so the filter's nominal and its trim steps must carry
them, as the plan asks of the banks' own parasitics.

## Layout rule check

The check holds each array to its record from the GDS alone: units, centroids, edge dummies, equal routes and
the ring. It is described in `doc/layout_rules.md`. The planted fault `mim_dummy_deleted` removes one dummy unit
from the 1:2 pair and must be caught by it.
