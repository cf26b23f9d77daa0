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
| Simple current mirror, reference diode-connected, units in common centroid in one or two rows | `mirror_simple_nfet_w2_l1_r1to4` | DR DO S VSS (pfet: VDD) |
| Cascode current mirror, a cascode tier beside each mirror row in the same pattern | `mirror_cascode_nfet_w2_l1_r1to4` | DR DO GC S VSS (pfet: VDD) |
| Common-gate matched pair, the simple mirror's placement with the gate on a port of its own | `common_gate_nfet_w9_l1_r4to4` | DA DB G S VSS (pfet: VDD) |
| Multi-output mirror, one reference and several outputs in one common-centroid array | `mirror_multi_pfet_w8_l4_r1to12to12` | DR DO1 DO2 ... S VSS (pfet: VDD) |
| Single transistor, drain and source contacts alternating, gate bar on top, in its guard ring | `mos_nfet_w1_l0p15_f3` | D G S VSS (pfet: VDD) |
| MIM capacitor array, `cap_mim_m3_1` units in common centroid inside a ring of dummy units, in a substrate ring | `mim_array_w6_l6_BASEx20_B0x1_B1x2_B2x4_B3x8` | one top plate per capacitor in the listed order, BOT, VSS |
| Resistor segment array, `res_xhigh_po` segments interleaved in one row with dummies at both ends, in a substrate ring | `res_array_w1p41_l16p89_R2x2_R3x2_R5x4` | `NAME_A NAME_B` per resistor in the listed order, VSS |
| Shielded route, a signal between shield wires with shield planes above and below | `shielded_route_met3_w0p4_s0p4_e20_n10_e20` | A B SH |
| Substrate guard ring (p+ tap to VSS) or n-well guard ring (n+ tap to VDD) | `guard_ring_sub_w5_h3`, `guard_ring_nwell_w5_h3` | VSS or VDD |

### Pins

Every pin of every primitive, its body included, is a met2 shape on the cell's outline, so a block reaches it
from met2 or above without entering the cell. A straight stub carries each net from its landing inside the cell
(a rail, a strap, a bus, a riser, or the met1 of the guard ring for the body) to the nearest side that it can
reach clear of every other net, with its vias inside the cell. A stub runs on met2 where it can; where met2 is
closed on every side it climbs to met3 (or met4) over the cell and drops back to a met2 pad at the edge. The
body leaves the ring through two via1. The label sits on the pin, and the record gives each pin its box, its
landing and the shapes of its route. `drystac/primitives/pinout.py` draws them, and the generator stops with the
net's name if no straight stub is clear.

The met3 shielded route is the one exception. Its A and B are met3 at the ends of the signal, because the met2
shield plane runs under the signal to the cell's edge (`tests/test_pins.py` lists it as an expected failure).

In a pair name, `w` is the width of one finger and `l` its length in um (`0p42` is 0.42 um), and `f` is the
number of fingers of each device. ABBA rows and centroid pairs need an even `f`. Each pair sits in its own
guard ring, a substrate ring for nfets and an n-well ring for pfets, and its dummies are tied to the ring.
Every ring around devices keeps the pair-to-ring spacing of 0.54 um (`PAIR_TO_RING_UM` in `drystac/pdk.py`)
from the nearest diffusion, single transistors included.
A ring name gives the inner size of the ring in um. Optional suffixes `_dN` and `_pX` set the dummies per
row end and the ring's contact pitch.

Every netlist of ours has one kit device per finger and no `m` or `mult`, because the kit's mismatch terms
divide by sqrt(l w mult) and ignore `m`. A pair's A and B sides see the same wiring. The centroid pair turns onto
itself through 180 degrees with A and B exchanged: both rows carry the A bar and DA rail above and the B bar and
DB rail below, S runs between the rows, DA's two rails are joined over the right-hand dummies and DB's over the
left-hand ones, and GA and GB land one slot further out on either side. In the ABBA and ABAB rows every rail and
gate bar runs the whole matched row. One imbalance is left by the pattern itself. In an ABBA row DA owns both
ends of the diffusion, so it has one contact column more than DB and faces the body-tied end dummies, and its
extracted wire capacitance stays 15 to 21 % above DB's.

