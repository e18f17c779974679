Design review
=============

This file keeps every failing case found in a design review of the CCCDTA and
its primitives, with its severity, the fix or the reason there is none, and the
test or run that covers it. It grows with every later review, and work that
changes the architecture gets a review before it lands. Where the covering work
belongs to a later issue, the row says "not built yet" and names that issue by
its title.

Design review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Candidate A (PMOS common gate, NMOS then PMOS mirror on each ``p``
       path) at tt 27 C and tt 125 C, IB1 = 20 uA, ``z`` into 1 kOhm at
       0.9 V. With mirrors sized for matching (NMOS 12/3, PMOS 36/3), bw_p is
       26 MHz against 94 MHz for bw_n. A 16/2 into 32/2 chain reaches 50.6 MHz
       at 27 C but only 44.5 MHz at 125 C. At a mirror sigma of 1.07% to
       1.26%, four 20 uA paths give 1.25 uA to 1.76 uA of offset at three
       sigma, and unequal drain voltages add a systematic -0.77 uA.
     - high
     - The topology is chosen by a study at schematic level, over all corners
       and the 40-sample Monte Carlo, before any layout. It sets candidate A
       against candidate B (at most one mirror per signal path), keeps a
       budget per device (area, gm/Id, offset share, node pole) from the
       kit's mismatch constants and equalises mirror drain voltages. The
       chosen candidate must show bw_p and bw_n of at least 55 MHz at
       tt 125 C and a three sigma offset of at most 1.2 uA.
     - *CCCDTA topology study*, attempts 2, 3 and 5 to 8, and the study run of the netlist of record of 2026-12-24 (``study/cccdta_study.py`` on ``designs/cccdta/devices.toml`` at the seven corners and ss -40 C, with the 40-sample Monte Carlo at tt 27 C, tt -40 C and ss -40 C), whose tables are *CCCDTA figures of the netlist of record*. bw_n is 62.9 MHz and bw_p
       293 MHz at tt 125 C. The 1.2 uA target of the three sigma offset is
       missed at -40 C (1.29 uA chained in the Monte Carlo, see the study). The rows' schematic items pass at every corner and with
       the Monte Carlo in ``signoff run signoff/cccdta.toml`` on commit 91b09b7.
   * - D2
     - The headroom study at tt 125 C. The common-gate device has a Vsd of
       0.111 V against a Vdsat of 0.119 V, so it is in triode, although a
       margin of 0.15 V had been assumed everywhere.
     - medium
     - The 0.15 V claim is withdrawn. The topology study prints Vds minus
       Vdsat for every device at every corner and requires at least 50 mV.
     - The margin column of the study run of the netlist of record of 2026-12-24 (``study/cccdta_study.py`` on ``designs/cccdta/devices.toml`` at the seven corners and ss -40 C, with the 40-sample Monte Carlo at tt 27 C, tt -40 C and ss -40 C), whose tables are *CCCDTA figures of the netlist of record*. The least margin is 76 mV (M11, sf 27 C).
   * - D3
     - The ``dc`` bench at any corner, In = +10 uA, ``p`` open. The chord
       gain (Iz(I) - Iz(0)) / I gives alpha_n near -1.0 and lin_err_pct near
       200% on a correct circuit, while the locked row expects +1.
     - high
     - alpha_n is taken as -(Iz(In) - Iz(0)) / In, and lin_err_pct takes the
       ``n`` side the same way. A unit test feeds the figure code a worked
       case of each sign.
     - The ``dc`` bench, and ``test_gains_of_each_sign_by_hand`` in
       ``python/tests/test_benches.py``, which reads alpha_n = -1.02 and a
       linearity of 202% from a stand-in of the wrong sign.
   * - D4
     - The planted M22/M23 fault that swaps ``z`` and ``vref`` in the
       ``.subckt`` line, with ``fails = "lvs"``. Netgen reports "Circuits
       match uniquely" for two netlists that differ only in port order, and
       the extracted netlist inherits the schematic's order, so the fault is
       missed and the faults check fails.
     - high
     - Every ``[[cell]]`` lists its ``ports`` in order, which makes LVS check
       the port order. The ``.subckt`` swap then fails ``lvs``, and a second
       fault entry that swaps the gate nets on the two instance lines also
       fails ``lvs``.
     - ``ports`` in the ``[[cell]]`` of ``signoff/cccdta.toml`` and its two
       fault entries, in ``signoff run signoff/cccdta.toml`` on the commit of
       "CCCDTA layout from primitives: DRC, LVS, extraction and
       re-simulation" (2026-12-24). There ``m22_m23_ports_swapped`` is caught
       by ``lvs`` (the port order check reads the swapped ``.subckt`` line),
       and ``m22_m23_gates_swapped`` by ``lvs`` (M22 and M23 wired differently
       in the layout). Before the layout, the ``.subckt`` swap was caught by
       ``gm/schematic`` on commit 91b09b7 (*CCCDTA benches*).
   * - D5
     - ``HOME=$(mktemp -d) bash .ci/run`` stops at the first cargo call.
       cargo and rustc are rustup proxies whose toolchains sit in the root
       user's rustup home, so rustup finds no default, and no toolchain can
       be downloaded in CI. The xschem rc file also sits in the root user's
       home.
     - high
     - ``.ci/run`` points RUSTUP_HOME at the installed rustup home, keeps
       CARGO_HOME inside the build folder, pins the installed toolchain in
       ``rust-toolchain.toml`` and calls xschem with the kit's ``--rcfile``.
     - ``.ci/run`` of "Primitives I: transistor with fingers and guard rings,
       signed off in CI", run as ``HOME=$(mktemp -d) bash .ci/run`` with
       ``CI=true`` on a clean clone of that issue's commit. It passed, with
       stage times of 3 s (install), 24 s (``make test``) and 6 s
       (``make signoff``) on an 8-core machine.
   * - D6
     - Writing the netlist of record for candidate A. Its ``z`` paths need
       twelve devices where the paper gives eight numbers, and the M17 fault
       was named "spec:alpha_n or spec:alpha_p", which no single
       ``[[fault]]`` entry can express.
     - medium
     - The topology study ends with a full device map (number, type, size,
       role and path). New devices are numbered from M26 upward, unused
       numbers are noted in the netlist, and M17 stays the output of an
       ``n``-path mirror, so its fault fails ``spec:alpha_n`` alone.
     - The device map in *CCCDTA circuit* and the unused-number lines of
       ``designs/cccdta/cccdta.spice``. M17 is the ``n`` mirror's output. The
       M17 fault ``m17_w_halved`` is caught by ``alpha_n/schematic`` alone in
       ``signoff run signoff/cccdta.toml`` on commit 91b09b7.
   * - D7
     - A ``[[fault]]`` with ``build = "make"`` applied its patch and then ran
       a whole block sign-off, which planted the faults again. One level
       alone costs about 90 minutes, and ``.ci/run`` ran the block two or
       three times.
     - high
     - The Makefile targets are split so that no fault build and no test
       target runs a sign-off.
     - The Makefile of "Primitives I: transistor with fingers and guard rings,
       signed off in CI". ``make views`` builds views only and is the build of
       every fault, ``make signoff`` runs ``signoff run`` once per
       configuration, and ``make test`` runs no sign-off. The stage times
       printed by ``.ci/run`` show any repeat.
   * - D8
     - alpha_p is met and its pending row dropped, then falls to 0.93 after a
       change. A locked ``cccdta:*`` lets the project list
       ``cccdta:spec:alpha_p`` again, and CI lets the change land. The rule
       that allowed only ``tool:`` rows to be added also blocked the
       ``ROW/schematic``, ``drc`` and ``lvs`` rows that the first bench and
       the layout need.
     - high
     - The locked list names every check and row, ``ROW/schematic``
       included, with no wildcard on a configuration. The project drops and
       narrows rows, and met rows are removed from the locked list at each
       review.
     - The locked pending list, copied from the lock in "Primitives I:
       transistor with fingers and guard rings, signed off in CI", and
       ``signoff run``, which compares the lock in every run.
   * - D9
     - A mirror L changed by exactly 1% passes LVS (0.1515 um against
       0.15 um). Contacted fingers sit 0.28 um apart, wider than the 0.21 um
       poly spacing rule, so cutting the generator's poly spacing may move no
       shape at all.
     - high
     - The L patch uses the smallest 5 nm step above 1% (10 nm at
       L = 0.5 um). The poly patch cuts a gap that is drawn at its minimum,
       and its test confirms that the patched GDS differs from the clean one.
     - On the primitives: the ``[[fault]]`` entries of
       ``signoff/prims.toml`` in ``signoff run signoff/prims.toml`` on the
       commit of "Primitives II: matched mirror, differential pair and device
       array, with the geometry test and the layout check", where the poly
       spacing cut to 0.205 um failed ``drc`` and the second device's gates
       drawn at 0.155 um against 0.15 um failed ``lvs``. The test
       ``test_poly_spacing_cut_moves_the_pairs_arrays_and_block`` builds the
       patched copy and finds the GDS of the six pairs and arrays and of the
       block changed, and of no other cell. On the block, the fault ``block_mirror_l`` draws
       the n-side mirror M16/M17 at L = 1.87 um against 1.85 um (20 nm, the
       smallest 5 nm step above 1% at that length) and is caught by ``lvs``
       in ``signoff run signoff/cccdta.toml`` on the commit of "CCCDTA layout
       from primitives: DRC, LVS, extraction and re-simulation"
       (2026-12-24).
   * - D10
     - tt -40 C with IB2 taken from an NMOS mirror, as the bias block will
       supply it. The tail sits at 0.10 V to 0.20 V, where a real mirror
       output delivers 7% to 26% less than 20 uA, so gm and the biquad's
       omega_0 come out wrong. The benches' ideal tail sink hides this.
     - medium
     - Each bias pin feeds a diode-connected device inside the block, the
       tail mirror included, so the pin keeps its compliance. The topology
       study fixes the direction of each pin, and the bias block's testbench
       drives the CCCDTA through its real mirrors.
     - The port table in *CCCDTA circuit*: IB1 and IB2 flow into the pins,
       into the NMOS diodes M7 and M32, which hold the pins at 0.73 V to
       0.77 V and 0.60 V to 0.69 V. The bias block's testbench comes with the
       bias block of the next release.
   * - D11
     - The requirements keep the review table under ``doc/``, and the
       architecture had only a ``docs/`` folder.
     - low
     - The project uses ``doc/``, and this file carries the table with the
       test or run that covers each row.
     - This file.

