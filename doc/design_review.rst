Design review
=============

We keep one row for each finding of the design review of the architecture (R1 to R9, and T1 to T4 from its
review of the changed CCII), one for each case of the second review (1 to 4), one for each finding of the
reviews of the block assembly (B1 to B5), of the third CCII sizing (C1 to C3) and of the folded CCII (D1 and
D2), and one for each finding of our own runs (M1 onwards). The failing case is stated with the review's own
figures. The last column names the test or run here that covers the fix, or the part of the architecture that
will, with the pending row that stays open until then.

Severity takes one of three words. A ``blocking`` case keeps a binding row or sign-off from being met, an
``escape`` lets a broken design or a planted fault pass, and a ``budget`` case costs CI time.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Read directly, the study's chapter 6 drives X from an nfet follower M5. With its source at 0.9 V, body
       effect puts its gate at 1.57 to 1.77 V (10 to 60 uA, tt and ss), which leaves the device driving it in
       triode. A pfet diode M6 would need 0.93 to 1.23 V, more than the 0.9 V above X.
     - blocking
     - The followers are dropped. An nfet pair with a pfet mirror load drives the pfet M6 at X and M7 at Z,
       with an nfet M9 at X copied by M10 at Z. ``doc/ccii.md`` opens with a headroom table from our gm/ID
       tables at tt, ss and ff for X from 0.7 to 1.1 V, and the sizing refuses any device whose
       VDS - VDSAT is below 0.1 V at any corner.
     - The headroom table and the sizing test (architecture, section The CCII), not built yet. Open as
       ``project:sizing:gmid_tables`` and ``project:sizing:ccii``.
   * - R2
     - Of the single-CCII wirings that give the study's ω0 and K, only the Sallen-Key-like one gives
       Q = 0.707 with these values, and at that Q the -3 dB point is stationary in C4. A C4 bank from 1.5 to
       2.8 pF moves it only between 2.19 and 2.25 MHz, while the corners leave the untrimmed cutoff 23 % low
       at ss and 35 % high at ff. An open LSB moves the -3 dB point by less than 0.1 %.
     - blocking
     - C1 gets a half-size bank on the same code, so C4/C1 stays 2, Q stays 0.707 and the cutoff moves as
       1/C. The natural frequency is judged at the -90° phase crossing beside the -3 dB cutoff.
     - The sympy derivation, the ``lpf`` bench at every corner, and the trim code table check with its
       open-bit fault (architecture, section The filter), none built yet. Open as
       ``project:filter:sympy``, ``project:fault:trim_cap_open``, ``project:stretch:cutoff`` and
       ``project:stretch:natural_frequency``.
   * - R3
     - Sized at tt near 360 uA with a resistor-defined bias, the ff corner with low resistors raises the
       bias by 18 % for a (VDD - VGS)/R reference and by 38 % for a beta multiplier, so the supply row fails
       there. Rx and bandwidth are tightest at ss with high resistors.
     - blocking
     - The gm/ID tables are extracted at tt, ss and ff. Supply is sized at ff with low resistors, and Rx,
       beta0 and bandwidth at ss with high resistors.
     - The sizing report with each target at its worst corner, and the ``supply`` row at every corner, not
       built yet. Open as ``project:sizing:ccii`` and ``drystac:spec:supply``.
   * - R4
     - In a fresh CI checkout, ``make`` would fit the Verilog-A model and write the datasheet from
       ``report.json`` before sign-off has run, and ``signoff run`` empties its folder at the start.
     - blocking
     - ``make`` builds layouts, netlists and records, and later the LEF and symbol, from source only.
       ``make views`` runs after sign-off, reads ``report.json`` and ``spec/values.csv``, and simulates
       nothing.
     - The Makefile, which has no target that reads ``report.json``. A test that ``make views`` fails on a
       missing report comes with the views (architecture, section Views). Open as the four
       ``project:view:`` rows.
   * - R5
     - 20 minutes on 8 cores is up to 160 core-minutes, or 80 minutes on 2 cores. Sign-off also simulates
       the stretch rows, and every planted fault repeats DRC and LVS of every listed cell on a copy.
     - budget
     - All of CI, faults included, is held to 90 core-minutes and counted in ``doc/budget.md``. The
       configuration lists the cells the blocks use and one sweep of three sizes per primitive. Searches run
       in one ngspice process with ``alterparam``.
     - ``doc/budget.md`` and the time on two cores in each landing's closing note. Met so far: the first
       primitives took 14 s wall and 23 s CPU.
   * - R6
     - A ring cut down to a butted tap raises nothing in the kit's KLayout deck (diff and tap merge) or in
       Magic (butting taps are legal), LVS sees no change, and a check that holds the ring to its recorded
       spacing moves with the cut.
     - escape
     - ``PAIR_TO_RING_UM`` in ``drystac/pdk.py`` is a fixed matching rule of 0.54 um with its written
       reason, apart from any record, and the layout rule check holds every ring to it.
     - ``tests/test_pdk.py::test_pair_to_ring_keeps_twice_diff_space``, and in
       ``tests/test_layout_rules.py`` the spacing tests (0.535 um fails, the smallest of two found in
       either order, a butted ring fails). The ``ring_spacing`` fault, a pair ring butted to its end
       dummies, is caught by ``python -m drystac check`` in every ``signoff run``.
   * - R7
     - A beta multiplier whose start-up device never fires powers up dead, while every bench starts from
       ``.op``, which may find the live state by its own convergence path. In the dead state an ``idd_ua``
       near zero passes the 400 uA maximum.
     - escape
     - The ``startup`` bench ramps VDD from 0 V in 1 us and in 1 ms with every node at 0 V, and the locked
       ``startup`` row judges the settled supply current over its operating-point value. A planted fault
       removes the start-up device.
     - Not built yet. Open as ``drystac:spec:startup`` and ``project:fault:startup_removed``.
   * - R8
     - An ABAB row puts the centroids of A and B one finger pitch apart by construction, and odd-to-odd
       mirror ratios (1:1 of one unit, 1:3, 3:5) have no exact common centroid in one or two rows. A
       one-step tolerance fails these correct cells, a tolerance loosened to a pitch misses a real offset,
       and orientation is never compared.
     - blocking
     - The check derives the expected offset from the pattern (zero for ABBA and common-centroid cells, one
       pitch for ABAB) and holds the layout to it within one grid step, and partner groups to the offset
       between them. Finger orientation is compared. The mirror generator doubles the units of a ratio with
       no exact common centroid in its rows (both counts odd in one row, either odd in two) and records that.
     - In ``tests/test_layout_rules.py``, the centroid tests (one grid step off passes and two fail, in x
       and in y, ABAB expects one pitch and fails when judged as ABBA, the worst group found in either
       order, a hand centroid of an ABAB row), the orientation tests, and the mirror tests (a unit one and two
       grid steps off, an off-centre pattern drawn as written, unit counts against the ratio, orientation
       shares of unequal groups in both orders). ``tests/test_mirrors.py::test_centroids_of_the_drawn_channels``
       recomputes the centroids of 1:1 of one unit, 1:3, 3:5, 2:3, 3:2, 1:4 and 4:1 mirrors in one and two
       rows from the GDS, and ``test_doubling`` holds the doubling to its rule. The ``pair_off_centroid``
       and ``mirror_unit_swapped`` faults are caught in every ``signoff run``.
   * - R9
     - A row with samples and no corners runs at tt alone, so a mean offset that drifts from 1.5 mV at tt to
       3 mV at ff, with 3 mV at 3 sigma, passes CI while ff reaches 6 mV.
     - escape
     - The locked ``offset`` row runs its 40 samples at tt, ss and ff. ``make mc-full`` exits non-zero on a
       miss.
     - The ``offset`` row of ``signoff/drystac.limits.toml``, which names the three corners. Its bench and
       ``make mc-full`` are not built yet. Open as ``drystac:spec:offset`` and ``project:bench:mc_full``.
   * - T1
     - M9 takes its current from Vx, 123 uA at 0.9 V and 15.5 uA at 0.7 V, so a 10 mV step overshoots by
       66 % at 0.7 V (tt) and by 190 % at ss and -40 °C, while the rows stepped only at 0.9 V.
     - escape
     - The locked ``stability`` and ``settling`` rows step at Y = 0.7, 0.9 and 1.1 V. M9 and M10 are fixed
       sources on PBIAS, so the X stage's bias does not follow Vx, and the sizing chooses C1 and R2 over all
       three levels and three loads.
     - ``benches/step.sp`` on the schematic in every ``signoff run`` (worst overshoot 5.3, 1.1 and 10.8 % at
       tt, ss and ff), and the loop model's search and its comparison with the bench in
       ``tests/test_loop.py``. Open as ``drystac:spec:stability`` and ``drystac:spec:settling`` until the
       layout exists.
   * - T2
     - R5 alone gives 1.93 nA of the 2.27 nA rms output noise, so 60 dB of dynamic range needs 0.32 V peak
       at X. The study's stage stops near 1.05 V, and its filter reaches 52.9 dB at tt.
     - blocking
     - The X and input stages are sized for 0.58 to 1.22 V at ss, and THD is also measured at 0.65 Vpp.
       If the range cannot be reached, the row stays listed with its figure and this analysis.
     - The ``thd_wide`` row (0.65 Vpp around 1.0 V, 0.039 to 0.086 % at 27 °C) in every ``signoff run``,
       checked by our FFT in ``tests/test_ports.py``, and ``make distortion``, which states the X range by
       the bandwidth at its ends (100 MHz from 0.700 to 1.625 V at ss). The folded stage reaches 0.58 V at
       ss only with 12 MHz of bandwidth there. Open as ``project:stretch:dynamic_range``.
   * - T3
     - The passives put the cutoff 22.5 % low at ss and the CCII lowers it a further 9 %, so a bank floor of
       x0.77 reaches only -9.5 % at ss.
     - blocking
     - The sympy nominal includes the CCII's Cy and Rx and the banks' own parasitics, and the banks reach
       x0.65 of nominal.
     - Not built yet. Open as ``project:filter:sympy`` and ``project:stretch:cutoff``.
   * - T4
     - A resistor reference always starts, so its current ratio read 1.000 with the loop dead at
       X = 0.06 V, and a probe of M8 would void the run after extraction.
     - escape
     - The locked ``startup`` row reads the supply current, and the bench fails its measure unless
       abs(Vx - Vy) is under 5 mV at the end of each ramp. No inner device is probed.
     - ``benches/startup.sp`` on the schematic in every ``signoff run`` (1.0000 at tt, ss and ff), and the
       planted fault ``cascode_bias_open``, whose bias starts while X misses Y by 26 to 30 mV, caught by
       ``spec:startup``. Open as ``drystac:spec:startup`` until the layout exists.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An unstable follower loop passes every ``.ac`` row, because ``.ac`` cannot tell a right-half-plane
       pole pair from a stable one.
     - escape
     - The ``step`` bench, judged by the locked ``stability`` (overshoot at most 25 %) and ``settling`` (at
       most 50 ns) rows with 0.5 pF and with the filter's load at X.
     - Run ``ngspice -b tests/cases/review/follower_rhp.sp``. A stable and a right-half-plane pole pair at
       150 MHz with Q = 1 both give beta0 = 1.000 and a -3 dB point of 190.8 MHz (hand calculation
       1.272 × 150 MHz), while the step error of the unstable one grows from 5.4e3 V before 30 ns to
       6.5e9 V before 60 ns. The step bench is not built yet. Open as ``drystac:spec:stability`` and
       ``drystac:spec:settling``.
   * - 2
     - A trim capacitor left open in one bank passes a rule that asks each bit for half its step.
     - escape
     - Each bit must move f0 by 0.75 to 1.25 times its sympy step, and the open capacitor is planted once in
       the C1 bank and once in the C4 bank.
     - Hand calculation. A bit that scales f0 by r with both banks scales it by sqrt(r) with one bank stuck,
       so f0 moves by 1 - sqrt(r) instead of 1 - r, a fraction 1/(1 + sqrt(r)) of the step. That is below
       0.75 for every r above 1/9. The top bit (r = 0.713) gives 15.5 % against 28.7 %, a fraction of
       0.54. The check is not built yet. Open as ``project:fault:trim_cap_open``.
   * - 3
     - The dynamic range divided the input signal current by the output noise and read 6 dB high with
       K = 0.5.
     - escape
     - Both terms at the filter output, as the locked ``dynamic_range`` row now says.
     - Hand calculation. With K = 0.5, 4 uA rms at the input and 4 nA rms of output noise give 60 dB by the
       input reading and 20 log10(2 uA / 4 nA) = 54 dB at the output. Open as
       ``project:stretch:dynamic_range``.
   * - 4
     - The current gain is never judged over mismatch, and a pfet_01v8 16/1 mirror at 20 uA already has a
       ratio sigma of about 2 %.
     - escape
     - The locked ``alpha0`` row runs 40 samples at tt, ss and ff and judges mean ± 3 sigma against 0.97 to
       1.03. M6/M7 are sized to it.
     - Run ``NGSPICE_INPUT_DIR=$PDK_ROOT ngspice -b tests/cases/review/mirror_alpha_mc.sp`` (combined
       models, tt, seeds 1 to 40). The ratio is 1.004 with a sigma of 2.13 %, so mean ± 3 sigma spans
       0.940 to 1.068. The binned models give 0.998 and 1.99 %. Hand calculation: gm/ID of 9.74 /V times
       the 2.2 mV pair sigma of a 16/1 pfet gives 2.1 %. Open as ``drystac:spec:alpha0`` and
       ``project:sizing:ccii``.