Six pair benches (`benches/pair_*.sp`, written by `benches/pair_benches.py`) bias the extracted nfet pairs of
30 um2 a device and the pfet 4/1 pairs of every style at 20 uA a side with the drains held at a fixed voltage. They print the
offset at equal drain currents over 40 mismatch samples at tt, ss and ff, and each matched port's capacitance at
1 MHz, from which `benches/pair_post.py` gives the imbalance, the difference over the mean of the two. The
project's stretch rows hold all of them, and `doc/pair_matching.md` sets them beside Pelgrom's law. From `make
test` at tt, with the pins on met2 at the cell's edge (`doc/pins.md`):

| Cell | Offset sigma, 40 samples | Gate imbalance (GA, GB) | Drain imbalance (DA, DB) |
|---|---|---|---|
| `diffpair_centroid_nfet_w5_l1_f6` | 0.913 mV | 0.03 % | 0.12 % |
| `diffpair_interdigitated_abba_nfet_w5_l1_f6` | 1.098 mV | 0.03 % | 11.8 % |
| `diffpair_centroid_pfet_w4_l1_f4` | 1.863 mV | 0.03 % | 0.16 % |
| `diffpair_interdigitated_abba_pfet_w4_l1_f4` | 2.460 mV | 0.06 % | 20.9 % |
| `diffpair_interdigitated_abab_nfet_w3_l1_f10` | 1.001 mV | 0.01 % | 0.34 % |
| `diffpair_interdigitated_abab_pfet_w4_l1_f4` | 2.421 mV | 0.02 % | 1.09 % |

    python -m drystac build diffpair_centroid_nfet_w4_l1_f4
    python -m drystac build --primitive diffpair_interdigitated --device pfet --w 2 --l 0.5 --fingers 3 --pattern ABAB
    python -m drystac build --primitive mirror_cascode --device pfet --w 1 --l 0.5 --ratio 2:3 --rows 2

### Mirrors

A mirror name carries the ratio `rMtoN` of reference units to output units, any two positive whole numbers.
A unit is one device of `f` fingers of the named W and L (`_fN`, default 1), and every unit stands on its own
diffusion, so every unit has the same neighbours and the same orientation. `_rows2` asks for two rows. One
row is placed as a palindrome of units and two rows point-symmetric (the lower row is the upper one reversed),
so the reference and output centroids coincide exactly. Where the ratio has no exact common centroid in the
rows asked for (both counts odd in one row, either count odd in two rows) the generator doubles every unit
count and says so in the record (`doubled`, `doubling`, `units_per_device`). A 1:3 mirror in one row is
therefore drawn as 2:6 (`OOROOROO`), and a 1:1 mirror of one unit as `ORRO`. The ratio is unchanged.

| Port | Simple mirror | Cascode mirror |
|---|---|---|
| DR | reference input, the diode (drain and every mirror gate) | reference input, drain of the reference cascode and every mirror gate |
| DO | output drain | output drain of the output cascode |
| GC | | gate of every cascode device |
| S | common source | common source of the mirror tier |
| VSS or VDD | body and guard ring | body and guard ring |

The cascode tier has the unit's W and L. Its devices carry the pattern of the mirror row beside them, above
a single row and outside each of two rows, and the inner nodes NR and NO between the tiers are not ports.
With the mirror gates on DR and the cascode gates on their own port, one cell serves both usual biasings.
For a low-voltage cascode GC is driven from a bias line. For a self-biased cascode the reference current
enters a resistor from GC to DR, and the resistor's drop sets the mirror devices' drain voltage.

The CCII's device groups and the cells that are to draw them are listed in `doc/ccii.md`, section Cells for the
layout, which also names the groups whose listed cells don't fit the schematic yet.

M6's gate is driven by the pair output and not by a diode, so M6/M7 and M9/M10 take the common-gate pair
(`common_gate_*`): the simple mirror's placement, doubling, dummies and ring with the diode strap left out, so
the units of A and B share the gate port G and keep their drains DA and DB apart. Its record keeps the
mirror's roles (reference for A, output for B), and the layout rule check adds a `ports` line that holds DA,
DB, G, S and the body to five distinct nets.

M15 with M13 and M14, and M8 with M12 and M16, take the multi-output mirror (`mirror_multi_*`, for example
`mirror_multi_nfet_w10_l2_r2to13to1_rows2`): one diode-connected reference and two to nine outputs of whole
units in one common-centroid array, placed and doubled as the simple mirror, with ports DR, DO1, DO2, ..., S
and the body. Every output is a partner of the reference and of every other output in the layout rule check,
so all their centroids must coincide. No cascode form is offered yet: a cascode multi-output mirror is not
drawn, and a block that needs one places a common-gate pair or a cascode mirror beside it.

