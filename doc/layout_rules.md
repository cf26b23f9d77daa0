# Layout rule check

DRC and LVS pass a pair whose fingers sit off their centroid, whose dummies are gone or whose ring butts the
end dummies, because LVS drops shorted dummies and sees taps as wires, and the kit's decks merge a butted
diffusion into the tap. `python -m drystac check CELL` covers these. It takes every fact from the GDS and
uses the record only for what the cell is meant to be: its groups and their nets, its pattern, its fingers
and its rings.

## Facts from the GDS

The layout is flattened and read with klayout.db. A layout at a database unit other than 1 nm, one without
shapes, and any shape on a layer that Drystac does not draw fail the cell.

- A channel is a merged shape of poly over diffusion, and must be a rectangle.
- Nets come from KLayout's netlist extraction. Diffusion minus poly, tap and poly connect through licon1 to
  li1, then through mcon, met1 and via to met2, and the labels on li1, met1 and met2 name the nets. A label
  that lands on two unconnected pieces names two nets (VSS#1 and VSS#2), so a floating piece that carries
  the ring's label is not taken for the ring's net.
- A channel's gate net is probed at its centre and its two diffusion nets 1 nm outside its left and right
  edges (below and above for a gate drawn across x).
- A channel whose gate and both sides lie on one net is a dummy. Any other channel belongs to the group whose
  recorded gate, source and drain nets it carries, and its orientation names the side its source is on.
  A recorded net that is no port of the cell (NR and NO between the tiers of a cascode mirror) has no
  label. It stands for the first unlabelled net that fits a finger of its group, and for that net alone
  from then on, so an inner node drawn in two pieces leaves fingers without a group. A port is always
  matched by its label.
- Channels whose spans in y overlap form a row. Rows are counted from the top.
- A ring is a merged tap shape with exactly one hole. Its contacts are the licons that lie wholly on the tap
  and under a piece of li1 that holds an mcon under met1, and its net is probed in the tap. Whether psdm or
  nsdm covers the whole tap, and how much of it lies in n-well, is read as well, and whether li1 and met1,
  each cut to the tap, still run all round it.

## Statements

The centroid is judged against the pattern string alone. Rows of the pattern are split by `/`, top row
first, and each is repeated to the length of its row in the GDS, so `ABBA` over eight fingers reads
ABBAABBA. Slot i of a row of N matched fingers is expected at x_first + i (x_last - x_first) / (N - 1), at
the row's mean height, and a group's expected centroid is the mean of its slots. ABBA and ABBA/BAAB then
put both groups on the centre, and ABAB puts A half a pitch left of it and B half a pitch right. Each
group's centroid must lie within one grid step (5 nm) of its expected place in x and in y, each row must be
drawn in the order its pattern gives, and the pattern must name exactly the groups of the record's fingers.
Partner groups (A and B, reference and output, reference cascode and output cascode) must also lie within
one grid step of the offset between them that the pattern gives, and that offset must be zero for every
pattern but ABAB. A generator that writes an off-centre mirror pattern and draws it faithfully therefore
still fails.

A mirror's pattern is written in units, with the letters R and O for the mirror tier and r and o for the
cascode tier, and the record's `unit_fingers` gives the fingers of one unit. The slots of the grid above
are then units, each at the mean of its fingers, because the units stand on separate diffusions and their
fingers are not evenly spaced across the row. Every slot must hold exactly one unit of one group. The units
of each group in the GDS must equal the record's `units_per_device`, which must be the ratio, or twice it
where the record says the units were doubled.
A cell whose fingers form two groups is judged even when its pattern names one. The end fingers of a row
set the slot grid, so in a row of two fingers (ABAB with one finger a side) only the order is judged.

Orientation is judged on shares. Every matched group must have the same share of source-left and
source-right fingers as its partner, which for a pair of equal groups is the same count. An ABBA row on one
diffusion gives each group one of each per four fingers, and ABAB islands give every finger a source on the
left. In a mirror every unit of a tier must have the same orientation sequence from left to right.

A row that holds matched fingers must begin and end in a dummy, every recorded dummy must be drawn, and every
dummy must be on the net of a recorded ring.

Each recorded ring is paired with the closed tap loop nearest its recorded outer box. The loop must be on the
recorded net, li1 and met1 must each close a loop over it, hull and hole must be rectangles, and no gap between neighbouring contacts, measured along the
loop's centre line and round its corners, may exceed the recorded contact pitch, which must equal the pitch
in the cell's parameters. A substrate ring's tap lies wholly under psdm and outside n-well, and an n-well
ring's tap wholly under nsdm and inside n-well. A ring whose record names a group must surround every
channel of the cell, because a record does not yet give each finger its own ring, and a ring without a group
fails in a cell that holds channels. An open tap shape, a closed loop that the record does not list, and a
cell with channels or a ring cell whose record lists no ring all fail.

Every diffusion that overlaps a ring must keep `PAIR_TO_RING_UM` (0.54 um) from the ring's hole, whatever
group the record gives the ring. The distance is taken from the diffusion's bounding box to the hole's
edges, which is exact for a rectangular hole. A ring that is open or not a rectangle fails this statement
too, because its spacing can't be measured. The record's `pair_to_ring_um` is never read, so that a
generator drawing a ring closer cannot move the limit with it. Single transistors are held to the same
spacing.

Every channel must also be the W and L of the cell's parameters, dummies included, so that a finger drawn
narrower or longer than its partners fails even when the record follows the drawing.

A cell with one group (a single transistor) has no matched group, and a ring cell has no channel, so their
centroid, orientation and dummy lines are N/A.

## Common-gate pairs

A common-gate pair (`common_gate_nfet_w9_l1_r4to4`) is the simple mirror's placement without the diode
strap. Its record keeps the mirror's roles, so the A units on DA are judged as reference units and the B
units on DB as output units, and every statement above applies as it does to a mirror. The roles are kept
because the unit counts against the ratio, the partner groups and the orientation sequences are all read
from them.

A drain joined to the gate turns the pair into a mirror. The channels line already fails such a cell,
because its fingers lose their group, and one statement more, ports, after spacing, names the short itself.
Each label is probed on its own metal at its text, and the labels of the record's group nets and of its ring
(DA, DB, G, S and VSS or VDD) must each land on one net. These nets must all differ, both groups must have
the one gate net G, which the record must keep apart from every source and drain, and no matched channel may
have its gate net on either side of it. A missing label fails too. A met2 bridge from the DA rail to the G
landing fails ports with `DA and G are one net (DA,G)`, and channels, centroid and orientation fail with it.

## Multi-output mirrors

A multi-output mirror (`mirror_multi_nfet_w10_l2_r2to13to1_rows2`) is the simple mirror with one reference and
two to nine outputs in one common-centroid array. There is no cascode form yet. Its pattern writes the
reference units as R and the units of output k as the digit k, so `21RR12` is a 1:1:1 mirror doubled in one
row. The record gives the outputs the roles output_1 to output_9, each with its own drain port (DO1 to DO9),
and all of them share the gate net DR.

Every output is a partner of the reference and of the other outputs. All centroids must therefore lie within
one grid step of each other, and the pattern must put them together. The units of each group are held to the
ratio in order, reference first, or to twice it where the record says the units were doubled, and every unit
must have the same orientation sequence. No statement is added. Two outputs bridged in met2 fail channels,
because their fingers then lie on a drain net (DO1,DO2) that no group of the record carries.

## MIM arrays

A MIM array is judged on the statements channels, units, centroid, dummies, routes, ring and spacing, in that
order. Its record gives the pattern with `d` for a dummy and one upper-case letter per capacitor, the
capacitors with their letters and units, each capacitor's centroid, the grid, the common stub length
`route_um` and one entry per unit in `mim_units`. A record whose fields of these are missing or of the wrong
type fails as input, and so do a centroid or unit centre that is not two finite numbers, a box or route length
that is not finite, a pattern that is not rows of equal length, and two capacitors with one letter.

The facts are taken from the GDS as follows.

- met3, via3, met4 and capm join the extraction. A via3 over capm connects the capm to met4, a via3 outside
  capm connects met3 to met4, and capm never connects to met3. The labels on met3 and met4 name nets.
- A unit is a merged capm shape. Its top-plate net is probed in the capm and its bottom-plate net in the met3
  at the same point. A unit with both plates on one net is a dummy, and any other unit belongs to the
  capacitor its top net names.
- Units whose spans in y overlap form a row, counted from the top, and units whose spans in x overlap form a
  column. Rows and columns make the drawn grid.
- A unit's route is the met4 that touches its capm box once every capm has been cut away. Its length is how
  far that met4 reaches past the box, and its vias are the via3 outside every capm that touch it.
- A route that is one rectangle is a stub. Its edge is the side of the plate it lies beyond, its width is
  taken along that edge and its length away from it, and its offset is the distance from the centre of the
  plate's edge to the centre of the stub's width.

Every capm must be a rectangle of exactly the W (along x) and L of the cell's parameters, lie at a box of
`mim_units` and carry the capacitor or dummy that the entry names. Every recorded unit must be drawn and every
bottom plate must be on the record's `bottom_net`. A unit on an unlabelled net, or on a net that is no
capacitor of the record, fails, and so does a label that lands on two unconnected pieces. Each capacitor must
be a pin of the record and have as many units as the record's `units` and as its parameters give, twice
them where the record says `doubled`, which must hold exactly when more than one count is odd. Each entry's
`row` and `col` must be the drawn row and column of its capm, and its `centre` must lie within one grid step
(5 nm) of the capm's centre in x and in y.

The centroid is judged against the pattern string, as for the pairs, but with slot places taken from the whole
grid. Columns are spaced evenly between the mean x of the first and of the last column, and rows evenly
between the mean y of the top and of the bottom row, so a capacitor in an inner row or column drawn out of
line is measured against the grid and not against that row or column. Each capacitor's expected place is the
mean of its pattern slots, and the mean of its drawn units must lie within one grid step (5 nm) of it in x and
in y. The pattern itself must put every capacitor on the centre of the slots in both x and y, so a generator
that writes an off-centre pattern and draws it faithfully still fails. The pattern must have the drawn grid's
rows and columns and name exactly the record's capacitors, and a slot that holds a capacitor in the pattern
or in the GDS must hold the same capacitor in the other. The record's `centroids` must give every capacitor a
point within one grid step of the mean of its drawn units in x and in y, so a record that follows the pattern
and not the drawing fails as well.

Every slot of the outer rows and columns must hold a dummy, every recorded dummy must be drawn as one, and
all dummies must share one net. The drawn grid must have the rows and columns of the record's `grid`.

Every unit must have the same route. Each route must lie within one grid step of the record's `route_um` and
of its own entry's `route_um`, and must leave its plate as one rectangle of met4 with the entry's `route_vias`
via3 on it. A route in two pieces, one that is not a rectangle (a stub bent within the same reach) and one that
meets its plate only at a corner fail. The stubs are then held to each other as follows.

| Quantity | Largest minus smallest, at most |
|---|---|
| length | one grid step |
| width | one grid step |
| area | one grid step times the length of the shortest stub |
| offset, among the stubs on the most common edge | one grid step |

Every stub must leave the same edge as most of the others. The area limit is reached by a stub one grid step
wider than the rest, so a stub one step wider and one step longer passes the width and length rules and fails
on its area. The PASS line names the longest, shortest, widest and narrowest stub and the range of offsets.

The channels statement is the one for the pairs, so an array must hold no channel and its record must list
none. The ring statement treats MIM units as it treats channels, so a ring that names a group must surround
every capm, and a cell with units needs a ring. An array has no diffusion, so its spacing line is N/A.

The planted fault `tests/faults/mim_dummy_deleted.patch` leaves the middle dummy of the bottom row undrawn
while the record keeps it. `tests/test_mim_check.py` applies it to a copy of `drystac/`, builds
`mim_array_w4p2_l4p2_C1x1_C4x2` there and expects `dummies FAIL`. It applies the comparison case
`tests/cases/mim_usual/usual_routing.patch` in the same way, which stops every stub on its own track, builds
`mim_array_w6_l6_BASEx20_B0x1_B1x2_B2x4_B3x8` and expects `routes FAIL` with every other statement of the cell
passing (spacing N/A).

## Resistor arrays

A resistor array is judged on the statements channels, segments, centroid, dummies, straps, ring and spacing, in
that order. Its record gives the pattern as one row with `d` for a dummy and one upper-case letter per resistor,
the resistors with their letters and their series and parallel counts, one entry per segment in `segments`, one
entry per head in `straps`, the common strap length `strap_um` and each resistor's centroid. A record whose
fields of these are missing or of the wrong type fails as input, and so do a centroid or segment centre that is
not two finite numbers, a pattern that is not one row of `d` and capital letters, two resistors with one letter,
and parameters without a W, an L, a resistor list or a whole number of dummies.

The facts are taken from the GDS as follows.

- poly.res (66/13) and urpm (79/20) are layers Drystac draws, so they pass the layer check. Poly under poly.res
  is a resistor body, and only the poly outside every marker joins the extraction, through licon1 to li1. The
  labels on met1 name the terminals `NAME_A` and `NAME_B`. A junction carries no label.
- A segment is a merged poly.res shape. Its strip is the one poly shape under it, and its heads are the strip's
  poly beyond each end of the marker. A head's net is probed in that poly, halfway between the marker and the
  poly end.
- A segment with both heads on one net is a dummy. The other segments are put on strings by a walk that starts
  at each head on `NAME_A`, crosses the segment to its other head and goes on through a junction to the next
  segment, until it reaches a head on `NAME_B`. A junction is a net that no terminal and no ring carries and
  that exactly two heads share, one on each of two segments. The strings of a resistor are numbered from the
  left by their first segment, and the head by which the walk enters a segment is its A end.
- A head's strap is the met1 that touches the poly end from outside once all poly has been cut away from met1.
  Its length is how far it reaches past the poly end and its width is taken across the strip. Its vias are the
  via1 that overlap it, and the net of the met2 under each via is probed at the via's centre.

Every poly.res must be a rectangle of exactly the W (across the strip) and L (along it) of the cell's
parameters. It must lie wholly on one poly strip, which must be a rectangle of the marker's own width, and it
must sit at a box of `segments` whose index is the segment's place in the drawn row, whose centre lies within
one grid step (5 nm) of the marker's, and whose resistor is the one the walk found. The place on the string and
the A end must be the entry's too, and the drawn strings must group the segments as the record's `string`
numbers do. A dummy must be on the ring's net, and its entry must give no A end. A walk that meets any other net (a terminal of another resistor,
a junction on three heads, a floating head) fails, and so does a segment that is neither a dummy nor on a
string. Each resistor must have as many segments as the record's `segments` and as its parameters give, series
times parallel, twice that where the record says `doubled`, which must hold exactly when more than one of these
products is odd. They must be drawn as `parallel` strings of `series` segments each. All segments must stand in
one row, and every poly strip and every head must have the same length within one grid step, because the head
adds to each segment's resistance.

