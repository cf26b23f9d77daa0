# CCII

## Headroom at X

The CCII must hold X at 0.9 V from a 1.8 V supply, and X must swing from 0.7 to 1.1 V. The tables give the
gate-source voltage and VDSAT (magnitudes, in V) of every candidate device for X and the output stage at its
expected current, and the node voltage that each one implies. They are the output of
`python3 -m drystac.sizing.headroom`, run on the gm/ID tables that `python3 -m drystac.sizing.gmid` wrote to
`build/gmid/`, with sign-off's header at each corner and 27 °C.

### tt

| Device, size, current | Figure | X = 0.7 V | X = 0.8 V | X = 0.9 V | X = 1.0 V | X = 1.1 V |
|---|---|---|---|---|---|---|
| M5, M11 nfet follower into X, 40/0.5, 80 uA | VGS / VDSAT | 0.810 / 0.091 | 0.827 / 0.092 | 0.843 / 0.092 | 0.859 / 0.093 | 0.875 / 0.093 |
| | gate, X + VGS | 1.510 | 1.627 | 1.743 | 1.859 | 1.975 |
| M6 pfet diode from VDD to X, 40/0.5, 80 uA | VGS / VDSAT | 1.131 / 0.165 | 1.131 / 0.165 | 1.131 / 0.165 | 1.131 / 0.165 | 1.131 / 0.165 |
| | X it sets, VDD - VSG | 0.669 | 0.669 | 0.669 | 0.669 | 0.669 |
| pfet follower into X, well at VDD, 40/0.5, 80 uA | VGS / VDSAT | 1.360 / 0.176 | 1.341 / 0.174 | 1.322 / 0.173 | 1.303 / 0.172 | 1.283 / 0.171 |
| | gate, X - VSG | -0.660 | -0.541 | -0.422 | -0.303 | -0.183 |
| pfet follower into X, well on its source, 40/0.5, 80 uA | VGS / VDSAT | 1.131 / 0.165 | 1.131 / 0.165 | 1.131 / 0.165 | 1.131 / 0.165 | 1.131 / 0.165 |
| | gate, X - VSG | -0.431 | -0.331 | -0.231 | -0.131 | -0.031 |
| pfet input pair, well on its tail, 40/1.2, 24.8 uA | VGS / VDSAT | 1.149 / 0.142 | 1.149 / 0.142 | 1.149 / 0.142 | 1.149 / 0.142 | 1.149 / 0.142 |
| | tail, X + VSG | 1.849 | 1.949 | 2.049 | 2.149 | 2.249 |
| M1, M2 nfet pair, gate at X, 40/1.2, 24.8 uA | VGS / VDSAT | 0.639 / 0.084 | 0.658 / 0.085 | 0.676 / 0.086 | 0.694 / 0.087 | 0.711 / 0.087 |
| | tail, X - VGS | 0.061 | 0.142 | 0.224 | 0.306 | 0.389 |
| M12 nfet tail, 130/2, 49.6 uA | VGS / VDSAT | 0.617 / 0.087 | 0.617 / 0.087 | 0.617 / 0.087 | 0.617 / 0.087 | 0.617 / 0.087 |
| | tail - VDSAT | -0.026 | 0.055 | 0.137 | 0.220 | 0.303 |
| M13, M14 pfet folding sources, 96/4, 46.9 uA | VGS / VDSAT | 1.270 / 0.211 | 1.270 / 0.211 | 1.270 / 0.211 | 1.270 / 0.211 | 1.270 / 0.211 |
| | lowest pair drain | 0.245 | 0.327 | 0.409 | 0.493 | 0.577 |
| | highest pair drain | 1.489 | 1.489 | 1.489 | 1.489 | 1.489 |
| M6 nfet driving X, 36/1, 94.7 uA | VGS / VDSAT | 0.716 / 0.136 | 0.716 / 0.136 | 0.716 / 0.136 | 0.716 / 0.136 | 0.716 / 0.136 |
| | X - VDSAT | 0.564 | 0.664 | 0.764 | 0.864 | 0.964 |
| M9 pfet source into X, 90/2, 94.7 uA | VGS / VDSAT | 1.271 / 0.221 | 1.271 / 0.221 | 1.271 / 0.221 | 1.271 / 0.221 | 1.271 / 0.221 |
| | VDD - X - VDSAT | 0.879 | 0.779 | 0.679 | 0.579 | 0.479 |

### ss

| Device, size, current | Figure | X = 0.7 V | X = 0.8 V | X = 0.9 V | X = 1.0 V | X = 1.1 V |
|---|---|---|---|---|---|---|
| M5, M11 nfet follower into X, 40/0.5, 80 uA | VGS / VDSAT | 0.828 / 0.092 | 0.845 / 0.093 | 0.861 / 0.093 | 0.877 / 0.094 | 0.893 / 0.095 |
| | gate, X + VGS | 1.528 | 1.645 | 1.761 | 1.877 | 1.993 |
| M6 pfet diode from VDD to X, 40/0.5, 80 uA | VGS / VDSAT | 1.149 / 0.167 | 1.149 / 0.167 | 1.149 / 0.167 | 1.149 / 0.167 | 1.149 / 0.167 |
| | X it sets, VDD - VSG | 0.651 | 0.651 | 0.651 | 0.651 | 0.651 |
| pfet follower into X, well at VDD, 40/0.5, 80 uA | VGS / VDSAT | 1.377 / 0.178 | 1.358 / 0.177 | 1.339 / 0.175 | 1.320 / 0.174 | 1.300 / 0.173 |
| | gate, X - VSG | -0.677 | -0.558 | -0.439 | -0.320 | -0.200 |
| pfet follower into X, well on its source, 40/0.5, 80 uA | VGS / VDSAT | 1.149 / 0.167 | 1.149 / 0.167 | 1.149 / 0.167 | 1.149 / 0.167 | 1.149 / 0.167 |
| | gate, X - VSG | -0.449 | -0.349 | -0.249 | -0.149 | -0.049 |
| pfet input pair, well on its tail, 40/1.2, 21.4 uA | VGS / VDSAT | 1.149 / 0.134 | 1.149 / 0.134 | 1.149 / 0.134 | 1.149 / 0.134 | 1.149 / 0.134 |
| | tail, X + VSG | 1.849 | 1.949 | 2.049 | 2.149 | 2.249 |
| M1, M2 nfet pair, gate at X, 40/1.2, 21.4 uA | VGS / VDSAT | 0.646 / 0.080 | 0.665 / 0.081 | 0.683 / 0.082 | 0.700 / 0.083 | 0.718 / 0.083 |
| | tail, X - VGS | 0.054 | 0.135 | 0.217 | 0.300 | 0.382 |
| M12 nfet tail, 130/2, 42.8 uA | VGS / VDSAT | 0.625 / 0.082 | 0.625 / 0.082 | 0.625 / 0.082 | 0.625 / 0.082 | 0.625 / 0.082 |
| | tail - VDSAT | -0.028 | 0.053 | 0.135 | 0.217 | 0.300 |
| M13, M14 pfet folding sources, 96/4, 40.4 uA | VGS / VDSAT | 1.263 / 0.198 | 1.263 / 0.198 | 1.263 / 0.198 | 1.263 / 0.198 | 1.263 / 0.198 |
| | lowest pair drain | 0.234 | 0.316 | 0.399 | 0.482 | 0.566 |
| | highest pair drain | 1.502 | 1.502 | 1.502 | 1.502 | 1.502 |
| M6 nfet driving X, 36/1, 81.5 uA | VGS / VDSAT | 0.721 / 0.129 | 0.721 / 0.129 | 0.721 / 0.129 | 0.721 / 0.129 | 0.721 / 0.129 |
| | X - VDSAT | 0.571 | 0.671 | 0.771 | 0.871 | 0.971 |
| M9 pfet source into X, 90/2, 81.5 uA | VGS / VDSAT | 1.265 / 0.208 | 1.265 / 0.208 | 1.265 / 0.208 | 1.265 / 0.208 | 1.265 / 0.208 |
| | VDD - X - VDSAT | 0.892 | 0.792 | 0.692 | 0.592 | 0.492 |

### ff