Two mirrors are characterised after extraction in every `signoff run`. The benches `mirror_n14` (nfet 1:4,
10 uA into DR) and `mirror_p11` (pfet 1:1 of 80 um2 a side, 20 uA out of DR) hold DO at V(DR) and print
`ratio_error_pct`, and the project's own stretch rows give its nominal value at tt, ss and ff and its sigma
over 40 mismatch samples at each corner. With DO at V(DR) both sides see the same VDS, so the nominal
error of these two benches can only show a wrong unit count, never a systematic error of the mirror; their
sigma rows are what they are for.

Every listed simple and cascode mirror also has an output bench (`benches/mout_*.sp`, written by
`benches/mirror_output_benches.py`) on its extracted netlist at tt, ss and ff. The bench feeds DR with the
current that puts each reference unit at gm/ID = 10 /V at tt, holds DO at 0.9 V and prints:

| Figure | Meaning |
|---|---|
| `ratio_error_pct` | output current over the ratio times the reference, less one, with DO at 0.9 V |
| `rout_kohm` | small-signal output resistance at DO = 0.9 V, from a 10 Hz .ac |
| `compliance_v` | the lowest DO voltage (nfet) or the highest (pfet) at which the output current is 1 % below its value at 0.9 V |
| `gc_v` | the cascode gate's distance from the mirror's rail (cascode mirrors only) |

A sweep that never falls 1 % fails its measure, so no compliance is printed. The cascode gate follows one rule,
`drystac.characterise.mirror_output.cascode_bias`: the cascode's VGS plus the lower device's VDSAT plus 0.1 V,
each from our gm/ID tables at the bench's current, taken at the corner that needs the most. The rule refuses a
mirror whose reference cascode would leave saturation at that bias at some corner. The figures, a short sweep of
the bias and the comparison with hand calculations are in `doc/mirror_output.md`.

### MIM arrays

A MIM array name gives the unit's W and L in um and then each capacitor as `NAMExUNITS`, in port order. A
capacitor name is an upper-case letter followed by upper-case letters and digits, and BOT and VSS are taken.
`mim_array_w4p2_l4p2_C1x1_C4x2` is a 1:2 pair of 4.2 um units, and `_pX` sets the ring's contact pitch.

    python -m drystac build mim_array_w6_l6_BASEx20_B0x1_B1x2_B2x4_B3x8
    python -m drystac build --primitive mim_array --w 4.2 --l 4.2 --capacitors C1:1,C4:2

Every unit is one `sky130_fd_pr__cap_mim_m3_1` of the named size, from 2 to 30 um a side as the kit's Magic
generator offers it. The inner units are placed point-symmetric about the array centre, so every capacitor's
centroid lies exactly at the centre. Only one capacitor can take the centre slot, so where more than one count
is odd the generator doubles every count and says so in the record, as the mirrors do (a 1:1 of one unit each is
drawn 2:2). Pairs of slots are filled from the centre row outwards with the smallest capacitor first, so each
capacitor spans few rows, and spare slots become filler dummies. A full ring of dummy units surrounds the inner
grid. The netlist has one kit capacitor per unit, top plate first, with no `m` or `mult`.

| Port | Contents |
|---|---|
| one per capacitor, by its name | the capacitor's top plate (the capm plate, through via3 to met4) |
| BOT | every bottom plate (met3), and both plates of every dummy unit |
| VSS | the substrate ring |