The centroid is judged as for the pairs. The pattern without its dummies is laid over the drawn resistor
segments from left to right, and slot i of N is expected at x_first + i (x_last - x_first) / (N - 1), where
x_first and x_last are the centres of the first and the last resistor segment, at the row's mean height. The
row must be drawn in the pattern's order, each resistor's mean segment centre must lie within one grid step of
the mean of its slots in x and in y, and the pattern must put every resistor on the centre of the slots. No
pattern may part the resistors, ABAB-like rows included. The record's centroids must lie within one grid step
of the drawn ones. The line names the worst resistor.

The row must begin and end in at least the dummies per end that the parameters give, every recorded dummy must
be drawn as a segment with both heads on one net, and all dummies must be on the net of the ring's tap.

Every head must have a strap that is one rectangle with exactly one via1 on it, landing on met2 of the head's
own net. Each strap's length must lie within one grid step of the record's `strap_um` and of its own entry's
`length_um`, and every edge of the strap within one grid step of the entry's box. The entry's net must be the
head's label where the head has one. A junction has none, so the record must give one name to exactly the heads
that share a drawn net. The straps are held to each other as follows.

| Quantity | Largest minus smallest, at most |
|---|---|
| length | one grid step |
| width | one grid step |

A strap in two pieces, a strap that is not a rectangle and a head whose strap is cut off at the poly end fail.
The PASS line names the longest, shortest, widest and narrowest strap.