The same review had three smaller findings that need no row. Magic's full rules
do flag a cell with no tap at all (nwell.4, LU.2, LU.3), but a single tap within
reach satisfies them, so our layout check still looks for a closed guard ring,
which no rule requires. ``signoff`` empties ``build/signoff/NAME/`` at every
run, so the datasheet generator copies what it needs out of a run before the
next one starts. The device rows are estimated at about 1450 um2, so the
1500 um2 area stretch row is unlikely to be met, and it stays a printed stretch
row.

Second review of the plan
-------------------------

Two further cases came from a second review of the plan. Both concern how our
users connect and simulate the block.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The outputs are tested only with ``z`` and ``x`` held near ``vref``
       (0.9 V), but in candidate B the inputs sit far lower, because NMOS
       common-gate devices with gates near 1.1 V put ``p`` and ``n`` near
       0.3 V to 0.5 V. Users tile current-mode blocks, so the ``z`` of one
       block may drive the ``p`` of the next. The output devices on ``z``
       (the M3 and M6 drains in B) are then left with nearly no Vds, cannot
       carry their current, and alpha_p collapses. With ``x`` wired to ``p``,
       M23 keeps only about 0.2 V of Vds. Every bench that holds ``z`` and
       ``x`` near 0.9 V would still pass.
     - high
     - The topology study and the benches repeat gain, gm, offset and
       headroom with ``z``, and then ``x``, driving the ``p`` and ``n`` of a
       second block, and a candidate that misses the limits there is
       rejected. The port table states the input voltages.
     - The chained runs of the study (*CCCDTA topology study*), the port table,
       and the rows ``chain_alpha_p``, ``chain_alpha_n``, ``chain_offset``
       and ``chain_gm`` in ``signoff run signoff/cccdta.toml`` on commit 91b09b7 (2026-12-24, *CCCDTA benches*).
   * - R2
     - The SPICE view that the block's Rust description writes
       (``build/spice/cccdta.spice``) is compared with nothing. LVS compares
       the GDS with the netlist of record, and the benches simulate the record
       or the extraction. A Rust device list that swaps the gate nets of M22
       and M23, or emits the ``.subckt`` ports in another order, passes every
       check, while a user who simulates that view sees the sign of gm flip.
     - high
     - ``make test`` compares the emitted ``cccdta`` SPICE view with the
       netlist of record in Netgen, device sizes included, and compares the
       two ``.subckt`` port lists in order.
     - The block's view test in ``make test`` (*stitchcells*, section
       "Commands"). Its planted copies of the view with one M22 and one M23
       gate swapped, and with the ports in another order, fail.