| Device, size, current | Figure | X = 0.7 V | X = 0.8 V | X = 0.9 V | X = 1.0 V | X = 1.1 V |
|---|---|---|---|---|---|---|
| M5, M11 nfet follower into X, 40/0.5, 80 uA | VGS / VDSAT | 0.792 / 0.090 | 0.809 / 0.090 | 0.825 / 0.091 | 0.841 / 0.092 | 0.857 / 0.092 |
| | gate, X + VGS | 1.492 | 1.609 | 1.725 | 1.841 | 1.957 |
| M6 pfet diode from VDD to X, 40/0.5, 80 uA | VGS / VDSAT | 1.113 / 0.164 | 1.113 / 0.164 | 1.113 / 0.164 | 1.113 / 0.164 | 1.113 / 0.164 |
| | X it sets, VDD - VSG | 0.687 | 0.687 | 0.687 | 0.687 | 0.687 |
| pfet follower into X, well at VDD, 40/0.5, 80 uA | VGS / VDSAT | 1.343 / 0.173 | 1.324 / 0.172 | 1.305 / 0.171 | 1.286 / 0.170 | 1.266 / 0.169 |
| | gate, X - VSG | -0.643 | -0.524 | -0.405 | -0.286 | -0.166 |
| pfet follower into X, well on its source, 40/0.5, 80 uA | VGS / VDSAT | 1.113 / 0.164 | 1.113 / 0.164 | 1.113 / 0.164 | 1.113 / 0.164 | 1.113 / 0.164 |
| | gate, X - VSG | -0.413 | -0.313 | -0.213 | -0.113 | -0.013 |
| pfet input pair, well on its tail, 40/1.2, 29.3 uA | VGS / VDSAT | 1.151 / 0.151 | 1.151 / 0.151 | 1.151 / 0.151 | 1.151 / 0.151 | 1.151 / 0.151 |
| | tail, X + VSG | 1.851 | 1.951 | 2.051 | 2.151 | 2.251 |
| M1, M2 nfet pair, gate at X, 40/1.2, 29.3 uA | VGS / VDSAT | 0.634 / 0.089 | 0.653 / 0.090 | 0.671 / 0.090 | 0.688 / 0.091 | 0.705 / 0.092 |
| | tail, X - VGS | 0.066 | 0.147 | 0.229 | 0.312 | 0.395 |
| M12 nfet tail, 130/2, 58.6 uA | VGS / VDSAT | 0.610 / 0.092 | 0.610 / 0.092 | 0.610 / 0.092 | 0.610 / 0.092 | 0.610 / 0.092 |
| | tail - VDSAT | -0.026 | 0.056 | 0.138 | 0.221 | 0.304 |
| M13, M14 pfet folding sources, 96/4, 55.6 uA | VGS / VDSAT | 1.281 / 0.227 | 1.281 / 0.227 | 1.281 / 0.227 | 1.281 / 0.227 | 1.281 / 0.227 |
| | lowest pair drain | 0.255 | 0.337 | 0.420 | 0.503 | 0.587 |
| | highest pair drain | 1.473 | 1.473 | 1.473 | 1.473 | 1.473 |
| M6 nfet driving X, 36/1, 112.4 uA | VGS / VDSAT | 0.714 / 0.145 | 0.714 / 0.145 | 0.714 / 0.145 | 0.714 / 0.145 | 0.714 / 0.145 |
| | X - VDSAT | 0.555 | 0.655 | 0.755 | 0.855 | 0.955 |
| M9 pfet source into X, 90/2, 112.4 uA | VGS / VDSAT | 1.282 / 0.238 | 1.282 / 0.238 | 1.282 / 0.238 | 1.282 / 0.238 | 1.282 / 0.238 |
| | VDD - X - VDSAT | 0.862 | 0.762 | 0.662 | 0.562 | 0.462 |

The first five candidates are the study's reading (the nfet followers and the pfet diode) and its alternatives
(the pfet follower and the pfet input pair). The last five are the folded loop of the reference sizing in the
architecture, section The CCII. The node rows are formed as follows.

| Row | Node |
|---|---|
| nfet follower | gate that puts the source at X, X + VGS |
| pfet diode | X that the diode from VDD sets, VDD - VSG, whatever X is asked for |
| pfet follower | gate that puts the source at X, X - VSG |
| pfet input pair | common source of the pair with its gate at X, X + VSG |
| M1, M2 | common source with the gate at X, X - VGS |
| M12 | that common source less the tail's VDSAT, its VDS - VDSAT |
| M13, M14 | lowest and highest voltage of the pair drains that keep 0.1 V over VDSAT for both M1 and M13 |
| M6 | X - VDSAT, the driver's VDS - VDSAT |
| M9 | VDD - X - VDSAT, the source's VDS - VDSAT |

## Conclusion

Our tables reach the conclusion of the schematic study, so the followers and the pfet diode are dropped and
the folded nfet pair is kept.

- An nfet follower into X needs VGS = 0.843, 0.861 and 0.825 V at tt, ss and ff with its source at 0.9 V,
  so its gate must sit at 1.743, 1.761 and 1.725 V. The study found 0.827, 0.855 and 0.800 V and a gate at
  1.70 to 1.75 V. That leaves 0.04 to 0.08 V below VDD for the device that drives the gate, less than the
  VDSAT of any pfet in the table (0.134 V at the least). From X = 1.0 V the gate lies above VDD.
- A pfet diode from VDD at 80 uA needs VSG = 1.131, 1.149 and 1.113 V, so it sets X to 0.669, 0.651 and
  0.687 V at tt, ss and ff. The study found 0.64 to 0.70 V. X is then below the 0.7 V end of the range and
  more than 0.2 V below the operating point at every corner.
- A pfet follower needs its gate at -0.42, -0.44 and -0.41 V for X = 0.9 V with its well at VDD. On a well of
  its own the body effect goes, and the gate is still at -0.23, -0.25 and -0.21 V. The gate lies below VSS at
  every X up to 1.1 V, by 0.013 V at the least (ff, own well).
- A pfet input pair needs VSG = 1.149 to 1.151 V even with its well on its tail, so its tail sits at 1.85 V
  with the gates at 0.7 V. That is above VDD over the whole range before any tail device is added. A tail
  above VDD also can't take the well to VDD.
- The folded loop fits at X = 0.9 V at every corner. M1 and M2 need VGS = 0.676, 0.683 and 0.671 V with their
  source lifted, which puts the tail node at 0.224, 0.217 and 0.229 V. M12 keeps 0.137, 0.135 and 0.138 V over
  its VDSAT, where the reference sizing's schematic gave 0.138, 0.136 and 0.138 V for the same row. The pair
  drains may sit anywhere from 0.42 to 1.47 V at every corner, M6 drives X with 0.755 to 0.771 V over its
  VDSAT from a gate at 0.714 to 0.721 V, and M9 keeps 0.66 to 0.69 V.
- The tail is the first device to run out as X falls. Its VDS - VDSAT is 0.053 to 0.056 V at X = 0.8 V and
  -0.026 to -0.028 V at X = 0.7 V, where M12 leaves saturation, as the reference sizing's schematic found at
  Y = 0.7 V. The headroom rule of 0.1 V holds at the 0.9 V operating point, where it applies. Every other
  device of the loop keeps more than 0.46 V at both ends of the range.

Our nfet follower needs 6 to 25 mV more VGS than the study found, and our pfet diode of one 40/0.5 device
needs 1.1333, 1.1506 and 1.1159 V against the study's 1.133, 1.164 and 1.103 V. We did not trace these
differences, since the study's deck is not in the tree. They move no conclusion.

### How the table is made

- Sizes and currents come from the reference sizing table, with the tt, ss and ff currents of each device.
  The study's reading takes the schematic study's nfet and pfet 40/0.5 at 80 uA at every corner, and the pfet
  input pair, which has no size of its own, takes M1 and M2's 40/1.2 and current.
- Every device is taken as fingers of its reference finger width (10 um for the 40 um devices, 9 to 9.6 um for
  the others), each carrying the device's current over its finger count. A single 40/0.5 device moves VGS by
  at most 3 mV. The nfet follower at 0.9 V reads 0.8426, 0.8597 and 0.8255 V against 0.8432, 0.8610 and
  0.8255 V, and the pfet diode 1.1333, 1.1506 and 1.1159 V against 1.131, 1.149 and 1.113 V.
- A device with its source on its rail is looked up in the gm/ID tables. `headroom.table_vgs` bisects
  `gmid.lookup(device, corner, L, "id_w", vgs=...)` for the finger's ID/W, and
  `gmid.lookup(..., "vdsat", vgs=...)` gives VDSAT there. The tables at VDS = 0.9 V serve every device but
  M12, which is read at VDS = 0.2 V.