The channels statement is the one for the pairs, so an array must hold no channel and its record must list
none. The ring statement treats segments as it treats channels, so a ring that names a group must surround
every poly strip, and a cell with segments needs a ring. An array has no diffusion, so its spacing line is N/A.

The planted fault `tests/faults/res_segments_swapped.patch` draws every array with its centre segment swapped
with the nearest segment of another resistor on its left. The record's pattern stays the one the placement
meant, while its segment entries and centroids follow the drawing. `tests/test_res_check.py` applies it to a
copy of `drystac/`, builds `res_array_w0p69_l3p2_RAx1_RBx4` there (drawn BABBB for the pattern's BBABB between
the dummies) and expects `centroid FAIL` with segments passing. `signoff/drystac.toml` lists the fault on
`res_array_w0p69_l3p17_RAx1_RBx4`.

## Shielded routes

A shielded route is judged on the statements channels, signal, shield, cover and vias, in that order. The path
comes from the record's `points` in its parameters, and the record's `route` gives the signal layer, the metals
below and above it, the length, the signal width, the spacing, the shield wire width, the via pitch and the
count of each via layer. A record whose route is missing or has a field of the wrong type fails as input, and so
do a signal layer other than met2, met3 and met4, a metal below or above that is not the layer's neighbour in the
stack, a route layer that is not the parameters' layer, a size that is not a finite length above zero and points
that are not a Manhattan path turning by 90 degrees at every point.