Review of the amended plan
--------------------------

A second review rebuilt candidate C from the plan's study and held it against the offset, the area
and the chained cases. Its rows are those of the plan's review record.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M3
     - Candidate C as first sized, tt -40 C, ``z`` at the quiescent input
       voltage of an identical block (1.14 V) instead of 0.9 V. The
       systematic offset moves about -1.3 uA per volt of ``z`` through the
       uncascoded PMOS outputs, and |Iz0| + 3 sigma reaches 1.64 uA against
       1.5 uA, while 0.9 V gives 1.30 uA.
     - high
     - The study holds ``z`` at the next block's input voltage too, and the
       outputs at ``z`` are cascoded.
     - The rows ``chain_offset`` (-1.109 uA at three sigma, tt 27 C) and
       ``chain_offset_corners`` in ``signoff run signoff/cccdta.toml`` on commit 91b09b7 (2026-12-24, *CCCDTA benches*), and the study's chained runs.
   * - M4
     - The same sizing reaches 1.1 uA to 1.3 uA at three sigma with
       3994 um2 of gate area, several times what the 3000 um2 area row
       allows.
     - high
     - Area is allocated in proportion to each device's mismatch
       coefficient, paths that carry no signal run at the least bias, and
       the layout area is estimated from our own primitives before sizes are
       chosen.
     - ``stitchcells estimate designs/cccdta/floorplan.toml``: 2734 um2 for
       828 um2 of gate area, and *CCCDTA topology study*, attempts 5 and 6.
   * - V1
     - The offset target fails chained at -40 C even after reallocation: the
       budget sigma grows by 1.156 from 27 C and the chained mean is
       -0.37 uA, so |mean| + 3 sigma is 1.76 uA to 1.86 uA chained.
     - high
     - Cascode the outputs at ``z`` and the mirror's diode side, run the
       ``n`` mirror at the least current and gm/Id its headroom allows, and
       budget |mean| + 3 sigma at the worst corner, chained.
     - the study run of the netlist of record of 2026-12-24 (``study/cccdta_study.py`` on ``designs/cccdta/devices.toml`` at the seven corners and ss -40 C, with the 40-sample Monte Carlo at tt 27 C, tt -40 C and ss -40 C), whose tables are *CCCDTA figures of the netlist of record*. The chained mean is -0.05 uA at tt -40 C. The
       1.2 uA target is not met at -40 C at the area that fits (budget
       1.27 uA chained), which *CCCDTA topology study* records with its three
       attempts.
   * - V2
     - With the drift left, the chained row needs a sigma of 0.325 uA at
       27 C, about 7800 um2 of gate area, and even the failing allocations
       came to 2040 um2 to 2550 um2 of gate area.
     - high
     - The structural changes of V1 first, then an area estimate with
       dummies, wells, taps, rings and routing.
     - The estimate in *CCCDTA circuit*: dummies 175 um2, shared and own
       rings, 30% routing and the outer ring counted.
   * - V3
     - gm judged with ``z`` driving a current input: Vz sits 0.1 V to 0.25 V
       above ``vref``, gm falls below 0.1 mS and |Ix| grows to 14 uA to
       20 uA, so every candidate fails.
     - medium
     - The ``z`` chain judges alpha, offset and headroom with ``x`` at
       ``vref``, the ``x`` chain judges gm with ``z`` through 1 kOhm to
       ``vref``, and the port table states the valid range of Vz.
     - The row ``chain_gm`` (``x`` at a second block's ``p``, ``z`` through
       1 kOhm to ``vref``) and the ``chain`` bench with ``x`` at ``vref``, in
       ``signoff run signoff/cccdta.toml`` on commit 91b09b7 (2026-12-24, *CCCDTA benches*), and the port table's range of Vz.
   * - V4
     - C's folding sinks run 75 mV to 95 mV beyond Vdsat and lose 1.5% to
       1.7% of gain, and the ``n`` mirror ratio has a sigma of 0.85%, so
       alpha_n is 0.974 chained at tt -40 C and 0.949 at minus three sigma.
     - medium
     - Recover the gain in the sinks or the cascodes, aim for alpha of at
       least 0.98 at every corner, and judge alpha over the Monte Carlo with
       the chained load at -40 C.
     - The rows ``chain_alpha_p_cold`` and ``chain_alpha_n_cold`` over 40
       mismatch samples at tt -40 C in ``signoff run signoff/cccdta.toml`` on commit 91b09b7 (2026-12-24, *CCCDTA benches*): alpha_n reads 0.964 at minus
       three sigma.