For case 4 the sizing must reach a ratio sigma of 1 % or less. At the same gm/ID that needs four to five
times the gate area of a 16/1 device, and halving gm/ID halves the sigma at the cost of headroom (R1).

Later reviews
-------------

The reviews of the block assembly, of the third CCII sizing and of the folded CCII graded their findings high
or medium. Here a finding that would stop a correct block from passing is ``blocking`` and one that would let
a broken block or a planted fault through is an ``escape``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The floorplan named cells that the primitives cannot draw. The mirror ties every gate to its reference
       drain, so M6/M7 drawn as a mirror join X to the pair output, and M13/M14 (gate from M15) and M8 with
       M12 and M16 (one reference, two outputs) have no primitive.
     - blocking
     - A common-gate matched pair (a mirror whose gate is a port) and a multi-output mirror are built as
       primitives before the block, and the floorplan table names each group's cell and parameters.
     - The common-gate pair is built (``common_gate_*``, three sizes in every ``signoff run``), and
       ``tests/test_common_gate.py`` fails a copy with a drain strapped to its gate. The multi-output mirror is
       built (``mirror_multi_*``, three sizes and a planted fault). Open as ``project:layout:ccii``.
   * - B2
     - Once the layout exists, a patch to M7's sizing alone leaves alpha0 in its band, because sign-off
       simulates the extracted layout, and a patch that changes M7's unit count renames a cell that the
       configuration does not list, which ends sign-off in an error rather than a catch.
     - escape
     - The block schematic includes the netlists of the cells it places, a CCII fault rebuilds the block,
       its cells, schematic and layout together, and a test shows alpha0 leaving its band on the extracted
       copy.
     - Not built yet. Open as ``project:fault:m7_wide``.
   * - B3
     - Every primitive's body pin is on met1 while block wiring starts at met2, so n-wells float and the
       substrate rings never reach VSS. Separate n-wells closer than 1.27 um fail nwell.2a, and switches
       drawn in the filter's top cell would add channels that no record lists.
     - blocking
     - Every primitive pin, its body included, is a met2 shape at its edge, n-wells are 1.27 um apart or
       merged, and the transmission gate and inverter are primitives with records.
     - Pins are built: ``tests/test_pins.py`` holds every listed cell to labelled met2 pins on its edge, and the
       met3 shielded route, whose ends sit over its met2 shield plane, stays listed there as an expected failure.
       ``tests/test_rings.py`` and the ring statement fail a body pin that does not reach its ring, and the planted
       fault ``pin_via_dropped`` (every stub drawn without its vias) is caught by the ring statement. The n-well
       spacing between cells, the transmission gate and the inverter are not built yet. Open as
       ``project:layout:ccii`` and ``project:layout:lpf``.
   * - B4
     - A rule that every matched net's extracted capacitance agrees within 10 % fails a correct CCII, because
       X carries the shield and the Miller network and Y does not, and only the pair output goes on to M6/M7.
     - blocking
     - Only the segments drawn as mirror images are held to mirror geometry by the layout rule check, and
       whole-net effects are judged by the offset and alpha0 rows. No capacitance is added to balance a net.
     - Not built yet. Open as ``project:layout:ccii``.
   * - B5
     - Filter tracks on met3 and met4 over the CCII short to its rails, other met3 within 1.2 um of a MIM
       plate fails capm.2b (capm.11 in Magic), met4 over a bank couples unequally to its bits, and a met3
       shielded route inside the CCII needs a met2 plane where met2 is taken.
     - blocking
     - Every placed cell blocks met1 to met4, filter wiring runs in channels with the bit nets entering each
       bank on equal stubs, no other net crosses a MIM array, and X and Z run in a corridor with met2 and met4
       planes.
     - Not built yet. The MIM arrays keep their own top-plate met3 1.34 um from every capm
       (``doc/mim_array.md``). Open as ``project:layout:ccii``, ``project:layout:lpf`` and
       ``project:primitive:shielded_route``.
   * - C1
     - The third sizing stops working at ff, 125 °C and 1.62 V with Y = 1.1 V (beta0 1.136, 20.8 MHz,
       settling 103.5 ns with the filter load), because the pair's drains sit at 0.50 V and M1 is in triode.
       The study had stepped the crossings only at Y = 0.9 V.
     - blocking
     - ``make crossings`` runs every Y level of every row. The fourth sizing folds the pair so that this
       crossing holds, and a crossing that a block misses is listed with its figures.
     - Not built yet. Open as ``project:crossings:ccii`` and ``project:sizing:ccii``.
   * - C2
     - The X range was read from the last crossing of the 5 mV band and missed a region in the middle. X
       follows Y only up to 1.28, 1.30 and 1.27 V at tt, ss and ff, and 1.07 V at the hot low-supply
       crossing, not 1.43 V.
     - escape
     - The range is measured outward from the bias point to the first crossing on each side, and the dynamic
       range row is listed with this analysis unless the input stage is widened.
     - Not built yet. Open as ``project:stretch:dynamic_range``.
   * - C3
     - The Miller capacitor fault as planned opened only the top-plate route, so the copy fails LVS and its
       extracted netlist holds a node joined only to capacitors, whose operating point does not converge.
     - escape
     - The patch removes the MIM instance from the layout and the capacitor from the schematic, so LVS passes
       on the copy and ``spec:stability`` and ``spec:settling`` catch the ringing.
     - Not built yet. Open as ``project:fault:compensation_open``.
   * - D1
     - The filter's swing around 0.9 V runs into the tail's triode region. At Y = 0.58 V the tail current
       falls from 42.8 to 10.5 uA at ss, the bandwidth to 17.4 MHz, and the filter's output THD at 500 kHz
       reaches 1.05 % at ss.
     - blocking
     - The filter's signal ground is 1.0 V, the X range is stated by the bandwidth at its ends, and the
       project's THD row at 0.65 Vpp is centred on 1.0 V. Its 1.49 % at ss and -40 °C around 0.9 V is a
       listed crossing miss.
     - ``make distortion`` (``doc/ccii.md``, Distortion at 0.65 Vpp): the tail leaves saturation at
       0.725 to 0.745 V, and 0.65 Vpp around 0.9 V gives 1.68 % at ss and -40 °C against 0.146 % around
       1.0 V. The ``thd_wide`` row holds the 1.0 V centre in every ``signoff run``. Open as
       ``project:crossings:ccii``, ``project:crossings:lpf`` and ``project:stretch:dynamic_range``.
   * - D2
     - The block's mirror-image segments named the third sizing's nets. In the folded cell the pair drains go
       to the folding sources and cascodes, so a check of the named segment would fail a correct CCII.
     - blocking
     - The segments are f1 and f2 from the pair to the M13/M14 and M3c/M4c pins, and n1 and out from
       M3c/M4c to the M3/M4 pins, leaving out the branch of out to M6/M7 and C1.
     - Not built yet. Open as ``project:layout:ccii``.