The facts are taken from the GDS as follows.

- via2 joins met2 to met3 and via4 joins met4 to met5 in the extraction of every cell. met5 has no label layer
  that Drystac draws, so no label names a met5 net.
- Each net is read with its shapes on every metal and via layer and with the labels that KLayout attaches to it.
  The signal is the net that label A lands on, together with the net of B where the two differ, and the shield
  is the net of SH.
- The expected signal is the polygon of a KLayout path of the recorded points and signal width, with flush ends.
  The route's outline, the planes and the two wire bands are that polygon grown by a distance with square
  corners, as the generator grows it, and cut by boxes beyond the two end lines.
- A wire's centre line is the path moved sideways by half the signal width, the spacing and half the shield
  width, corner by corner. A via of a row is a via polygon on the shield net whose centre lies in the wire's
  band, on shield metal of the signal's layer and on the plane's metal. Its place on the row is the distance
  along the centre line to the nearest point of the line.

| Statement | Holds for a shielded route when |
|---|---|
| signal | A and B are labelled on the signal's layer inside their recorded pins and lie on one net, whose signal metal is one piece that holds both pins less one grid step, A's pin reaches the first point and B's the last, and the signal metal of A and B lies within one grid step (5 nm) of the expected path on every edge |
| shield | SH is labelled on the signal's layer inside its recorded pin and names one net, which is neither A's nor B's, every metal and via shape other than the signal lies on it, no shield metal of the signal's layer overlaps the drawn signal grown by the spacing less one grid step, and the cell draws no layer but metals, vias and their pins, labels and resistor markers and no label but A, B and SH |
| cover | the band from the spacing plus one grid step to the spacing plus the shield width less one grid step is drawn on the shield net along both sides, each plane covers the route's full width less one grid step, both stop no more than one grid step short of the signal's ends, and no shield metal lies more than one grid step outside the route's width or past its ends |
| vias | on each wire, neither row has a gap over the recorded pitch between neighbouring vias or from an end of the centre line to its nearest via, and the GDS holds each via layer's recorded count |

