# Pins

Every primitive brings each of its nets, its body included, to a met2 pin on the cell's outline, so a block
wires to it from met2 or above and never reaches into the cell. `drystac/primitives/pinout.py` draws the pins
after the rest of the cell, from a landing that the generator names for each net:

| Primitive | Landings |
|---|---|
| Pairs, mirrors, common-gate pairs, multi-output mirrors, single MOS | the met2 rails, straps and gate landings |
| MIM arrays | the top of each capacitor's met4 bus, and the BOT spine (met3) |
| Resistor arrays | each terminal's met1 riser and its met2 tracks |
| Every cell with a ring | the ring's met1, for the body |

From its landing each net leaves by one straight stub to the nearest side of the outline that it can reach
clear of every other net and of every stub already drawn. The stub keeps the kit's spacing on its layer
(0.14 um on met2, 0.4 um on met3 and met4, which is the wide-metal spacing), stays 1.34 um from any MIM plate
on met3 (capm.11), and keeps its vias the kit's spacing from every other via. A stub runs on met2 where it can.
Where met2 is closed all round, as for the source rail between the two rows of a centroid pair, it climbs
through via2 to met3, crosses the cell and drops back to a met2 pad on the edge. A via level counts as 2 um
of stub when the ways out are ranked. Pads take the larger enclosure on one axis only (via2.5, via3.5) and
grow to the least area of their layer (met3.6). The body leaves the ring through two via1 on a 0.66 um stub.
The label sits on the pin, and the record holds each pin's box, its landing and every shape of its route. A
net with no clear straight way out stops the generator with the net's name.

The pairs turn onto themselves through 180 degrees with A and B exchanged (for the ABBA and ABAB rows this is
true of the wiring, though not of the devices). Their pins keep that symmetry: DB and GB leave as the turned
images of DA's and GA's stubs, S and the body leave by two stubs that are images of each other, and the outline
is widened to the smallest box that turns onto itself, so that images end on the edge. `tests/test_pair_balance.py`
holds the matched nets of every pair to the same met2 area and perimeter within one grid step, stubs included.

The met3 shielded route keeps A and B on met3 at the ends of the signal, because its met2 shield plane runs
under the signal to the edge. `tests/test_pins.py` lists it as an expected failure, and every other listed cell
passes there.

## Checks

- `tests/test_pins.py`: every pin of every listed cell is a met2 box on the outline, labelled once, on met2.
- `tests/test_pinout.py`: the router's own cases, among them a stub that keeps met2 spacing exactly and is
  refused 5 nm nearer, a met3 stub taken at 1.34 um from a capm and refused 5 nm nearer, a boxed-in net that
  stops the generator with its name, and partner and twin stubs that are exact images.
- `tests/test_rings.py` and the ring statement of the layout rule check: the body label's met2 reaches the
  ring's met1 through a via. The planted fault `pin_via_dropped` draws every stub without its vias, and the ring
  statement fails it.
- `signoff run`: KLayout and Magic DRC, LVS and extraction of every listed cell with its pins.

## What the stubs cost

The stubs add wire to every pin, and sign-off's extracted rows moved with them. The table sets the rows of the
`make test` of commit ea463af (read from `build/signoff/drystac/spec/values.csv` of its clean-clone CI run)
beside those of `make test` on commit 63064b7, which brings the pins out, at tt.

| Row | Unit | Before | After |
|---|---|---|---|
| `pair_n_centroid_da` | fF | 24.84 | 25.12 |
| `pair_n_centroid_db` | fF | 24.8 | 25.09 |
| `pair_n_centroid_drain_imbalance` | % | 0.13 | 0.1232 |
| `pair_n_centroid_gate_imbalance` | % | 0.03268 | 0.0325 |
| `pair_p_centroid_da` | fF | 11.5 | 11.79 |
| `pair_p_centroid_db` | fF | 11.52 | 11.81 |
| `pair_p_centroid_drain_imbalance` | % | 0.1366 | 0.1611 |
| `pair_n_abba_da` | fF | 24.3 | 24.64 |
| `pair_n_abba_db` | fF | 21.54 | 21.89 |
| `pair_n_abba_drain_imbalance` | % | 12.05 | 11.85 |
| `pair_p_abba_drain_imbalance` | % | 21.71 | 20.94 |
| `pair_n_abab_drain_imbalance` | % | 0.3745 | 0.3366 |
| `pair_p_abab_drain_imbalance` | % | 1.187 | 1.095 |
| `mim_pair_c1` | fF | 43.09 | 43.51 |
| `mim_pair_c4` | fF | 84.78 | 85.09 |
| `mim_pair_error` | % | -1.615 | -2.219 |
| `mim_bank_b0` | fF | 85.39 | 86.04 |
| `mim_bank_base` | fF | 1638 | 1639 |
| `mim_bank_error` | % | 4.258 | 5.001 |
| `mim_small_c1` | fF | 24.39 | 24.87 |
| `mim_small_c2` | fF | 24.57 | 24.94 |
| `mim_small_error` | % | 0.7595 | 0.2905 |
| `res_filter_error` | % | -0.007427 | 0.005475 |
| `res_quad_error` | % | -0.1236 | -0.01853 |
| `res_small_error` | % | -1.4e-06 | 0.01077 |
| `mirror_multi_n_do1_error` | % | 3.794 | 3.794 |
| `mirror_n14_error` | % | -2.1e-11 | -2.1e-11 |

Each pair drain gains about 0.3 fF, and the imbalances stay where they were because the stubs are images of
each other. The MIM top plates gain 0.3 to 0.65 fF with their via stacks and the met2 stubs that run from each
bus to the right-hand edge. A bus further left has the longer stub, and the smallest capacitors feel it most, so
the bank's largest ratio error rises from 4.26 to 5.00 % and the pair's from -1.61 to -2.22 %. A resistor
terminal is now reached on a met2 track rather than at the top of its met1 riser, and the resistance between the
two pins falls by about 10 ohm, under 0.1 % of every value. The mirror rows do not move, because they are
current ratios at DC.