Review of the netlist of record
-------------------------------

A review of the chosen circuit read only the specification, the plan and the circuit (its
description and netlist of record), and tested it with decks of its own, which are kept in
``study/review/`` with their figures. It found no fault at the specification's own bench point
and no start-up fault (supply ramps of 100 ns to 10 us at tt 27 C, ss -40 C, sf -40 C and ff 125 C).
Its four cases concern use away from that point.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-C1
     - The transconductor's output offset. With ``z`` and ``x`` at ``vref``, Ix
       is -0.82 uA at tt 27 C, -1.10 uA at tt -40 C and -1.31 uA at sf -40 C,
       and |mean| + 3 sigma over 40 mismatch samples is 2.14 uA at 27 C. The
       pair sees 0.32 V and 0.66 V of Vds, because ``od`` sits at 0.555 V and
       ``x`` at 0.9 V.
     - high
     - None in this issue, because no specification row bounds Ix at zero
       input. A pair of 40/1 with a load of 8/1 halved the systematic part
       (-0.46 uA at tt 27 C) but raised the R-C4 peaking from 1.9 dB to
       2.3 dB, and PMOS cascodes on the load changed it by 0.03 uA. The port
       table states the offset.
     - ``study/review/offset.sp`` and ``mc.sh``, run outside CI, and the row
       ``tests:x_offset`` in the pending list.
   * - R-C2
     - IB1 away from 20 uA. The ``n`` folding cascode M11 leaves saturation
       above about 30 uA (Vds - Vdsat 0.017 V at 30 uA, -0.082 V at 40 uA,
       tt 27 C), and alpha_n falls to 0.958 at 40 uA (0.929 at sf). Below
       about 12 uA the class-A input clips at +10 uA. A supply of 1.62 V,
       which the specification does not name, gives alpha_n of 0.944 at
       sf 27 C.
     - high
     - None in this issue. The headroom of the ``n`` path is set by the
       mirror's Vsg, and a low-Vt mirror (which the library does not draw)
       held alpha_n at 0.979 up to 60 uA but took bw_n to 50.1 MHz at
       tt 125 C. The port table states the IB1 range.
     - ``study/review/ib1sweep.sp`` and ``supply.sp``, run outside CI, and the
       row ``tests:ib1_range`` in the pending list.
   * - R-C3
     - The stretch row of 1% linearity over +-20 uA. The folding cascode
       carries IB1 - Ip, so at IB1 = 20 uA the chord at +20 uA is 0.971 and
       Iz clips at 19.8 uA for +25 uA.
     - medium
     - None. The row is a stretch row, printed and never gating, and the plan
       expected it to stay unmet at alpha near 0.98.
     - The ``linear_range`` stretch row, missed on the schematic at 3.33% in
       ``signoff run signoff/cccdta.toml`` on commit 91b09b7 (2026-12-24, *CCCDTA benches*).
   * - R-C4
     - A one-block low-pass (``p`` driven, ``z`` on a capacitor to ``vref``,
       ``x`` into ``n``) peaks 1.9 dB with 1 pF, 9.0 dB with 0.5 pF, and
       oscillates at 56 MHz with no capacitor at ``z``. 1.5 pF is needed at
       gm = 0.2 mS for a flat response.
     - high
     - The loop's second poles are the ``n`` mirror (76 MHz at tt 27 C) and
       ``od`` (217 MHz), both held by the offset and area budgets. The port
       table states the least capacitance at ``z`` for such a loop.
     - ``study/review/loop.sp`` and ``loop_tran.sp``, run outside CI, and the
       row ``tests:loop_peaking`` in the pending list.

Review of the primitives
------------------------