The record's width, spacing, shield width and pitch must equal the parameters', and its length must lie within
one grid step of the path's, each in the statement that uses it. A signal piece on neither A's nor B's net is
tolerated by the shield statement where it lies inside the expected path grown by one grid step, because a
signal cut into pieces already fails the signal statement. A shield wire moved 5 nm towards the signal passes
both shield and cover, and moved 10 nm it fails both. Moved 10 nm away from the signal it fails cover. A gap of
exactly the pitch passes. The vias line names the largest gap of each of the four rows and where the failing
ones lie.

A short between the signal and the shield fails the signal statement as well, because the signal's net then
holds the shield. A shield wire cut across between two vias still passes the shield statement, because both
halves stay tied to the planes, and fails cover. The channels statement is the one for the pairs, so a route
must hold no channel and its record must list none.

Some faults are not covered.

- A via counts by its centre alone. Its size, its enclosure and the spacing between vias are left to DRC.
- Gaps are measured, and a via at every corner and end is not asked for, so a row whose first via lies a whole
  pitch from the end of its wire passes.
- The one-step tolerance applies to each edge on its own, so a shield wire drawn 10 nm narrower, 5 nm off each
  edge, still passes cover.
- The SH pin is held to contain its label and not to lie on the wire.
- The cell name is not compared with the record's parameters, so a record that follows a drawing of another
  path passes.