Findings during the build
-------------------------

These come from our own runs while a primitive was built, not from a review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Equal top-plate stubs do not hold a MIM array's ratio. On the first drawing of the bank
       ``BASEx20_B0x1_B1x2_B2x4_B3x8`` the one-unit B0 read 18.6 % above the base per unit at tt, because
       every bus ran the full height of the array beside the others. With the shortest stubs instead of equal
       ones the largest error is 0.3 points smaller, because a full-length stub crosses foreign trunks.
     - escape
     - Buses span only their capacitor's channels, trunks and buses are 1 um apart, pairs are filled from the
       centre row outwards with the smallest capacitor first, and the trunks of a channel are spread over its
       tracks. The largest error is now 4.3 % (B0) at tt. The rest is shared trunk and bus, which no
       placement of whole units scales, so the filter's nominal and trim steps must carry it (T3). The equal
       stubs stay, because the layout rule check holds them and they help the larger bits.
     - The ``mim_*_error`` rows of every ``signoff run``, and ``make mim-compare``
       (``tests/cases/mim_usual/compare.py``), which prints both routings at tt, ss and ff. Figures in
       ``doc/mim_array.md``.
   * - M2
     - The pair and single-device netlists wrote ``m=N`` on the kit's fets without ``mult``. The kit's
       mismatch terms divide by sqrt(l w mult) and ignore ``m``, so a schematic Monte Carlo saw one finger's
       mismatch: an nfet_01v8 5/1 at tt_mm over 30 seeds gave a Vth sigma of 1.29 mV with ``m=6`` and with
       ``m=1``, and 0.53 mV with ``mult=6 m=6``.
     - escape
     - Every netlist of ours writes one kit device per finger, as the mirrors already did, and none carries
       ``m`` or ``mult``.
     - ``tests/test_pair_balance.py`` (one device per finger for every pair style at two sizes),
       ``tests/test_drawn.py`` (the extracted fingers of every pair and single device against the schematic's),
       and the schematic against extracted offset sigma of ``tests/test_pair_bench.py``.
   * - M3
     - The matched nets of the centroid and ABBA pairs did not see the same wiring. The extracted wire
       capacitance of DA and DB differed by 25 to 42 % in the centroid cells and 28 to 70 % in the ABBA cells,
       and that of GA and GB by 34 to 54 % and 6 to 34 % (the difference over the mean of the two).
     - blocking
     - The centroid pair turns onto itself through 180 degrees with A and B exchanged, and every ABBA and ABAB
       rail and gate bar runs the whole matched row. The ABBA drains stay 15 to 21 % apart, because DA owns both
       ends of its diffusion and faces the end dummies. The README says so.
     - ``tests/test_pair_balance.py`` (the metal of A and B in every listed pair from the GDS) and the pair
       benches' imbalance rows of every ``signoff run``.
   * - M4
     - The Miller estimate gm1 / (2 pi C1) put the follower's bandwidth at 70 MHz where the bench read
       173.5 MHz, so it could not choose C1. A first loop model with the gate's two capacitances alone read
       100.7 MHz, its pair output 21 % low at 100 MHz.
     - blocking
     - The loop model takes every device's charge matrix, junctions and overlaps from the operating point and
       holds R2, which sets the crossover with gm1 R2 near 1. The sizing chooses C1 and R2 with it.
     - ``tests/test_loop.py``: hand figures of an RC and a gm-C loop, an ngspice ``.ac`` run of the CCII
       within 3 %, and the bench's bandwidth, overshoot and settling at tt, ss and ff.
   * - M5
     - The start-up bench with transient steps of up to 1 us left the copy with the 1 us ramp at X = 2.69 V,
       above VDD, with 5 mA flowing back into the supply, while steps of at most 10 ns settle it at 0.900 V
       in 2 us. The row would have failed a block that starts.
     - blocking
     - Each ramp has a transient of its own, 60 us with steps of at most 10 ns for the fast ramp and 1.1 ms
       with steps of at most 200 ns for the slow one.
     - ``benches/startup.sp`` in every ``signoff run`` (1.0000 at tt, ss and ff), and the planted fault
       ``cascode_bias_open`` for the other sense.
   * - M6
     - The CCII's cell table called five listed cells fit for groups whose counts or sources differ.
     - escape
     - Their State says how each differs.
     - No test yet. The block's LVS will, under ``project:layout:ccii``.
   * - M7
     - The routes joined A and B in one metal under an empty netlist, so their LVS and extraction failed.
     - escape
     - A metal-resistor marker makes one kit resistor from A to B.
     - ``tests/test_shielded_route.py``; sign-off's lvs and pex.