A review of the first primitives drew 200 bare transistors at random (seed 20261224, W 0.42 to 7 um,
L 0.15 to 4 um, 1 to 16 fingers, body tie on, no ring) and ran them through
``signoff run --only drc,lvs``. Both of its cases concern a primitive drawn on its own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A transistor drawn alone is not DRC-clean. LVS passed all 199
       distinct cells and DRC passed 120. A pfet with a finger under
       0.48 um had an n-well under the 0.84 um of nwell.1 (15 cells,
       0.78 um at W = 0.42 um), and strips past about 15 um failed LU.2
       (39 nfet cells) and LU.3 (28 pfet cells). The sweep held every
       transistor inside a ring, so no signed-off cell showed it.
     - high
     - The n-well is grown to at least 0.84 um. A strip that one tie
       cannot reach gets a tie at its right end, and a longer device is
       split into strips with a tie between each pair, all joined on
       metal 2. The sweep adds bare transistors at the minimum sizes,
       each side of the 0.48 um finger, past 15 um and 30 um, and exactly
       at the reach of one tie and of two.
     - ``signoff run signoff/prims.toml`` on the commit of "Repair: the
       transistor drawn alone, the lone rings, repeatable GDS and a LEF
       that OpenROAD reads", which passed DRC and LVS of all 25 cells. A
       copy with the reach set 5 nm longer failed LU.2 and LU.3 at both
       reach cells, and one without the grown n-well failed nwell.1 at
       W = 0.42 and 0.475 um, each run once outside CI. Two draws of 200
       bare transistors over the review's ranges (seeds 31 and 32) passed
       DRC and LVS of all 200 cells each, and a draw of 100 ringed ones
       passed all 100, as a score outside CI. The tie
       logic is held by ``tests/ties.rs``.
   * - P1
     - The layout check counted any closed band of tap as a channel's ring.
       A pfet mirror with its n-tap ring removed passed, because the outer
       p-tap ring on ``vss`` still enclosed it, though that ring does not
       tie the pfet's n-well.
     - medium
     - A channel under n implant must be enclosed by tap under p implant,
       and one under p implant by tap under n implant.
     - ``pfet_without_its_n_tap_ring_fails_inside_its_p_tap_ring`` in
       ``tests/check.rs``, which fails eight channels of
       ``mirror_pfet_w420_l150_f2_1to2_cc`` once its n-tap is removed.
   * - M2
     - ``signoff`` fails LVS of ``ring_ptap_2000x2000`` and
       ``ring_ntap_2000x2000`` with "the schematic holds no device", so the
       sweep could never reach SIGNOFF PASS while lone rings were sweep
       cells.
     - low
     - The lone rings left the signed-off sweep, and their ``tool:`` rows
       left the pending list. Every ring is signed off around the
       transistor that it encloses.
     - The ``_ring`` cells of the same run, which hold the transistor
       without ties of its own inside its ring, and the test
       ``ring_alone_is_one_net``, which reads back each kind of ring around
       a 2 um box and around the smallest box as one net.

Review of the layout
--------------------

A helper that read only the specification, the plan and the description of
the layout hunted faults in the drawn block on 2026-12-24 and stopped at five,
with decks and scripts kept in ``study/review_layout``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The LEF offered every piece of a port's metal and left gaps, so a
       router found 23 free met3 tracks over the block. A user's met3 wire
       there, driven by a 25 MHz clock, moved Iz by -8.05 to +7.99 uA through
       1.49 fF to m16d, 1.13 fF to md and 0.44 fF to z.
     - high
     - Every port ends on a metal 5 trunk, the LEF offers only those, and it
       obstructs the whole outline below metal 5.
     - The ``lef`` item of ``signoff run signoff/cccdta.toml`` and the test
       ``a_port_takes_a_trunk_even_under_one_span``.
   * - L2
     - Shorted end dummies sit on signal nets (fp, fn, od, x). With their
       gates moved to the rails in the extracted netlist, bw_n at tt 125 C
       rose from 56.25 MHz to 59.19 MHz.
     - medium
     - None yet. A dummy with its gate on a rail is a device that LVS keeps,
       so the netlist of record would have to hold it. bw_n keeps 10% of
       margin at the worst crossing.
     - The crossings report (55.31 MHz at fs 125 C).
   * - L3
     - The offset at tt -40 C reads 1.406 uA at three sigma over 40 samples
       standalone and 1.391 uA chained, and the bias order ``CAABBAABBD``
       put the centroids of M1 and M4 7.26 um apart.
     - medium
     - The bias is placed ``CAABBBBAAD``, with one centroid. The offset at
       -40 C is reported, and it stays above the 1.2 uA target.
     - ``matched_devices_share_a_centroid`` in ``src/blocks/cccdta.rs``.
   * - L4
     - The pair, the tail mirror and the load were placed ``AB``, neither
       common-centroid nor interdigitated, with centroids 1.28 um to 2.56 um
       apart.
     - medium
     - All three are placed ``ABBA``. The load is split into two fingers of
       2/1 a device in the netlist of record for that.
     - ``matched_devices_share_a_centroid``.
   * - L5
     - Magic counts 13.7 fF of n-well capacitance on p and n, where the
       kit's well diode gives 27.8 fF. With the difference added, bw_p is
       153.8 MHz and bw_n 57.9 MHz at tt 125 C.
     - low
     - None needed for the rows. The layout description gives both figures.
     - ``study/review_layout`` decks.