- The metal-resistor marker is not judged: its place and size are held by `tests/test_shielded_route.py`, and
  LVS matches the resistor it makes from A to B with the netlist's, without comparing resistor sizes.

## Not covered

The check reads implants and wells only under the ring's tap. It refuses rings that are not rectangles
rather than measure them. It stands in for LVS on the ring cells, which sign-off refuses because their
schematic holds no device, and `tests/test_rings.py` holds those cells to the same facts a second way.

Two results follow from the statements as written. A single finger of ABBA with four fingers a side can
move by up to 20 nm in a record that follows it before its group's centroid leaves the one-step tolerance.
Orientation is judged on shares, so one A finger and one B finger flipped the same way still pass.

The whole MIM stub is held to `route_um`, and not the met4 from the plate down to its via3, which lands on its
own capacitor's track and so sits at a different depth for each capacitor. Where the via3 lies on the stub,
and the number of via3 under each plate, are not compared between units. The stubs are held to each other and
not to a drawn width, so every stub drawn 1 um wide still passes. Metal that runs near a stub without touching
it is not seen, so a trunk or a foreign wire that couples to some stubs more than to others passes. The
record's `rows`, `trunks`, pins and grid pitches are not compared with the GDS.

A resistor head is judged by its poly, its net and its strap. Its licon slots, mcons, li1 and met1 pad are not
counted or measured, so a head that keeps one of its two licon slots passes with a higher head resistance. The
npc, psdm and urpm covers are not read, so a dummy left outside the urpm passes. The strap's place across its
head is compared with the record and not between heads. The met2 tracks and met1 risers are not measured, so a
via is held to its track's net and not to the track, and the record's `rows`, `tracks` and pins are not
compared with the GDS. The slot grid of the centroid comes from the end resistor segments, so the centroid rule
does not see a row drawn at an even but wrong pitch.