- The tables are at VSB = 0, and the gm/ID module has no sweep with the source lifted. So the three rows with
  the source off the rail (the nfet follower, the pfet follower with its well at VDD, and M1 and M2) come from
  a direct ngspice run, `headroom.direct_points(corner)`, one process per corner. A follower has its source
  held at X, its drain on the far rail and its body on its own rail, and its VGS is swept from 0 to 1.8 V in
  1 mV steps. VGS is read where the current reaches the finger's current, interpolated in log ID, and VDSAT
  at that VGS. M1 has its gate at X, its finger current drawn from its source by an ideal source and its
  drain at 1.2 V, and VGS is read at the operating point. A lifted device whose current is off by more than
  0.1 % voids the table.
- The pfet follower and pfet pair with a well on their source have VSB = 0 and come from the tables. They are
  the best case of each.

A hand check of the tables, `headroom.diode_vgs`, runs one diode-connected finger in an ngspice op run at tt.
The finger of the study's M6 (pfet 10/0.5 at 20 uA) reads 1.1293 V against 1.1311 V from the table, and the M6 driver
finger (nfet 9/1 at 23.7 uA) reads 0.7173 V against 0.7161 V. The nfet finger at ss and ff reads 0.7222 and
0.7147 V against 0.7210 and 0.7136 V. The diode's VDS equals its VGS where the table has 0.9 V, so the small
difference is expected.

## Schematic

The schematic is the plan's fourth, folded sizing, with cascodes on the X and Z stages for Rz (see Rz and the
cascodes at Z) and its compensation sized from the targets.
`python3 -m drystac.sizing.ccii` (part of `make cells`) writes it as the generated netlist
`build/spice/ccii.spice` from the device table in `drystac/sizing/ccii.py`, one kit device per finger with `ad`,
`as`, `pd` and `ps` of a 0.29 um source or drain beside the gate, as the primitives draw it. Every device width
is a whole number of fingers on the 5 nm grid. The plan's tail, 130/2 in 14 fingers, would need 9.286 um
fingers, so M12 is 13 fingers of 10/2. The passives are kit devices too: R1, R3, R4 and R5 are
`res_xhigh_po_0p35` of 20, 16, 16 and 16 um, and C1 (`cap_mim_m3_1`) and R2 (`res_xhigh_po_1p41`) are chosen by
the sizing, which gives a 25 x 25 um plate and a 1.6 um segment where the plan has 23 x 23 um and 1.45 um (see The
loop and the compensation). The block holds no ideal element, and its bias is its own.