Review of the tuning-range change
---------------------------------

A helper that read only the requirements of the tuning range, the specification, the plan and the
changed circuit hunted faults on 2026-12-24, before the layout was redrawn, with decks kept in
``study/review_tuning``. It reviewed tuning attempt T2 of *CCCDTA topology study*, section "Tuning
range" (units at half the current density of attempt 7, a mirror of W/L 56). That attempt did not
fit the area row, so the netlist of record is attempt T4, whose units run at 0.8 times attempt 7's
density with a mirror of W/L 26. The covering column says which findings were run again on T4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-T1
     - T2 at tt -40 C, 40 samples, ``z`` of a block into ``n`` of a second one: alpha_n of the
       first has a sigma of 1.25% and reads 0.9455 at minus three sigma, under 0.95. The mirror
       of W/L 56 runs near weak inversion, and its ratio sigma is well above the 0.85% of the
       mirror of attempt 7.
     - high
     - T4's mirror has W/L 26 at 1.4 um. The row still passes with almost no margin.
     - ``chain_alpha_n_cold`` of ``signoff run signoff/cccdta.toml`` on the working tree of the
       commit that brings the tuning range: 0.9503 at minus three sigma (0.964 on attempt 7). The
       study's own 40 samples on the schematic read 0.9531 (*CCCDTA figures of the netlist of
       record*, Monte Carlo).
   * - R-T2
     - T2, same samples: the chained offset reads -1.52 uA at mean minus three sigma at tt -40 C
       against 1.5 uA, and the standalone offset 1.203 uA at tt 27 C against the 1.2 uA target.
       The units run at a higher W/L, which raises gm/Id more than their lower current saves.
     - high
     - Not fixed. T4 has about the same offset budget (0.387 uA at tt 27 C, 0.450 uA at
       tt -40 C, against 0.353 uA and 0.410 uA on attempt 7), and the area row leaves no room
       for more gate area. Lowering gm/Id again gives up the tuning headroom that the change is
       for.
     - On T4, signoff's 40 samples read -1.171 uA at tt 27 C and -1.368 uA at tt -40 C, and the
       study's 40 samples on the schematic 1.36 uA and 1.57 uA (*CCCDTA figures of the netlist
       of record*). The 500 samples a corner of ``make mc`` (*CCCDTA offset over the kit's
       mismatch*, 2026-12-25) read 1.22 uA at tt 27 C and 1.44 uA at tt -40 C chained, so the
       target misses at every corner but tt 125 C, where attempt 7 missed it at -40 C alone
       (1.27 uA). The misses are listed as ``tests:offset_target``.
   * - R-T3
     - T2's gate area of 1029 um2 needs about 3300 um2 at the ratio of layout to gate area of the
       drawn block, over the 3000 um2 row.
     - medium
     - T4 keeps 805 um2 of gate, and the units are drawn as two fingers about their drain so
       that no strip breaks.
     - The ``area`` row of the signoff run above: 2935 um2.
   * - R-T4
     - A one-block loop with ``x`` into ``n`` and 1.5 pF at ``z`` has a phase margin of -6.9
       degrees at IB1 = 2.5 uA (tt 27 C) and -53 degrees at IB2 = 50 uA, and oscillates with
       129 mV at ``z``. bw_n is only 10.7 MHz at 2.5 uA, below the loop's unity-gain frequency.
     - high
     - Not fixed in the circuit. The port table now says that the loop needs more capacitance at
       the low end of IB1. The rule over the codes is not yet written.
     - ``study/review_tuning/loop_xn.sp`` and ``loop_xn_tran.sp`` on T2, and the row
       ``tests:loop_peaking`` of the pending list, widened to the tuning range. bw_n of T4 after
       extraction reaches 50 MHz only from 10 uA to 14 uA up (*CCCDTA topology study*).
   * - R-T5
     - At IB2 = 2.5 uA the ``ib2`` pin sits at 0.41 V at sf 125 C (T2), under the 0.5 V to 1.0 V
       over which the bias block of the plan holds its output.
     - medium
     - Not fixed. The bias block's compliance row must reach down to the pin's lowest voltage,
       or the tail mirror must take a longer L at a cost in tail headroom at 50 uA.
     - On T4 after extraction the pins reach 0.44 V (``ib2``) and 0.50 V (``ib1``) at sf 125 C
       and 2.5 uA (operating points of 2026-12-24, in the port table). Listed as
       ``tests:bias_pin_compliance``.
   * - R-T6
     - With ``z`` at a second block's input and IB2 = 50 uA, M22 is 52 mV into triode at
       tt -40 C (T2). The chained gains are unaffected.
     - medium
     - None. ``x`` is defined only within about 25 mV of ``vref``, and with ``z`` at a second
       block's input the pair is fully steered, so the z chain's headroom leaves out the
       transconductor, as the topology study already does.
     - The chained rows of the signoff run above.
   * - R-T7
     - The ``x`` offset with ``z`` at ``vref`` reads -2.55 uA at tt -40 C and IB2 = 50 uA, and
       2.28 uA at mean plus three sigma over 40 samples at 20 uA (T2), about 10 mV referred to
       ``z``.
     - low
     - The wider load halves the systematic part at 20 uA on T4 (-0.58 uA at tt 27 C against
       -0.82 uA). The port table gives it over IB2. No row holds it.
     - ``tests:x_offset``, which stays.
   * - R-T8
     - At IB1 = 50 uA, M27 keeps only 27.7 mV beyond Vdsat at ss 125 C (T2), and M9 53.8 mV at
       sf 27 C.
     - low
     - On T4 the ceiling of the headroom is 35 uA to 45 uA, set by M11 and M27. A wider M28
       lowers ``vcn`` but costs alpha at 20 uA (attempt T4 with M28 at 1.1/2).
     - The tuning table of *CCCDTA topology study* and ``tests:ib1_range``.
   * - R-T9
     - A block at IB1 = 50 uA driving ``p`` of a block at IB1 = 2.5 uA reads a chord of 0.33 at
       +-10 uA: the second block takes only about IB1 into a node.
     - low
     - A usage rule. The port table states that an input takes at most IB1 in and 1.5 IB1 out.
     - The port table of *CCCDTA circuit*.