The bottom plate goes to the low-impedance node of the circuit and the top plate to the node that must stay
clean, such as the trim switch. The met3 bottom plate lies over the field with most of the array's wiring on it,
and its capacitance to the substrate is 19.6 fF in the 1:2 pair against 1.0 and 1.4 fF from the two top plates
(extracted netlist of `make signoff` on commit 66ff9fa, with the pins on met2 at the cell's edge). At a driven
node that load is harmless, and on a switched top plate a small parasitic keeps an open bit close to zero.

Every unit's top plate, dummies included, leaves through the same met4 stub straight down across the channel
below its row and lands on one via3 on its trunk (met3), or on the BOT track for a dummy. The trunks of a
channel run to a met4 bus per capacitor at the right, which spans only its capacitor's channels, and the pin
leaves from the top of the bus. The record lists each unit with its capacitor, place and route length, and each trunk.

The array sits in a substrate guard ring on VSS. The plan's ring rule holds its 0.54 um to diffusion, and the
array has none, so that statement does not apply. We draw the ring anyway, because the plates couple to the
substrate and their displacement current needs a tap beside the array, and because the extracted netlist then
has its substrate on a port that a testbench holds instead of on a floating node.

The shared trunks and buses do not scale with the unit count, and they set the ratio error far more than the
stubs do. Three benches drive each capacitor's top plate alone at 1 MHz with every other port at 0 V and print
each capacitor in fF and its ratio error per unit against the first capacitor. The project's stretch rows give
the values and the largest error at tt, ss and ff, and the sigma of one ratio over 40 mismatch samples at each
corner. The figures, the usual routing beside ours and the comparison with the kit's model are in
`doc/mim_array.md` and `doc/mim_matching.md`.

### Resistor arrays

A resistor array name gives the segment's kit width W and its length L in um, then each resistor as `NAMExS`,
S segments in series, or `NAMExSxP` for P such strings in parallel, and the optional `_dN` (dummies per row end)
and `_pX` (ring contact pitch). The filter's R2, R3 and R5 of 50, 50 and 100 kohm are
`res_array_w1p41_l16p89_R2x2_R3x2_R5x4`, each 50 kohm unit two segments in series.

    python -m drystac build res_array_w0p69_l3p17_RAx1_RBx4
    python -m drystac build --primitive res_array --w 0.69 --l 3.17 --resistors RA:1,RB:2x2

Every segment is one `sky130_fd_pr__res_xhigh_po_W` of the kit's widths (0.35, 0.69, 1.41, 2.85 or 5.73 um),
with L the length of its poly.res marker, which is what Magic extracts. L starts at 0.51 um, because Magic takes
the body as the marker less 0.08 um at each end and holds that to 0.35 um (poly.1a). A head at each end is the
kit's own: poly 2.08 um past the marker and licon slots of 0.19 by 2.0 um. The segments stand in one row as a
palindrome of resistors, spread from the centre outwards, so every resistor's centroid is the row's centre, with
dummy segments at both ends. As in the other arrays, more than one odd segment count is doubled and recorded,
here by doubling every series count, which doubles every value and keeps the ratios. Each string runs through its
resistor's segments left to right, from A at the first segment's top head, turning at alternate ends. The netlist
has one kit resistor per segment, A side first, with no `m` or `mult`.

| Port | Contents |
|---|---|
| `NAME_A`, `NAME_B` | the two ends of each resistor, on met1 risers at the left (A) and right (B) |
| VSS | the substrate ring, the body terminal of every segment and both ends of every dummy |

Every head, dummies included, leaves through the same met1 strap straight out across the channel above or
below the row and lands with one via1 on its own met2 track: the junction to the next segment of its string, a
terminal track to the riser, or for a dummy the VSS track, which runs onto the ring. The record lists each
segment with its resistor, place, string and the head nearer A, and each strap and track.

The kit's resistor has a third terminal, the substrate under it, which carries the model's poly-to-substrate
capacitance and its substrate voltage coefficient. That terminal is VSS: the array sits in a substrate guard
ring on VSS and every segment's body is VSS in the netlist. The plan's 0.54 um ring rule is written for
diffusion and the array has none, but the ring is drawn because it is what ties the substrate under the
segments to a port, in the layout and in its extracted netlist alike.

### Shielded routes

A shielded route name gives the signal layer, the signal width `w` and its spacing `s` to the shield wires in
um, the optional shield wire width `_hX` and via pitch `_vX`, and then the path as moves from the origin
(`_e20_n10_e20` runs 20 um east, 10 um north and 20 um east).

    python -m drystac build shielded_route_met2_w0p3_s0p3_e50

The signal runs on met2, met3 or met4 along the Manhattan path. Shield wires on the same layer follow it at the
spacing on both sides and round every bend, and shield planes on the metal below and above cover the signal and
both wires. All of them end flush with the signal's ends. Via rows tie each shield wire to both planes, with a
via at every corner and end and none farther apart than the pitch (1 um unless given, and at least the two via
layers' size and spacing). The shield wire's least width is the one that encloses both vias on its own layer
and on each plane, whose outer edge it shares: 0.37 um on met2, 0.38 um on met3 and 1.42 um on met4. A step of
the path must be at least as long as the route is wide and must turn by 90 degrees, and the longest step must be
at least four signal widths long, to keep a width clear at each end of the marker.

| Port | Contents |
|---|---|
| A, B | the two ends of the signal, on its layer |
| SH | the shield wires, planes and vias, on the signal's layer beside A |

The signal carries the kit's metal-resistor marker over two squares mid-way along its longest step, so the
route's netlist holds one `res_generic_m2` (met3: `_m3`, met4: `_m4`) from A to B, and the cell extracts and
matches in LVS like the others. Magic puts the metal under the marker on a node of its own, tied to nothing, so
the extracted signal lacks that part's capacitance in proportion to its length: 0.19 of 15.87 fF to SH on the
50 um met2 route (the 15.87 fF that the shield case below gives A) and 0.08 of 0.47 fF on the 1.57 um one, in
`.ci/run` on a clean clone of 130741c. For the coupling, sign-off extracts two cells of our own in
`tests/cases/shield/`, the straight met2 route with B unlabelled, its marker taken off and an aggressor wire
beside it, once with its shield and once without, and the project's stretch rows give the shielded coupling and
total capacitance per um beside the bare ones (`doc/route_coupling.md`).

## The CCII

The CCII is the plan's folded sizing: the nfet pair M1/M2 (X on M1, Y on M2) folded into the pfet sources
M13/M14 and cascodes M3c/M4c over the nfet mirror M3/M4, the drivers M6 (X) and M7 (Z) on the pair output with
the fixed pfet sources M9/M10, each of the four cascoded (M6c/M7c, M9c/M10c) for a high Rz, the tail M12, and its
own bias (R1 into M8, M16 into M15 for pbias, M21 into R3 for pcas, R4 into M22 and M23 into R5 for the Z
cascodes), with the Miller capacitor C1 and nulling resistor R2 from X to the pair output. `python3 -m
drystac.sizing.ccii` (part of `make cells`) writes the schematic `build/spice/ccii.spice` from its device table,
one kit device per finger with its junction area and perimeter, runs its operating point at tt, ss and ff with Y
at 0.7, 0.9 and 1.1 V, refuses it if any device but a diode keeps less than 0.1 V of VDS over VDSAT at 0.9 V,
chooses C1 and R2 from the bandwidth, overshoot and settling targets with a small-signal model of the loop, and
writes the sizes, currents, margins and predictions to `build/ccii/sizes.json`.

| Port | Direction | Description |
|---|---|---|
| Y | input | high-impedance voltage input, biased at 0.9 V |
| X | inout | low-impedance voltage follower output and current input |
| Z | output | high-impedance current output |
| VDD, VSS | supply | 1.8 V and 0 V; the bias is inside the block |

The benches `follower`, `conveyor`, `xport`, `offset`, `step` and `startup` (`benches/*.sp`, written by hand)
print the binding rows, and sign-off judges each on the schematic until the layout exists. `yport`, `zport`,
`thd` and `thd_wide` print the port impedances and the distortion, and `benches/thd_fft.py` takes our own FFT
of each THD run. `doc/ccii.md` gives the figures beside the plan's reference. Two studies run outside CI:
`make distortion` (the follower's distortion and its X range by bandwidth) and `make zcascode` (the cascode
attempts at Z).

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
| centroid | each row is drawn in its pattern's order, each group's centroid lies within one grid step (5 nm) in x and y of where the pattern puts it, partner groups (A and B, reference and output, the two cascode groups) lie within one grid step of the offset their pattern gives, which must be zero for every pattern but ABAB, and a mirror has the units per group that its record and ratio give |
| orientation | partner groups have the same share of source-left and source-right fingers, and every unit of a mirror tier has the same orientation sequence |
| dummies | each row of matched fingers ends in a dummy on both sides, every recorded dummy is drawn, and dummies sit on the ring's net |
| ring | each recorded ring is one closed rectangular loop of tap with closed loops of li1 and met1 over it, on its net, under its implant and well, with no contact gap over its pitch, around every channel or MIM unit of the cell |
| spacing | every diffusion inside a ring keeps at least 0.54 um from the ring's tap |

A MIM array is judged on channels, units, centroid, dummies, routes, ring and spacing, where three of them read
differently.

| Statement | Holds for a MIM array when |
|---|---|
| units | every capm is a unit of the cell's W and L at a recorded place, row, column and centre, on the top-plate net of its recorded capacitor (a dummy has both plates on one net), every recorded unit is drawn, no top plate is on a net that the record does not list, and each capacitor has the units that its record and parameters give |
| centroid | each capacitor's centroid lies within one grid step of where the pattern puts it on the drawn grid and of the record's, and the pattern puts every capacitor on the centre |
| dummies | every slot of the outer rows and columns holds a dummy, every recorded dummy is drawn, and all dummies share one net |
| routes | every unit's met4 stub is one rectangle that reaches the record's route length past its plate, and all stubs leave the same edge of their plates at the same offset with the same length, width and area, each within one grid step, and with the recorded number of via3 |

A resistor array is judged on channels, segments, centroid, dummies, straps, ring and spacing.

| Statement | Holds for a resistor array when |
|---|---|
| segments | every poly.res marker is a segment of the cell's W and L on a poly strip of the same length as every other, at a recorded place, with its heads on the nets that its resistor's string gives (a dummy has both on the ring's net), every recorded segment is drawn, each string runs from `NAME_A` to `NAME_B` through junctions of exactly two heads, and each resistor has the segments that its record and parameters give |
| centroid | each resistor's centroid lies within one grid step of where the pattern puts it and of the record's, and the pattern puts every resistor on the centre |
| dummies | the row ends in the cell's number of dummies on both sides, every recorded dummy is drawn, and all dummies are on the ring's net |
| straps | every head's met1 strap is one rectangle of the record's length, all of one width and length within one grid step, each with one via1 onto met2 of its head's net |

A shielded route is judged on channels, signal, shield, cover and vias.

| Statement | Holds for a shielded route when |
|---|---|
| signal | A and B lie on one net whose signal metal is one piece along the recorded path at the recorded width, within one grid step |
| shield | everything else drawn lies on the net of SH, which is neither A's nor B's, and no shield metal comes nearer the signal than the spacing |
| cover | the shield wires are drawn at the spacing and width along both sides round every bend, and both planes cover the route's full width, all flush with the signal's ends |
| vias | no via row of either wire has a gap over the recorded pitch, from either end |

How each fact is taken from the GDS is described in `doc/layout_rules.md`. Nine planted faults in
`tests/faults/` (a dummy deleted, a pair off its centroid, a ring opened, a ring butted to its pair, a mirror
unit swapped, a MIM dummy unit deleted, two resistor segments swapped, a multi-output mirror's output unit
swapped with a reference unit, and the pin stubs drawn without their vias) are listed in
`signoff/drystac.toml` and must each be caught by this check in every `signoff run`. Three more patch the
CCII's sizing and must be caught by its rows: M7 a finger wider than M6 (`spec:alpha0`), the Miller capacitor
left out (`spec:stability` and `spec:settling`) and the pcas resistor R3 left out (`spec:startup`).

## Getting started

Drystac needs the sky130A kit under `$PDK_ROOT`, ngspice 45, Magic, netgen, KLayout, GNU make, Python 3.11
with the packages of `requirements.txt` (`python3 -m pip install -r requirements.txt`), and the `signoff`
command. `signoff` is the project's sign-off tool: it runs the kit's DRC in KLayout and Magic, LVS in Magic
and netgen, extraction and the testbenches, and holds every figure against the specification. Only a run whose
last line is SIGNOFF PASS is signed off.

On a fresh machine, these two commands are all a new user runs:

    make signoff    # builds every layout, netlist and record from source, then runs signoff run signoff/drystac.toml
    make test       # the same, then the layout rule check, make gmid and the pytest suite; fails on any of them

`make gmid` writes the gm/ID tables of nfet_01v8 and pfet_01v8 at tt, ss and ff to `build/gmid/` (lookup and
square-law fits in `drystac/sizing/`) and the mismatch coefficients beside them.

CI runs `.ci/run`, which installs what it uses and calls `make test`, then prints `signoff/pending`.

## Design notes

The review table, with each finding, its severity, its fix and the test or run that covers it, is
`doc/design_review.rst`. The layout rule check is described in `doc/layout_rules.md`, the mirrors in
`doc/mirrors.md`, and their measured ratio mismatch beside Pelgrom's estimate in `doc/mirror_matching.md`.
The MIM arrays and their measured ratio error are described in `doc/mim_array.md`, and their unit capacitance
and mismatch beside the kit's model in `doc/mim_matching.md`. The resistor arrays' values, corner spread and
mismatch beside the kit's model are in `doc/res_matching.md`, the shielded route's coupling in
`doc/route_coupling.md`, and the pairs' offset and balance in `doc/pair_matching.md`. `doc/ccii.md` opens with
the CCII's headroom table from our own gm/ID tables and gives the mismatch coefficients.
The CI budget and the measured CI times are in `doc/budget.md`.

## Sign-off

`signoff/drystac.toml` lists every cell and includes `signoff/drystac.limits.toml`, the locked specification
table with its corners, which is an exact copy and is never edited here. `signoff/pending` lists every item
that is not met or not built yet, with its reason, and only an empty list allows a release.