## Tests

`tests/test_layout_rules.py` holds the statements to their limits on hand-made facts (a centroid one grid
step off passes and two fail, a contact gap of 0.505 um fails at a pitch of 0.5 um, a spacing of 0.535 um
fails, each worst value found in either order) and compares the centroid of an ABAB row with a hand
calculation. Its mirror tests move a reference unit one and two grid steps, give the check an off-centre
pattern drawn as written, unit counts against the ratio, orientation shares of unequal groups in both
orders, inner nets, and built mirrors with an output unit moved by 40 nm. `tests/test_layout_probes.py`
damages copies of built cells, 60 cases in all, from a moved or deleted finger to a cut ring li1, a
floating dummy under a VSS label, swapped ring implants, a finer database unit, a mirror record that
denies its doubling and a cascode inner node cut from its rail, and expects the statement each damage
belongs to to fail.

`tests/test_common_gate.py` builds the three common-gate pairs of the scratch sign-off run and finds every
statement passing. A copy with a met2 bridge from the DA rail to the G landing, a record that gives the A
units their drain on G and a copy without the G label each fail ports.

`tests/test_multi_mirror.py` builds the three multi-output mirrors of the scratch sign-off run
(`mirror_multi_nfet_w10_l2_r2to13to1_rows2`, `mirror_multi_pfet_w8_l4_r1to12to12` and
`mirror_multi_nfet_w0p42_l0p15_r1to1to1`) and finds every statement passing. A copy with DO1 and DO2 bridged
in met2 fails channels, a record that denies its doubling fails the centroid, and the planted fault fails the
centroid on each of the three cells. The centroids recomputed from the drawn channels equal the record's and
the reference's, with unequal counts in both orders (2:13:1 and 13:2:1).

`tests/test_mim_check.py` builds the three MIM arrays of the sign-off list once per session and damages
copies. Each limit is tried one grid step inside and one step past it:

- a stub lengthened, widened or moved along its edge by 5 nm passes and by 10 nm fails,
- a stub 5 nm wider passes the area rule and 5 nm wider and 5 nm longer fails it,
- a unit or the bank's middle row moved by 5 nm passes the centroid and by 10 nm fails,
- a recorded centroid or unit centre 5 nm off passes and 10 nm off fails, in x and in y.

The longest and shortest route, the widest and narrowest stub, the largest and smallest stub area, the
largest and smallest offset, the worst capacitor and the worst recorded centroid are each found in either
order. An L-shaped stub of the same reach, a stub off the left edge of its plate, a unit recorded in another
row or column and a record without a centroid fail. So do a deleted dummy, a dummy or a top plate cut from its
track, an extra capm, a capm 5 nm short, two capacitors shorted, a second via3 on a stub, a record that denies
its doubling and an off-centre pattern drawn as written. A missing or garbled GDS or record, wrongly typed MIM
fields and a NaN or infinite number in them fail as input. A plate with half of its via3 removed still passes
every statement, and stays in the file as an expected failure (xfail) until the plate vias are counted.

`tests/test_res_check.py` builds six resistor arrays once per session, among them two with parallel strings,
one drawn doubled and one with two dummies per end, and damages copies. Each limit is tried one grid step
inside and one step past it:

- a segment moved along the row with its heads, straps and vias by 5 nm passes the centroid and by 10 nm fails,
- a strap lengthened or widened by 5 nm passes and by 10 nm fails,
- a recorded centroid 5 nm off passes and 10 nm off fails, in x and in y.