Review of the dense layout
--------------------------

A helper that read only the specification, the plan, the description of the dense layout, the
netlist of record, the LEF and the benches hunted faults in the block that ``make views`` wrote at
22:05 on 2026-12-24 (attempt 3 with the keep-out over the sinks, before the ``vss`` plate), and
stopped at five, with decks and scripts kept in ``study/review_dense``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The LEF left a metal 5 lane across the whole block over the M14/M15 sinks. A user's
       5.1 um wire there coupled 2.88 fF into ``fp`` and 1.12 fF into ``fn``, and a 25 MHz clock
       on it moved Iz by +13.4 uA and -13.9 uA.
     - high
     - A ``vss`` plate of metal 5 over the keep-out, tied to a ``vss`` column and offered as
       part of the ``vss`` pin. ``free_met5.py`` finds no lane across the renewed LEF.
     - The test ``the_sinks_lie_under_a_vss_plate``, ``a_plate_keeps_clear_of_other_nets_or_is_refused``,
       and the ``lef`` and ``rebuilt`` items of ``signoff run signoff/cccdta.toml``.
   * - D2
     - Two blocks placed at the LEF's pitch break DRC in every orientation: taps 0.25 um apart
       side by side (difftap.3), metal 5 0.81 um apart in a column, n-wells 1.09 um and metal 3
       and metal 4 0.21 um apart top to top.
     - medium
     - None yet. A halo of half each space costs up to 151 um2 and is not drawn; the layout
       description tells users what to keep.
     - ``study/review_dense/drc_tiles.sh``, run outside CI, and the row ``tests:abutment`` of
       the pending list.
   * - D3
     - bw_n reads 64.2 MHz at tt 125 C against 65.8 MHz before the dense layout, under the
       margin the issue asks. With the gates of M26's end dummies on ``vdd`` it reads 70.5 MHz.
     - medium
     - None. Dummies with their gates on a rail are devices that LVS keeps, so the netlist of
       record would carry them; that change was not made. The plate of D1 lowers bw_n to
       64.0 MHz.
     - The ``spec`` item of the signoff run, and the row ``tests:bw_n_layout``.
   * - D4
     - Signal metal over the matched pairs other than M14/M15 is not balanced: ``fp`` 7.01 um2
       over M1 against none over M4, ``z`` 8.80 against 16.33 um2, ``m16d`` 10.49 against
       8.34 um2 over M16 and M17, metal 4 over 38.1% of M22 against 12.4% of M23.
     - medium
     - None. Keep-outs over those arrays left the router no room. The kit models no shift
       from metal over a channel.
     - ``study/review_dense/over_channels.py``, run outside CI, and the row
       ``tests:metal_over_pairs``.
   * - D5
     - The fingers next to the end dummies fall on one device of a pair (M14 one of ten, M15
       none; M4 two, M1 one; M24 two, M25 none). 1 mV on one M14 finger moves Iz by 0.061 uA
       at tt -40 C, where offset_cold keeps 0.144 uA.
     - low
     - None. Units that carry no matched current at every strip end would fix it; the kit
       cannot simulate the shift of an end finger.
     - ``study/review_dense/finger_op.sp``, run outside CI. The layout description states it.

Below the five, the review also saw 20 of the 34 dummies off the rails, the ports ``x``, ``vss``
and ``ib2`` reachable on metal 5 only along their own track, 6.34 fF between ``p`` and ``n``, and
55.97 fF of wiring on ``fp`` against 58.55 fF on ``fn`` (58.18 fF and 59.53 fF with the plate).

Findings while building the symbol and the model
------------------------------------------------