The same command runs the operating point at tt, ss and ff (sign-off's models, 27 °C, 1.8 V) with Z at 0.9 V,
0.5 pF at X and Y at 0.7, 0.9 and 1.1 V. It refuses the schematic if any device but a diode keeps less than
0.1 V of VDS over VDSAT with Y at 0.9 V. It writes each device's current, margin and small-signal figures to
`build/ccii/sizes.json`. The tail M12 has the least margin, 0.138, 0.135 and 0.138 V at tt, ss and ff, against
0.138, 0.136 and 0.138 V in the plan. The cascodes take about 0.5 V from M6 and M9, whose VDS - VDSAT falls
from 0.76 and 0.68 V to 0.23 and 0.20 V at tt.

| Device | Type | W/L (um), fingers | Role | Current tt / ss / ff (uA) | VDS - VDSAT tt / ss / ff (V) |
|---|---|---|---|---|---|
| M1 | nfet | 40 / 1.2, 4 | input pair, X side | 24.8 / 21.4 / 29.4 | 1.073 / 1.099 / 1.045 |
| M2 | nfet | 40 / 1.2, 4 | input pair, Y side | 24.8 / 21.4 / 29.5 | 1.073 / 1.099 / 1.045 |
| M13 | pfet | 96 / 4, 10 | folding source | 46.9 / 40.5 / 55.4 | 0.205 / 0.202 / 0.207 |
| M14 | pfet | 96 / 4, 10 | folding source | 46.9 / 40.5 / 55.4 | 0.205 / 0.203 / 0.207 |
| M3C | pfet | 20 / 0.35, 2 | folding cascode | 22.1 / 19.1 / 26.0 | 0.538 / 0.555 / 0.516 |
| M4C | pfet | 20 / 0.35, 2 | folding cascode | 22.1 / 19.1 / 26.0 | 0.546 / 0.562 / 0.526 |
| M3 | nfet | 9 / 1.5, 1 | mirror diode | 22.1 / 19.1 / 26.0 | diode |
| M4 | nfet | 9 / 1.5, 1 | mirror output | 22.1 / 19.1 / 26.0 | 0.562 / 0.575 / 0.548 |
| M6 | nfet | 36 / 1, 4 | X driver | 93.7 / 80.7 / 110.9 | 0.232 / 0.229 / 0.236 |
| M7 | nfet | 36 / 1, 4 | Z driver | 93.7 / 80.7 / 110.9 | 0.232 / 0.229 / 0.236 |
| M6C | nfet | 18 / 0.25, 2 | X driver cascode | 93.7 / 80.7 / 110.9 | 0.433 / 0.446 / 0.415 |
| M7C | nfet | 18 / 0.25, 2 | Z driver cascode | 93.7 / 80.7 / 110.9 | 0.433 / 0.446 / 0.415 |
| M9 | pfet | 90 / 2, 10 | X source | 93.7 / 80.7 / 110.9 | 0.197 / 0.195 / 0.197 |
| M10 | pfet | 90 / 2, 10 | Z source | 93.7 / 80.7 / 110.9 | 0.197 / 0.195 / 0.197 |
| M9C | pfet | 90 / 0.35, 10 | X source cascode | 93.7 / 80.7 / 110.9 | 0.365 / 0.385 / 0.342 |
| M10C | pfet | 90 / 0.35, 10 | Z source cascode | 93.7 / 80.7 / 110.9 | 0.365 / 0.385 / 0.342 |
| M12 | nfet | 130 / 2, 13 | tail | 49.6 / 42.8 / 58.9 | 0.138 / 0.135 / 0.138 |
| M8 | nfet | 20 / 2, 2 | bias diode | 8.0 / 6.9 / 9.5 | diode |
| M16 | nfet | 10 / 2, 1 | pbias sink | 4.0 / 3.4 / 4.7 | 0.443 / 0.453 / 0.427 |
| M15 | pfet | 8 / 4, 1 | pbias diode | 4.0 / 3.4 / 4.7 | diode |
| M21 | pfet | 1 / 5, 1 | pcas diode | 2.2 / 2.0 / 2.4 | diode |
| M22 | nfet | 1 / 8, 1 | NCZ diode, the nfet cascodes' bias | 5.2 / 4.5 / 5.9 | diode |
| M23 | pfet | 1 / 5, 1 | PCZ diode, the pfet cascodes' bias | 2.2 / 2.0 / 2.4 | diode |

### The loop and the compensation

`drystac/sizing/loop.py` builds the small-signal loop from the operating point. Each device enters with its gm,
gds and gmbs, its intrinsic capacitance matrix (the charge derivatives that ngspice reports, which are not
reciprocal in saturation), its drain and source junctions and its gate overlaps, all taken over every finger.
Every resistor takes the kit's resistance and C1 the kit's capacitance at the corner. VDD, VSS and Z are AC ground,
Y is the input, and X carries the bench's load. The model gives the follower's -3 dB bandwidth from a frequency
sweep, as the bench measures it (the first falling crossing of beta0 / sqrt(2)), and the 10 mV step from its
natural modes. A trapezoidal integration with the bench's 50 ps edge serves as its check.

Three checks in `tests/test_loop.py` hold the model. An RC section and a gm-C loop with a damping of 0.5 give
their hand figures: 1 / (2 pi R C) and R C ln 100 for the first, and 16.30 % overshoot and a -3 dB frequency of
w0 sqrt((1 + sqrt 5) / 2) for the second, each within 0.05 points or 0.01 %. The modal step and the
integration agree within 0.1 % of the step. At tt, |Vx| and the pair output from the model agree with an
ngspice `.ac` run of the same netlist within 3 % at 1, 30, 100 and 300 MHz. A first version that took only the
gate's two capacitances and left out the overlaps and the drain's charge read 100.7 MHz against the bench's
173.5 MHz for the plan's compensation, and its pair output was 21 % low at 100 MHz.

The model also explains why the plan found the closed-loop bandwidth above the crossover of its loop gain. R2
is close to 1 / gm1: gm1 R2 is 1.01, 1.03 and 0.99 at tt, ss and ff for the plan's 1.45 um. Above
1 / (2 pi R2 C1), about 68 MHz, C1 no longer integrates the pair's current, and the loop gain stops falling near
gm1 R2. With the schematic's C1 and R2 (25 x 25 um and 1.6 um, gm1 R2 = 1.12) and R2 scaled, the model gives
at tt, Y = 0.9 V and 0.5 pF (`test_nulling_resistor_sets_the_crossover` in `tests/test_loop.py` holds the
order of these figures):

| R2 | gm1 R2 | Bandwidth | Overshoot | 1 % settling |
|---|---|---|---|---|
| 0 | 0 | 115.9 MHz (peaking) | 55.4 % | not within 40 ns |
| 1206 ohm | 0.56 | 107.8 MHz | 10.1 % | 14.5 ns |
| 2412 ohm (the schematic's) | 1.12 | 193.3 MHz | 3.5 % | 15.0 ns |
| 3618 ohm | 1.68 | 221.3 MHz | 31.5 % | not within 40 ns |

The sizing chooses C1 and R2 from the targets with this model. It adds the shielded route's 80 fF at X, which
the plan's reference figures include, and judges each figure at the corner that the plan sizes it at:

- the bandwidth at ss, the worst of the three Y levels, must reach both the limit (100 MHz) and the plan's
  134.9 MHz;
- the overshoot at ff, the worst of the three Y levels and the three loads (0.5 pF, the filter's 2.7 pF with
  25 kohm, and both), must stay within both the limit (25 %) and the plan's 12.3 %;
- the 1 % settling at every corner must stay within the limit (50 ns).

It takes the least C1 for which some R2 meets all three, from 15 to 30 um a side in whole um, and for that C1
the R2 from 0.8 to 2.5 um in 0.05 um steps with the greatest least margin to the three limits. For the
schematic with its cascodes that is C1 = 25 x 25 um and R2 = 1.6 um: 157.8 MHz at ss, 11.4 % at ff and 23.4 ns
at the worst corner (ss), with the route. Before the cascodes were added the same search chose 24 x 24 um and
1.65 um (160.1 MHz, 10.5 % and 22.2 ns). Neither keeps the settling within the plan's 17.8 ns, and a run of
the search with that bound added found no compensation in the range that does on the plan's devices. With the route, the plan's own 23 x 23 um and 1.45 um on the plan's devices read
134.1 MHz, 14.2 % and 18.4 ns in the model, and with 23 um sides no R2 from 0.8 to 2.5 um meets all three. The
plan's figures are 0.8 MHz and 1.9 points better than the model gives for its own sizing, for reasons not
traced. The search takes about 5 s of one core.

### Against the reference

The benches are plain decks written by hand: `follower` (beta0 at 1 kHz, the -3 dB bandwidth of Vx/Vy and the
supply current), `conveyor` (alpha0 = Iz/Ix at 1 kHz and its -3 dB frequency), `xport` (Rx at 1 kHz),
`offset` (Vx - Vy) and `step` (overshoot and 1 % settling after a 10 mV step at Y from 0.7, 0.9 and 1.1 V, with
0.5 pF or the filter's 2.7 pF in series with 25 kohm at X). The step bench prints no settling time unless Vx has
stayed within 1 % of the step over its last 60 ns, so a loop that never settles fails its row. Sign-off judges
each row on the schematic (`ROW/schematic`) at tt, ss and ff, the offset and alpha0 rows over 40 mismatch
samples at each corner. Each row passes at every corner. From `signoff run signoff/drystac.toml` on the working
tree of the commit that adds the cascodes at Z, read from `build/signoff/drystac/spec/values.csv`, with the worst
case of each row's Y levels and loads, beside the plan's reference:

| Row | Limit | tt ours / reference | ss ours / reference | ff ours / reference |
|---|---|---|---|---|
| beta0 | 0.98 to 1.02 | 1.0000 / 1.0000 | 1.0000 / 1.0000 | 1.0001 / 1.0001 |
| bandwidth | 100 MHz or more | 192.8 MHz / 154.5 MHz | 177.3 MHz / 134.9 MHz | 210.0 MHz / 175.5 MHz |
| alpha0 | 0.97 to 1.03 | 0.977 to 1.021 / 0.981 to 1.020 | 0.975 to 1.023 / 0.980 to 1.022 | 0.979 to 1.019 / 0.983 to 1.018 |
| rx | 100 ohm or less | 2.86 ohm / 2.9 ohm | 3.18 ohm / 3.2 ohm | 2.57 ohm / 2.6 ohm |
| offset | within 5 mV | 3.54 mV / 3.52 mV | 3.61 mV / 3.59 mV | 3.47 mV / 3.45 mV |
| supply | 400 uA or less | 303 uA / 298 uA | 261 uA / 256 uA | 358 uA / 353 uA |
| stability | 25 % or less | 5.3 % / 4.8 % | 1.1 % / 0.1 % | 10.8 % / 12.3 % |
| settling | 50 ns or less | 17.3 ns / 13.2 ns | 23.0 ns / 17.8 ns | 14.0 ns / 10.8 ns |

The plan's figures include 80 fF at X and 40 fF at Z for the shielded routes of the layout, which the
schematic benches leave out. For the plan's compensation the loop model says the route costs 7 MHz of bandwidth
at tt and ss and adds 1.7 points of overshoot at ff. The plan's devices with the plan's compensation gave 173.5,
157.8 and 193.5 MHz, 5.8, 0.1 and 13.3 % and 13.5, 18.1 and 11.0 ns on the same benches (the sign-off run of the
commit that added the schematic). Against those, the cascodes at Z with the compensation chosen for them give
17 to 20 MHz more bandwidth and 2.5 points less overshoot at ff, for 3.0 to 4.9 ns more settling and 5 uA more
supply, and Rx rises by 2 % (2.80 to 2.86 ohm at tt). The offset and alpha0 bounds are each 40 samples at one seed set, so their differences
from the plan's lie well inside the 99 % band of a 40-sample sigma (0.72 to 1.30 times).

Two planted faults come with the rows. `m7_wide` gives M7 a fifth finger in the device table, and `spec:alpha0`
fails on the schematic. `compensation_open` leaves C1 out of the netlist that the sizing writes (after the
sizing has chosen it), the loop rings (in a tt run of the step bench a 10 mV step peaks about 0.9 V high), and
both `spec:stability` and `spec:settling` fail.

### Predictions against the benches

The sizing module predicts these figures from the operating point and compares them with sign-off's schematic
rows in `tests/test_ccii.py` and `tests/test_loop.py` (values from the sign-off run named above):

| Figure | Prediction | Predicted tt / ss / ff | Bench tt / ss / ff | Held to |
|---|---|---|---|---|
| Offset sigma | Pelgrom, the pair with M13/M14 and M3/M4 referred to the input by gm, our A_VT | 1.136 mV at tt | 1.121 mV at tt | 1.3 times |
| Rx | 1 / (gm6 A1), with A1 = gm2 times the resistance at OUT | 2.82 ohm at tt | 2.86 ohm at tt | 1.3 times |
| Bandwidth | the loop model, Y = 0.9 V, 0.5 pF | 193.3 / 177.9 / 210.7 MHz | 192.8 / 177.3 / 210.0 MHz | 1.05 times |
| Overshoot | the loop model, worst of the step bench's six cases | 4.9 / 0.8 / 10.2 % | 5.3 / 1.1 / 10.8 % | 1.5 points or 20 % |
| Settling | the loop model, worst of the six cases | 18.0 / 23.8 / 14.0 ns | 17.3 / 23.0 / 14.0 ns | 1.2 times |
| Bandwidth | the Miller crossover gm1 / (2 pi C1), C1 at 2 fF/um2 | 59.0 MHz at tt | 192.8 MHz at tt | 1.5 times, an expected failure |
| Supply | the operating point's supply current | 302.7 uA | 302.7 uA | 1 % |
| alpha0 sigma | M6/M7 threshold mismatch times gm/ID times the table's d ln gm / d ln ID | 0.698 % | 0.728 % | 1.3 times |

The bench sigma of the offset is a sixth of the span between the row's two 3-sigma bounds. The Miller crossover
stays in the tests as an expected failure: it leaves out R2, which sets the bandwidth here (see above).

### Targets

The sizing module reads the limits of the binding rows from the locked specification and judges the schematic
against each target that it can predict, at the corner the plan sizes it at, and it refuses the schematic if
one is missed. The offset and alpha0 targets also give the least gate area that M1/M2 and M6/M7 need. alpha0
moves with the threshold difference of M6 and M7, because their gates are one node while Z is held: M7's
current moves by gm/ID times the difference, and gm follows the current with the exponent d ln gm / d ln ID
that the gm/ID tables give at M6's density (0.62 at tt). From `build/ccii/sizes.json`, which `make cells` writes:

| Target | Judged at | Predicted tt / ss / ff | Limit |
|---|---|---|---|
| Offset, 3 sigma | every corner | 3.41 / 3.48 / 3.33 mV | 5 mV |
| M1/M2 area | every corner | 48 um2 | at least 13.4 / 13.7 / 13.0 um2 |
| alpha0, 3 sigma | every corner | 0.0209 / 0.0228 / 0.0191 | 0.03 |
| M6/M7 area | every corner | 36 um2 | at least 17.5 / 20.7 / 14.7 um2 |
| Supply | ff | 357.8 uA | 400 uA |
| Rx | ss | 3.13 ohm | 100 ohm |
| Bandwidth, with the route | ss | 157.8 MHz | 100 MHz |
| Overshoot, with the route | ff | 11.4 % | 25 % |
| Settling, with the route | worst corner | 23.4 ns | 50 ns |

The reference devices meet every one of these with room: the pair has 3.5 times the area the offset needs, and
the drivers 1.7 to 2.4 times the area alpha0 needs.

### Cells for the layout

Each device group of the schematic is to map to one primitive cell, as the plan's group table asks. The library
list of `signoff/drystac.toml` holds a cell for every transistor group, so sign-off runs DRC, LVS and extraction
on each and `make test` holds each to its layout rule check. Six of these cells don't fit their group yet. We
compared the schematic that `drystac.sizing.ccii` writes with each cell's netlist device by device, and the
State column gives the result. No test makes that comparison. The passives can't be drawn as sized yet.

| Group | Cell | State |
|---|---|---|
| M1/M2 | `diffpair_centroid_nfet_w10_l1p2_f4` | listed |
| M3/M4 | `mirror_simple_nfet_w9_l1p5_r1to1` | listed, but drawn 2:2, two 9/1.5 devices a side against one |
| M3C/M4C | `common_gate_pfet_w10_l0p35_r2to2` | listed, but its one S port would join F1 and F2 |
| M6/M7 | `common_gate_nfet_w9_l1_r4to4` | listed |
| M6C/M7C | `common_gate_nfet_w9_l0p25_r2to2` | listed, but its one S port would join XN and ZN |
| M9/M10 | `common_gate_pfet_w9_l2_r10to10_rows2` | listed |
| M9C/M10C | `common_gate_pfet_w9_l0p35_r10to10_rows2` | listed, but its one S port would join XP and ZP |
| M8, M12, M16 | `mirror_multi_nfet_w10_l2_r2to13to1_rows2` | listed, but drawn 4:26:2 against 2:13:1 |
| M15, M13, M14 | `mirror_multi_pfet_w8_l4_r1to12to12` | listed, but the schematic's M13/M14 are 10 fingers of 9.6/4 and must become 12 of 8/4 |
| M21, M23 | `mos_pfet_w1_l5_f1` | listed |
| M22 | `mos_nfet_w1_l8_f1` | listed |
| R1, R3, R4, R5 | a `res_array` of 0.35 um segments | not drawable as sized: an array holds one segment length, and R1 is 20 um against 16 um |
| R2 | a `res_array` of 1.41 um segments | an array needs at least two resistors, and R2 stands alone |
| C1 | a `mim_array` | an array needs at least two capacitors, and C1 is one 25 x 25 um plate |

### Still open

- The sizing chooses the compensation only. The currents, gm/ID and lengths of the devices are the plan's (and
  the study's for the cascodes at Z), which the code checks (grid, kit sizes, headroom at every corner), predicts
  from and judges against the targets, but does not pick from them (`project:sizing:ccii`).
- The loads of the shielded routes (80 fF at X, 40 fF at Z) are in the compensation search but not in the
  schematic benches.
- The passives, M13/M14, M3/M4, the M8 group and the cascodes M3C/M4C, M6C/M7C and M9C/M10C must be regrouped
  before the layout can place them (Cells for the layout).
- The crossings are not run by a bench of the project yet (`project:crossings:ccii`). The two studies below ran
  some of them, and the follower misses 100 MHz at ss, -40 °C and Y = 0.7 V.

## Ports, start-up and distortion

Six more hand-written benches measure the rest of the study's figures on the schematic (chapter 3.3, and the
plan's bench table). Sign-off runs each at tt, ss and ff. The figures below are from `signoff run
signoff/drystac.toml` on the working tree of the commit that adds these benches and the cascodes at Z, read from
`build/signoff/drystac/spec/values.csv`.

| Bench | Set-up | Figures |
|---|---|---|
| `startup` | two copies of the block, VDD (and Y and Z with it) ramped from 0 V in 1 us and in 1 ms, every node from 0 V | `idd_ratio` |
| `xport` | Y and Z held, a current source at X | `rx_ohm` at 1 kHz, `rx_dc_ohm`, the least-squares slope of Vx over a DC sweep from -10 to +10 uA |
| `yport` | AC 1 V at Y, 0.5 pF at X, Z held | `ry_gohm` = 1 / Re(Yy) and `cy_ff` = Im(Yy) / (2 pi f), both at 1 kHz |
| `zport` | Y held, X on a DC current source of 0 A with 0.5 pF, Z fed through a 1 GH inductor, AC 1 A into Z | `rz_kohm` at 1 kHz, `cz_ff` from the -3 dB frequency of Zz |
| `thd` | 0.4 Vpp at 1 MHz around 0.9 V at Y, 0.5 pF at X | `thd_pct` from ngspice's Fourier analysis of the last of ten periods, `thd_fft_pct` from our FFT |
| `thd_wide` | 0.65 Vpp at 1 MHz around 1.0 V at Y, Z at 1.0 V | the same two figures |

| Row | tt ours / reference | ss ours / reference | ff ours / reference |
|---|---|---|---|
| startup (0.9 to 1.1) | 1.0000 / 1.000 | 1.0000 / 1.000 | 1.0000 / 1.000 |
| rx_dc | 2.868 ohm | 3.182 ohm | 2.570 ohm |
| rz (stretch, 500 kohm or more) | 3780 kohm / 131 kohm | 4557 kohm / 149 kohm | 3057 kohm / 112 kohm |
| cz | 59.2 fF | 62.1 fF | 56.0 fF |
| ry | -71,000 Gohm | -58,000 Gohm | -88,000 Gohm |
| cy | 82.0 fF | 81.9 fF | 82.2 fF |
| thd (stretch, 1 % or less) | 0.039 % / 0.033 % | 0.059 % / 0.049 % | 0.027 % / 0.023 % |
| thd_wide (our own row) | 0.058 % | 0.086 % | 0.039 % |

- The start-up bench runs each copy in a transient of its own, because with steps of up to 1 us a first
  version of the deck left the 1 us copy with X at 2.69 V, above VDD, and 5 mA flowing back into the supply.
  With steps of at most 10 ns over 60 us the same copy settles with X at 0.900 V in 2 us, so that state was
  the solver's, not the circuit's. The slow copy keeps steps of at most 200 ns. The bias (R1 into M8) has no
  start-up device and no state without current, so the plan's `startup_removed` fault has nothing to remove.
  A planted fault of our own, `cascode_bias_open`, leaves R3 out of the netlist. The bias from R1 still starts,
  but PCAS rises and the folding cascodes starve, so X misses Y by 30 and 26 mV at the ends of the two records
  (tt) and the bench prints no figure. This is the escape of review case T4, and `spec:startup` catches it.
- Rx from the DC slope lies 0.16, 0.22 and 0.11 % above Rx from the `.ac` impedance at tt, ss and ff, inside
  the 5 % that `tests/test_ports.py` holds it to. The sweep moves Vx by only 57 uV in all (20 uA times
  2.9 ohm), so the deck tightens `reltol`, `vntol` and `abstol`. We did not run it with the default tolerances.
- The yport bench finds no resistive corner. The kit's fets carry no gate leakage, so Yy is Cy alone down to
  1 uHz, and its small real part is negative (-1.41e-14 S at 1 kHz, growing as f squared). The follower's phase
  lag turns part of the bootstrapped gate-source capacitance into a negative conductance. We print Ry as
  1 / Re(Yy), which is negative and enormous, and Cy as the susceptance over 2 pi f. A corner frequency of Zy
  does not exist at any positive Ry.
- The hand figure of Cy (`drystac/sizing/ports.py`) takes M2's gate capacitance from the gm/ID tables at its
  current density (238 fF at tt). Of it, the share 2n / (3n - 1) goes to the channel and so to the source, which
  follows Y by 1/n because X follows Y, with n = 1.42 from the tables' peak gm/ID of 27.2 /V (1 / n kT/q).
  The gate-drain overlap carries all of Vy. That gives 102 fF against the bench's 82 fF at tt, 1.25 times. The
  hand figure of Cz adds the drain junction, the gate-drain overlap and the drain's own charge derivative of
  the two devices on Z (the cascodes M7C and M10C) at the operating point, 54.9 fF against the bench's 59.2 fF,
  0.93 times.
- Our FFT (`drystac/characterise/thd.py`, run by sign-off as the bench's post script `benches/thd_fft.py`)
  takes the record that each THD run writes, resamples it onto a uniform grid and reads harmonics 2 to 9 over
  the last five whole periods. It agrees with ngspice's figure within 0.02 % of the figure at every corner of
  both benches, where the test allows 10 %.

### Rz and the cascodes at Z

Rz is a stretch row at 500 kohm or more, and the plain Z stage (M7 into M10) gave 130.5, 148.4 and 112.5 kohm at
tt, ss and ff. M7 carried 83 % of the conductance at Z (gds 6.35 uS against M10's 1.33 uS at tt). A cascode on
M7 alone would pull alpha0 off 1, so every attempt cascodes M6 as well as M7, and M9 with M10 where the pfet side
is cascoded. Each kind of cascode has a bias line of its own: NCZ from a 16 um `res_xhigh_po_0p35` out of VDD
into the nfet diode M22 (1/8), and PCZ from the pfet diode M23 (1/5) into a 16 um resistor to VSS. NCZ sits at
1.19 to 1.20 V with 4.5 to 6.0 uA, and PCZ at 0.25 to 0.27 V with 2.0 to 2.5 uA. `tests/cases/zcascode/study.py`
(outside CI, 324 ngspice runs in about 5 minutes with 3 at once) builds each attempt from the device table and
runs the project's benches on it at 27 °C and at the two crossings below. The figures are from its tables.

| Attempt | Added | Rz tt / ss / ff | Overshoot at ff, 24/1.65 | C1/R2 re-chosen | Overshoot at ff then | Supply at ff |
|---|---|---|---|---|---|---|
| 0, plain | none | 130.5 / 148.4 / 112.5 kohm | 9.75 % | 24 x 24 um, 1.65 um | 9.75 % | 351.9 uA |
| 1 | nfet 90/0.35 and pfet 90/0.35 cascodes | 5386 / 6428 / 4388 kohm | 22.6 % | 26 x 26 um, 1.5 um | 11.2 % | 357.8 uA |
| 2 | nfet 18/0.25 and pfet 90/0.35 cascodes | 3780 / 4557 / 3057 kohm | 16.0 % | 25 x 25 um, 1.6 um | 10.8 % | 357.8 uA |
| 3 | nfet 18/0.25 cascodes only | 654 / 769 / 543 kohm | 15.6 % | 25 x 25 um, 1.55 um | 9.8 % | 357.9 uA |

- Attempt 1 reaches 4.4 to 6.4 Mohm, but the wide nfet cascode puts its charge on the node between M6 and M6C,
  a pole inside the loop, and the overshoot at ff rises to 22.6 % with the old compensation. A 26 um plate
  brings it back to 11.2 % for 17 % more C1 area and 9 to 10 MHz of bandwidth.
- Attempt 2 cuts the nfet cascodes to 18/0.25, which a loop-model screen of sizes (not kept in the tree) found to
  gain little below. Rz falls to 3.1 to 4.6 Mohm, because the short cascode's gm/gds is lower, and Cz falls to
  56 to 62 fF. Every added device keeps at least 0.34 V over VDSAT at Y = 0.9 V and 0.14 V at 0.7 and 1.1 V,
  M12 stays the least device, the X range does not change, and the Z swing over which the current transfer
  holds within 1 % for a differential 20 uA widens from 0.72 to 1.11 V to 0.34 to 1.70 V.
- Attempt 3 leaves M9 and M10 plain. Rz then stops at 543 kohm at ff, because 1 / gds10 alone is 750, 880 and
  624 kohm, and at ff, 125 °C and 1.62 V it reads 442 kohm, under the goal.

We adopt attempt 2. It meets the Rz goal six times over at every corner and at both crossings run (2.84 Mohm
at ff, 125 °C and 1.62 V), for 5 uA of supply, 85 um2 of gate area (72 of it in the cascodes), two resistors and
a 25 um plate in place of 24 um. The sizing's compensation search picks that plate and a 1.6 um R2 by itself (The loop and the
compensation). Both the plain design and attempt 2 miss the bandwidth at ss, -40 °C and Y = 0.7 V (49.1 and
44.3 MHz against 100 MHz), because the tail leaves saturation there (Distortion at 0.65 Vpp); the cascodes cost
4.8 MHz of it. alpha0 was run without mismatch in the study (0.999999 at every corner) and is judged over 40
samples by sign-off.

### Distortion at 0.65 Vpp

The filter needs 0.65 Vpp at X (review cases T2 and D1). `make distortion` (`tests/cases/distortion/study.py`,
outside CI, 308 ngspice runs in about 7 minutes with 3 at once) runs the follower of the schematic with its
cascodes at tt, ss and ff at 27 °C and at ss and -40 °C, with the THD benches' method (ten periods, Fourier
analysis of the last, harmonics 2 to 9). The figures below are from its tables.

| THD at 1 MHz | tt | ss | ff | ss, -40 °C |
|---|---|---|---|---|
| 0.65 Vpp around 1.0 V | 0.058 % | 0.086 % | 0.039 % | 0.146 % |
| 0.65 Vpp around 0.9 V | 0.451 % | 0.679 % | 0.302 % | 1.680 % |
| 0.4 Vpp around 0.9 V | 0.039 % | 0.059 % | 0.027 % | 0.096 % |

Around 0.9 V at ss and -40 °C the swing gives 1.68 %, where the plan's reference gave 1.49 %. That is the
crossing miss the plan lists, and it stays with `project:crossings:ccii` and `project:stretch:dynamic_range`.

The distortion comes from the tail M12 leaving saturation at the low peak.

- M12 leaves saturation at Y = 0.725 to 0.745 V. At 0.575 V (the low peak around 0.9 V) it is 61 to 75 mV into
  triode and the tail carries 9.6 uA at ss against 42.8 uA at 0.9 V (2.9 uA at ss and -40 °C), so the
  follower's bandwidth there is 12.2 MHz (4.6 MHz). At 0.675 V (the low peak around 1.0 V) it is still 32 to
  39 mV into triode, the tail has lost 30 % of its current at ss and 49 % at ss and -40 °C, and the bandwidth is
  42.9 MHz (31.2 MHz).
- At the low peaks the next device is the cascode M6C (93 to 124 mV over VDSAT at 0.575 V at 27 °C) or the
  folding source M13 (122 mV at ss and -40 °C).
- With M12 replaced by an ideal source of its own current (a diagnostic only), THD at 1 MHz falls from 1.680 to
  0.013 % around 0.9 V and from 0.146 to 0.012 % around 1.0 V, both at ss and -40 °C.
- Part of it is static. The DC error Vx - Vy bends from -0.01 to -0.03 mV at the centres to -1.16 to
  -1.36 mV at 0.575 V at 27 °C (-3.59 mV at ss and -40 °C), which alone gives 0.322 % around 0.9 V at ss and
  -40 °C, close to the 0.374 % measured at 100 kHz. The larger part grows with frequency (0.374, 0.647, 1.680
  and 3.602 % at 0.1, 0.3, 1 and 3 MHz), as the loop gain falls with the tail current at the low peak.
- Centring on 1.0 V lowers THD 7.7 to 11.5 times, but the low peak still lies 50 to 70 mV below the tail's
  edge.

The pfet cascodes at Z cost swing at the top. M9C keeps only 19 to 63 mV over VDSAT at Y = 1.225 V at 27 °C,
and at 1.325 V (the high peak around 1.0 V) it is 34 to 77 mV into triode (55 mV over at ss and -40 °C). Its
edge lies near 1.25 to 1.29 V at 27 °C, so the window between the edges of M12 and M9C is 0.52 to 0.56 V, less
than the 0.65 V swing, and no centre keeps every device saturated over it. Around 1.0 V this costs little:
THD at 1 MHz reads 0.058 and 0.086 % at tt and ss against 0.054 and 0.080 % before the cascodes, and the
bandwidth at 1.325 V is 169 to 205 MHz. Raising PCZ would move margin from M9 (0.20 V at Y = 0.9 V) to M9C, and
that has not been tried.

The X range stated by the bandwidth at its ends, from the follower bench with Y swept on a 25 mV grid:

| Corner | Bandwidth 100 MHz or more | Bandwidth 10 MHz or more | M12 at its edge |
|---|---|---|---|
| tt | 0.675 to 1.625 V | 0.550 to 1.8 V | 0.725 V |
| ss | 0.700 to 1.625 V | 0.575 to 1.8 V | 0.728 V |
| ff | 0.650 to 1.650 V | 0.525 to 1.8 V | 0.725 V |
| ss, -40 °C | 0.725 to 1.675 V | 0.625 to 1.8 V | 0.745 V |

The bandwidth drops in a step rather than smoothly at the low end (at ss, 165.6 MHz at 0.7 V and 42.9 MHz at
0.675 V). A throwaway run of the gain curves on the design before the cascodes (not kept in the tree) showed a
dip below the shelf above 1 / (2 pi R2 C1) which, once under 1 / sqrt(2), takes the first falling crossing.
beta0 leaves 0.98 to 1.02 below 0.6 V at 27 °C and below 0.65 V at ss and -40 °C (1.0249 to 1.1009 at 0.575 V),
before the bandwidth reaches 10 MHz, and reads 0.839 to 0.855 at 1.8 V.

The compensation search covers tt, ss and ff at 27 °C only, and no step was run at -40 °C, so that crossing's
overshoot is not known yet (`project:crossings:ccii`).

## Mismatch coefficients

We define A_VT as the slope of sigma(VT_A - VT_B) of a pair of single-finger devices against 1/sqrt(W L),
divided by sqrt(2). It is one device's threshold sigma times sqrt(W L), the form of the kit's `sw_mm_vth0`
constants. A pair with f fingers of W/L per side then has an offset sigma of sqrt(2) A_VT / sqrt(f W L)
(`mismatch.pair_sigma_mv`). Note that `pelgrom_constant` in `drystac/characterise/pelgrom.py` gives the
pair's slope, sqrt(2) times larger.

`python3 -m drystac.sizing.mismatch` writes the coefficients to `build/gmid/mismatch.json`. It runs on
sign-off's header at tt with `MC_MM_SWITCH=1` (`res.header("tt", ..., mismatch=True)`). One ngspice process
per device type holds 25 copies each of a 2/1, a 5/1 and a 10/2 pair (W/L in um, one kit device per side,
no `m` or `mult`) and redraws all of them for each of the seeds 1 to 40, with `setseed` before every `reset`.
That is 1000 samples per area. Each pair's loop drives GA until both drain currents are equal, as in the
pair benches, at the benches' current density (0.667 uA/um nfet, 1.25 uA/um pfet), with the gates at 0.9 V
(nfet) or 0.4 V (pfet) and the drains at 1.2 or 0.6 V. The run reads both the offset and the difference of
the two devices' `vth`, and took about 13 core-seconds per device type.

| Device | W/L | sigma(VT_A - VT_B) | Kit's figure | sigma(offset) |
|---|---|---|---|---|
| nfet_01v8 | 2/1 | 3.970 mV | 3.958 mV | 3.965 mV |
| | 5/1 | 2.384 mV | 2.296 mV | 2.383 mV |
| | 10/2 | 1.072 mV | 1.077 mV | 1.077 mV |
| pfet_01v8 | 2/1 | 5.873 mV | 5.856 mV | 5.929 mV |
| | 5/1 | 3.845 mV | 3.704 mV | 3.901 mV |
| | 10/2 | 1.842 mV | 1.852 mV | 1.897 mV |

The kit's figure is sqrt(2) times `pelgrom.threshold_sigma(device, W, L)`, the kit's `delvto` at one unit
draw.

| Device | A_VT | Standard error | Kit's vth0 term | A_VT from the offsets |
|---|---|---|---|---|
| nfet_01v8 | 3.709 mV um | 1.3 % | 3.356 mV um | 3.713 mV um |
| pfet_01v8 | 5.926 mV um | 1.3 % | 5.856 mV um | 6.031 mV um |

- A sigma from 1000 normal samples has a standard error of 1/sqrt(2 x 999) = 2.2 %, and the mean of three
  independent areas 1.3 %. With 40 samples it would be 11 %.
- The three areas share one deck so that each draws numbers of its own. In decks of their own they see the
  same draws scaled, and a first run that way gave exactly 1.0029 times the kit's figure at every area. The
  nfet and pfet decks have the same structure, so they draw the same numbers, and both coefficients lie 1.2 %
  above the kit's formula. Their errors are therefore not independent.
- The combined nfet's `delvto` multiplies the vth0 term by (0.008 x 8/L + 0.992)(0.035 x 7/W + 0.965)
  (0.001 x 56/(W L) + 0.999), which is 1.18 at 2/1, 1.08 at 5/1 and 1.02 at 10/2. Averaged over the three
  areas the formula gives 3.665 mV um, 1.09 times the term. So the single nfet coefficient reads 6 % low for a
  2/1 finger and 9 % high for a 10/2 finger. The pfet carries the plain term.
- The combined models vary the threshold only (their `deltox` terms are commented out), so the nfet's offset
  follows its threshold difference within 0.5 %. The pfet's offset is 1 to 3 % above its threshold difference
  at these biases. The sizing uses A_VT, and the 1.8 % higher pfet figure from the offsets lies within twice
  the standard error.

### Against sign-off's pair rows

Sign-off runs one ngspice process per sample with `.option seed` set to the sample number, 1 to 40. A
`setseed` loop with one pair per seed draws exactly the same samples. `offset_monte_carlo(netlist, cell, 40, 1,
folder)` of `benches/pair_benches.py`, on the `cells.spice` of sign-off's `tt_sample_1` run of each bench,
gave all six signed-off tt sigmas of `build/signoff/drystac/report.json` to ten digits (for example 0.91298632755
against 0.9129863275713 mV for `pair_n_centroid`). So a coefficient measured by a `setseed` loop on the
combined models with one device per finger is the one that sign-off's own samples give.

| Bench | Fingers per side | Predicted sigma | Sign-off at tt, 40 samples | Ratio |
|---|---|---|---|---|
| `pair_n_centroid` | 6 x 5/1 nfet | 0.958 mV | 0.913 mV | 0.953 |
| `pair_n_abba` | 6 x 5/1 nfet | 0.958 mV | 1.098 mV | 1.147 |
| `pair_n_abab` | 10 x 3/1 nfet | 0.958 mV | 1.001 mV | 1.046 |
| `pair_p_centroid` | 4 x 4/1 pfet | 2.095 mV | 1.863 mV | 0.889 |
| `pair_p_abba` | 4 x 4/1 pfet | 2.095 mV | 2.460 mV | 1.174 |
| `pair_p_abab` | 4 x 4/1 pfet | 2.095 mV | 2.421 mV | 1.156 |

Every ratio lies inside the 99 % band of a 40-sample sigma, 0.716 to 1.296 (`res.sigma_band(40)`). The
1000-sample runs of the extracted pairs in `doc/pair_matching.md` (0.948, 0.964, 0.986, 2.135, 2.137 and
2.155 mV, in the order of this table) lie within 3 % of the prediction.

### The nfet 30/1.2 pair: 0.97 or 1.71 mV

Two earlier measurements of an nfet_01v8 30/1.2 pair at 20 uA a side gave an offset sigma of 0.97 and
1.71 mV. We reran the pair in every set-up that could separate them with
`mismatch.pair_monte_carlo("nfet", W, 1.2, fingers, 20.0, seeds, copies, folder, models=..., build=...,
sampling=..., first_seed=...)`, which biases it as the pair benches do (40 uA tail, gates at 0.9 V, drains at
1.2 V, tt). The 1000-sample columns hold seeds 1 to 40 with 25 copies in one process. The 40-sample column is
sign-off's own sampling, one process per seed with `.option seed` and one pair, seeds 1 to 40.

| Models | Each side | sigma(VT_A - VT_B), 1000 | Offset sigma, 1000 | Offset sigma, 40 |
|---|---|---|---|---|
| combined | 4 x 7.5/1.2, one device per finger | 0.828 mV | 0.829 mV | 0.853 mV |
| combined | one 30/1.2 device | 0.808 mV | 0.808 mV | 0.980 mV |
| combined | one 7.5/1.2 device, `m=4` | 1.663 mV | 1.665 mV | 2.019 mV |
| combined | one 7.5/1.2 device, `mult=4` | 0.832 mV | 0.835 mV | 1.012 mV |
| combined | one 7.5/1.2 device, `m=4 mult=4` | 0.832 mV | 0.832 mV | 1.009 mV |
| binned | 4 x 7.5/1.2, one device per finger | 0.917 mV | 1.435 mV | 1.543 mV |
| binned | one 30/1.2 device | 0.932 mV | 1.544 mV | 1.636 mV |
| binned | one 7.5/1.2 device, `m=4` | 1.876 mV | 2.930 mV | 3.122 mV |
| binned | one 7.5/1.2 device, `mult=4` | 0.930 mV | 1.200 mV | 1.306 mV |
| binned | one 7.5/1.2 device, `m=4 mult=4` | 0.938 mV | 1.465 mV | 1.563 mV |

The kit's formula gives 0.829 mV for four fingers, 0.805 mV for one 30/1.2 device and 1.659 mV for one
7.5/1.2 finger per side. The binned rows use `libs.tech/ngspice/sky130.lib.spice` at `tt_mm`, since the
comparison with the binned models is the point here. The combined `mult=4` row runs 20 uA through a single
7.5 um finger, because the kit's combined subcircuit hands `mult` to its mismatch term and not to the device.

- The right figure for our netlists is 0.83 mV. That is the combined models, one kit device per finger, as
  sign-off simulates them, and it matches the kit's formula within the 2.2 % standard error. `m=4` with
  `mult=4` gives the same, as the architecture says for multi-finger kit devices.
- How the seed is set does not matter. In every case the 40 samples with `.option seed` and the 40 of a
  `setseed` loop were equal sample for sample to the twelve digits printed.
- 0.97 mV is a 40-sample figure of the right set-up. The 99 % band of a 40-sample sigma around 0.83 mV reaches
  1.08 mV, and seeds 1 to 40 give 0.980 mV for one 30/1.2 device per side and 0.853 mV for four fingers.
- 1.71 mV is twice the right figure and far outside that band. Only two wrong set-ups reach it. One is `m`
  without `mult`, where the kit divides by sqrt(l w mult), ignores `m` and gives each side the shift of one
  7.5/1.2 finger (1.665 mV at 1000 samples, 1.727 mV at seeds 101 to 140, 2.019 mV at seeds 1 to 40). The
  other is the binned models read as an offset (1.435 to 1.544 mV at 1000 samples, 1.28 to 1.67 mV over 40
  samples at seeds 1, 101 and 202).
- The binned nfet draws a `voff` shift (`voff_slope` 7 mV um, twice its `vth0_slope`) besides its threshold.
  `voff` moves the current in moderate inversion but not the reported `vth`, so the binned offset is 1.56 to
  1.66 times the binned threshold difference at 20 uA in 30 um (1.29 with `mult` alone, where the current
  runs in one 7.5 um finger), while on the combined models the two agree within 0.5 %. Read as a threshold
  difference alone, the binned pair gives 0.92 to 0.94 mV (0.979 mV for one device at seeds 1 to 40), close to
  0.97 mV, but that is not the offset that a bench measures.

Neither earlier figure was reproduced to the digit, because their set-ups were not recorded. The runs show
which set-ups can reach each, and that 0.97 mV is the one that agrees with sign-off. The architecture's 0.83 mV
(combined, 300 samples) and 1.55 mV (binned) agree with the 1000-sample rows above.

## Tests

`tests/test_mismatch.py` and `tests/test_headroom.py` hold 42 cases and took 21.2 s of user and 1.1 s of
system CPU together on this machine, ngspice included.

- The coefficient file must exist, hold a positive finite A_VT for both devices and record 40 seeds and
  1000 samples per area. A missing file, broken JSON, a missing device, a string, a negative number, NaN or
  a boolean each fail `mismatch.load`.
- The pfet A_VT must equal the kit's `sw_mm_vth0` term within three standard errors, and the nfet A_VT must
  lie 1.0 to 1.2 times its term and equal the kit's formula averaged over the fitted areas within three
  standard errors. The binned nfet's `vth0_slope` must equal the combined term, its `voff_slope` must be 7 mV
  um, and the combined nfet must draw no `voff`.
- Short Monte Carlos, each a fixed count of samples: 80 samples of a 5/1 pair of each type within the 99 %
  band of the kit's figure, three seeds drawn with `.option seed` and with `setseed` equal sample for sample,
  80 samples of `m=4` at one finger's figure and of four fingers at half of it, and 40 binned samples whose
  offset is more than 1.3 times their threshold difference while the combined ratio is 1 within 1 %.
- Each of the six pair rows of `build/signoff/drystac/report.json`, read through `pelgrom.report_entry`, must
  name 40 samples and lie in the 99 % band of a 40-sample sigma around the prediction. A missing report fails.
- The headroom table is rebuilt from `build/gmid` in three ngspice processes. At X = 0.9 V the nfet follower's
  gate must lie above VDD - 0.1 V at every corner, the pfet diode must set X below 0.75 V, the pfet follower's
  gate must lie below VSS and the pfet pair's tail above VDD at every X and corner, the folded loop must keep
  0.1 V over VDSAT for M12, M6 and M9 with a pair drain window over 0.5 V, and M12 must leave saturation at
  X = 0.7 V but not at 0.8 V.
- The table VGS of the study's pfet diode finger and of the M6 driver finger must agree with an ngspice op run
  within 2 %. Missing tables, an ID/W beyond a table and an unknown corner each fail.

- `tests/test_ccii.py` holds the generated netlist to one kit device per finger with its junction terms and
  no `m` or `mult`, refuses a finger off the grid, below the kit's size or with no fingers, refuses a margin of
  99 mV at one corner while 100 mV passes, leaves diodes out of the rule, picks the least margin in either order,
  fails a missing or garbled netlist, an unknown corner and the kit `nokit`, and compares the predictions with
  sign-off's rows as the table above gives. It reads the targets from the locked rows and fails a missing or
  garbled limits file or a row without its bound, sizes the pair just over the offset that the folding sources
  and mirror give alone and refuses it just under, holds the driver area to the square of the alpha0 band,
  and refuses a supply target 0.1 uA under the prediction while 0.1 uA over passes.
- `tests/test_loop.py` holds the loop model to the hand figures of an RC section and a gm-C loop, the modal
  step to the integration, and the CCII's network to an ngspice `.ac` run; it fails a ringing record's settling
  time, a garbled record, a runaway loop, a gain that never falls, a missing device or figure, an unknown load,
  a negative route and a passive with no small-signal form. It compares the loop's bandwidth, overshoot and
  settling with sign-off's schematic rows at tt, ss and ff. The compensation search, on stand-in figures, takes
  the least C1 and then the R2 with the greater margin in either order, moves on when a figure lies just past its
  bound (12.31 % against 12.3 %, 134.89 MHz against 134.9 MHz, 50.01 ns against 50 ns), and refuses a range where
  nothing meets. Plates and segments the kit can't draw are refused, and bandwidth, overshoot and settling
  targets just past the built figures are refused while ones just inside pass.

- `tests/test_ports.py` holds Rx from the DC slope to the `.ac` figure within 5 % at every corner, our FFT
  to ngspice's Fourier THD within 10 % for both THD benches at every corner and to its own row from the record
  that sign-off's run left, and the hand figures of Cy and Cz to the port benches within 1.5 times. It adds the
  drains on Z in either order and fails a missing device, a missing or garbled figure and missing gm/ID tables.
- `tests/test_thd.py` feeds the FFT a synthetic sine with a 1 % third and a 0.1 % second harmonic and the
  reverse, a pure sine, a record with jittered sample times and a record that settles late, and fails a
  record shorter than one period (one of exactly one period passes), a gap it can't resample, times that do not
  increase, a missing, empty or garbled file and a flat record.

`make gmid`, which `make cells` runs first, writes `build/gmid/mismatch.json` (about 26 core-seconds), because
the CCII's offset prediction reads it.

## Not done

- The table is at 27 °C and 1.8 V only, so the crossings (ss at -40 °C, ff at 125 °C and 1.62 V) are not in it.
- The cascodes M3c and M4c, the mirror M3 and M4 and the bias devices M8, M15, M16 and M21 are not in the
  table, and the pair drain's actual level, set by pcas and M3c, is taken as 1.2 V in the direct runs.
- A_VT is one number per device type. The nfet's own geometry factor moves it by up to 9 % over the fitted
  sizes, which the sizing code does not yet apply.