The worst resistor, the worst recorded centroid, the longest and shortest strap and the widest and narrowest
strap are each found in either order. Two segments of different resistors swapped in the GDS and in the record
alike (dBAABd redrawn as dABABd by moving four via1 to other tracks) fail the centroid on the pattern's offset
alone, because the drawn centroids then sit where the new pattern puts them. Hand-made rows show that patterns
on the centre pass and that off-centre patterns and a row drawn unlike its pattern fail. A deleted dummy at
either end, a dummy cut from its track, a poly.res 5 nm short, an unrecorded extra segment, a head cut from its
strap, a pad without its mcons, a bent strap, a second via1 on a strap, a junction shorted to another resistor's
terminal, a poly strip 10 nm longer than the rest, a wrong A end in the record, an A end given to a dummy,
a strap recorded 10 nm off its place or on another net, a record that denies its doubling and a record that
asks for two dummies per end all fail. A missing or garbled GDS or record, an unknown
layer and wrongly typed resistor fields fail as input. A head with one of its two licon slots removed still
passes every statement, and stays in the file as an expected failure (xfail) until the slots are counted.

`tests/test_route_check.py` builds six shielded routes once per session and damages copies of the straight
met2 route and the bent met3 route. Each limit is tried on both sides:

- a via gap of exactly the pitch passes and one grid step more fails,
- a shield wire moved 5 nm towards or away from the signal passes and 10 nm fails,
- a plane 5 nm short of the signal's end passes and 10 nm short fails,
- the signal 5 nm narrower passes and 10 nm narrower or wider fails.

A via row cleared over three vias fails, and so does a row that loses its end via, with the gap counted from the
end. The largest gap is found in either order. A wire cut across between its vias and a notch at the outer corner
of a bend fail cover. A signal shorted to a wire or by a via to a plane fails shield, and a signal cut in two
fails signal while the other statements pass. A floating met3 piece, a shape on li1, a plane past the signal's
end, a missing B label, a label X on a plane, and a record with another spacing, length, path or via count fail
too. A missing or garbled GDS or record, an unknown layer and wrongly typed route fields fail as input. A met4
route and a met2 route at the least via pitch (0.82 um) pass every statement. A first generator lost the vias
that fell closer than their via layer's size and spacing on these two and left gaps over the pitch, which the
vias statement caught. The file also holds the SH pin wholly on its shield wire, which the check does not ask.

## Planted faults

Each fault is a patch in `tests/faults/` whose build remakes one cell, and `signoff run` passes only when the
check fails on that cell and prints the named line.

| Fault | Cell | Bug | Caught by |
|---|---|---|---|
| `dummy_deleted` | `diffpair_interdigitated_abba_nfet_w2_l0p5_f4` | the right dummy loses its poly finger | `dummies FAIL` |
| `pair_off_centroid` | `diffpair_centroid_nfet_w0p42_l0p15_f2` | the bottom row repeats the top row instead of swapping A and B | `centroid FAIL` |
| `ring_opened` | `diffpair_centroid_pfet_w2_l0p5_f4` | the ring's bottom side has a 0.3 um gap | `ring FAIL` |
| `ring_spacing` | `diffpair_interdigitated_abba_pfet_w2_l0p5_f4` | the ring's inner edge is drawn on the diffusion's left and right edges | `spacing FAIL` |
| `mirror_unit_swapped` | `mirror_simple_nfet_w2_l1_r1to4` | the reference unit is drawn one place left of its pattern (OROOO for OOROO) | `centroid FAIL` |
| `mim_dummy_deleted` | `mim_array_w4p2_l4p2_C1x1_C4x2` | the middle dummy of the bottom row is left undrawn | `dummies FAIL` |
| `res_segments_swapped` | `res_array_w0p69_l3p17_RAx1_RBx4` | the centre segment is drawn swapped with the nearest segment of another resistor | `centroid FAIL` |
| `multi_mirror_unit_swapped` | `mirror_multi_nfet_w0p42_l0p15_r1to1to1` | the first reference unit is drawn swapped with the output unit on its left (2R1R12 for 21RR12) | `centroid FAIL` |

`tests/test_multi_mirror.py` also applies `multi_mirror_unit_swapped` to the other two multi-output mirrors
and finds the centroid failing on each.