No independent review was made of the symbol, the testbench or the Verilog-A model. The rows
below were found while building them, by swapping every pair of the symbol's pins in turn (36
netlists of the testbench) and by comparing the model with the transistor level.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - V1
     - The chords of alpha_p alone do not see 5 of the 36 pin swaps of the symbol (``n`` and
       ``x``, ``n`` and ``ib2``, ``x`` and ``vref``, ``x`` and ``ib2``, ``ib1`` and ``ib2``),
       which move them by at most 0.019%, because IB1 and IB2 are both 20 uA and ``x`` sits at
       ``vref`` in the dc bench.
     - medium
     - The symbol's pins are read from the file and compared in order with the ``.subckt``
       line, and the instance line that xschem writes is compared as well. Both catch all 36.
     - ``python/tests/test_xschem_views.py`` with ``tests/cases/xschem/swap_p_n.patch`` and
       ``swap_ib1_ib2.patch``.
   * - V2
     - The installed OpenVAF-reloaded drops the derivative of a product of three factors with a
       sum of tanh terms, so Ix vanished from the AC analysis while its DC value was right.
     - high
     - Ix is written as two products, with a comment saying why.
     - ``python/tests/test_cccdta_model.py``, which holds the -3 dB of Ix/Vz and gm of the
       model within 10% of the transistor level.
   * - V3
     - The voltage range of ``x`` is not characterised, because every deck holds ``x`` at
       ``vref``. The model flags ``x`` more than 20 mV from ``vref``, so ``x`` driving ``n`` in
       a filter loop is always flagged.
     - medium
     - The characterisation's ``output_range`` sweep forces ``z`` and ``x`` from 0 V to 1.8 V at
       every corner, and the model's ranges of V(z) and V(x) are where its windows overlap at
       tt 27 C (the datasheet's section "Output ranges").
     - ``python/tests/test_characterise_output_range.py`` on the recorded tt case, the
       cross-check ``output_range.rx_at_vref`` of the characterisation run, and
       ``python/tests/test_cccdta_model.py``, which compares the model with the transistor level
       at both ends of each range.
   * - V4
     - Rz, Cz, Rx, Cx, the input window of gm and the transconductor's poles were characterised
       at 20 uA only, and the model scales the poles with gm.
     - low
     - None yet. The characterisation's ac, impedance and gm range sweeps would need the bias
       currents as a second axis.
     - None. The datasheet's section "Verilog-A model" states it.

Review of the characterisation, model and layout code
------------------------------------------------------

Three helpers each read one part of the code written for the dense layout, the characterisation,
the symbol and the model (the Rust layout code, the characterisation's runner, results and
datasheet, and the model with the xschem views) on 2026-12-25, looking for code written twice, code
more complicated than it needs to be, work in the wrong place and faults. The rows below are the
faults. The code written twice was merged in the same change and needs no row. A characterisation
run after the merge of the sweeps' code gave the same figures as run f092315, and every GDS, LEF and
SPICE view was byte-identical after the layout code's change. One proposal, to move the trimming of
tracks under a keep-out into the router and drop the search over track ends, kept the block's views
byte-identical but left the planted fault ``p_n_short`` unwired, so it was taken back (row C7).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - The results file's check took any ``passed`` flag and a tolerance as text. The synthetic
       case carried a pass 5 MOhm from its reference with a tolerance of 0.5 MOhm.
     - medium
     - The verdict is recomputed on every load and write, and the tolerance must be a number.
     - ``python/tests/test_characterise_datasheet.py``, the malformed files "check passed past
       its tolerance", "check failed within its tolerance", "check tolerance as text" and "check
       tolerance negative".
   * - C2
     - The model's decks did not fail on a line such as ``simulation(s) aborted``, after which
       ngspice carries on and echoes the values of the previous plot.
     - medium
     - The characterisation's runner and the model share one run of ngspice that fails on those
       lines.
     - ``python/tests/test_cccdta_model.py``, a failed analysis that ngspice carries on after.
   * - C3
     - The worst errors of the model's check were typed into the datasheet's template, so a new
       ``make model`` would have left them stale with no test to notice.
     - medium
     - ``make model`` writes them to ``doc/cccdta_model_check.json`` with the md5 of the model,
       its wrapper, its parameters and the fixture, and the datasheet refuses a record of other
       files.
     - ``python/tests/test_characterise_datasheet.py``, a record of other parameters and a
       missing or garbled record.
   * - C4
     - Two pfet tiles on the same body would stand 0.3 um apart, where nwell.2a asks 1.27 um
       since the wells are never merged. The block holds no such pair.
     - medium
     - Every pair of n-wells keeps 1.27 um.
     - None for the case itself, which the block does not draw. Signoff's DRC of the block.
   * - C5
     - The datasheet's bias tables found 20 uA by exact equality, so an axis point of
       20.0000000001 uA stopped it with a traceback.
     - low
     - The tables take the point the characteristics find, within 1e-9 uA.
     - ``python/tests/test_characterise_datasheet.py``, 20 uA within rounding.
   * - C6
     - The model's parameter file kept the last of a name set twice, and the datasheet's range of
       an output did not need to hold ``vref``.
     - low
     - The parameter file's one reader refuses a name set twice, and the model and datasheet
       share one range of an output that must hold ``vref``.
     - ``python/tests/test_cccdta_model.py``, a parameter set twice and a range that misses
       ``vref``.
   * - C7
     - With a planted fault that leaves no room for a net, the block takes 56 s to fail, trying
       every choice of track ends, and a keep-out was named as an empty rectangle in the message.
     - low
     - The keep-out now reports its own area. The search over track ends stays, because the
       planted fault ``p_n_short`` is wired only at another choice of ends. Its build failed
       without the search in the clean-clone CI of 673d695, so the fault was not judged.
     - A build with ``tests/faults/end_dummy_removed.patch`` applied failed in 55.9 s naming
       ``x``, and one with ``p_n_short.patch`` built in 13.7 s (2026-12-25, outside CI).
       Signoff's faults stage of the block.
   * - C8
     - The xschem testbench holds a copy of the dc bench's control block, and only its alpha_p
       chords are compared with the bench. Its alpha_n and linearity error could drift.
     - low
     - None yet. The three figures agreed exactly in the helper's run.
     - None.
