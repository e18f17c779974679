Primitives
==========

Every primitive is one Rust value (``Mos``, ``GuardRing``) whose ``cell()`` holds its devices, nets,
shapes and pins. The GDS, LEF and SPICE writers read that one cell, so the three views cannot drift
apart. Coordinates are integer nanometres on the 5 nm grid, and each rule value sits in
``src/tech.rs`` beside the kit's own rule name.

Transistor with fingers
-----------------------

``Mos::new(kind, w, l, fingers)`` draws an nfet_01v8 or pfet_01v8 as a diffusion strip shared by
its fingers. Columns of diffusion contacts alternate source, drain, source from left to right.
Sources are strapped on metal 1 below the strip (port ``s``) and drains above it (port ``d``). The
gates run across the strip and meet in a poly bar above it. The gate contact sits on that bar over
the first source column, where no drain metal runs, and its metal 1 pad is port ``g``. A tap strip
to the left of the diffusion is the body tie (port ``b``), in its own implant, which meets the device
implant halfway across the 0.27 um gap. ``without_body_tie()`` drops every tie, for a transistor
that shares a guard ring with others, and adds ``_notie`` to the name.

The parameters are refused, with the parameter and the limit named, when the kit does not allow them:

========== ============================================ ==========================
parameter  refused when                                 limit
========== ============================================ ==========================
``w``      below the finger width, or off the grid      0.42 um, 5 nm grid
``l``      below the length, or off the grid            0.15 um, 5 nm grid
fingers    zero                                         at least 1
========== ============================================ ==========================

The strip's length follows from the contacted pitch. Between two gates the diffusion holds a contact
and its spacing to each gate, 0.17 + 2 x 0.055 = 0.28 um (licon.1, licon.11). Beyond the outer gates
it holds the gate spacing, a contact and the diffusion enclosure, 0.055 + 0.17 + 0.04 = 0.265 um,
which also meets the 0.25 um of poly.7. Licons are stacked along W at 0.34 um, 0.06 um inside the
strip (licon.5c). The mcons above them sit flush with the top licon, so that the source strap, which
keeps 0.14 um from the drain columns' lower ends, is drawn as high as it can be. The gate contact
keeps licon.14's 0.19 um (0.235 um from p-diffusion) above the strip, and its pad keeps 0.14 um from
the first source column.

The SPICE view has one kit instance per finger, each of width W, and no ``m=``. The kit's models
are binned by the width of one finger, so an eight-finger device written as one instance of eight
times the width would simulate a different device.

Body ties of a long strip
~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's full rules flag source or drain diffusion that lies 15 um or more from a tap contact of its
kind (LU.2 for an nfet, LU.3 for a pfet). They grow each tap contact by 14.915 um, measured as a
square, and the channel under a gate does not count. A tie's contacts sit 0.33 um beyond the end of
the strip beside it, so one tie reaches a strip of 14.585 um and ties at both ends reach a strip of
29.17 um. ``Mos`` keeps the compact form, one tie on the left, while the strip fits the first length.
A longer strip gets a second tie at its right end. A strip longer than the second length is split
into strips of at most 29.17 um, with the fingers shared out evenly and a tie between each pair. A
gate longer than that has a strip of its own, whose source and drain sit beside its ties.

The end ties carry metal 1 from the bottom of the source strap to the top of the drain strap. A tie
between strips has only a pad between the two straps, so when there is more than one tie every tie
takes a via1 and a metal 2 strap joins them all. Port ``b`` stays on the left tie.

======================================= ============ ====== =====
device                                  strip (um)   strips ties
======================================= ============ ====== =====
nfet 0.42/14.055/1                      14.585       1      1
nfet 0.42/14.06/1                       14.59        1      2
nfet 0.42/14.18/2                       29.17        1      2
nfet 0.42/14.185/2                      2 x 14.715   2      3
nfet 1.0/2.0/7                          16.21        1      2
nfet 1.0/2.0/14                         2 x 16.21    2      3
nfet 0.42/30.0/2                        2 x 30.53    2      3
======================================= ============ ====== =====

The test ``tests/ties.rs`` holds each limit exactly and 5 nm past it, and reads back a three-tie
GDS to confirm that every tap is on the net of the ``b`` label.

N-well of a pfet
~~~~~~~~~~~~~~~~

A pfet's n-well encloses its strip and ties by 0.18 um (difftap.8, difftap.10). Around a finger
narrower than 0.48 um that well would be under the 0.84 um of nwell.1 (0.78 um at W = 0.42 um), so
it is grown evenly above and below to 0.84 um.

Guard ring
----------

``GuardRing::new(kind, inner, net)`` draws a p-tap ring, or an n-tap ring inside an n-well that fills
it, around an inner box. The tap is 0.29 um wide and is drawn as four overlapping sides, so it is
closed by construction. Local interconnect and metal 1 follow the same four sides, and contacts run
along the straight part of each side, 0.14 um clear of the corners so that the cuts of two sides keep
their spacing. The inner box must be at least 0.63 um on each side, so that the implant's hole stays
wider than its 0.38 um spacing rule.

A ring is always used around devices, and ``signoff`` refuses LVS of a cell that holds no device, so
no ring is signed off alone. Our test ``ring_alone_is_one_net`` reads back a p-tap and an n-tap ring
around a 2 um box and around the smallest box, and requires every conductor and cut to form one net,
every cut to land on both of its layers, and the port's label to sit on that net's metal 1.

Device array
------------

``DeviceArray::new(unit, rows, devices, dummies)`` places units of one transistor in rows, one
letter per unit, and each letter is a device with its own drain and gate. Every device shares the
source ``s``, and a guard ring of the body's kind is their body tie ``b`` (with the outer p-tap ring
``vss`` around a pfet's n-well, as in the sweep). For example, the rows ``ABCD`` and ``DCBA`` hold
four devices of two units each, and ``rows = ["ABBA"]`` with A as a diode and B on the same gate is
a mirror. The cell is named after the unit and the rows (``array_nfet_w420_l150_f2_ABCD_DCBA``).
Devices on other nets than ``da``, ``ga``, ``db`` and so on add ``_n`` and a hash of every device's
nets, so that two arrays of one pattern never share a name.

A unit's contact columns alternate source and drain, so a unit can be placed source first or drain
first. Two neighbours share their column when it is one net, and a row is as few diffusion strips as
that allows. Where no orientation lets a unit share its left column, a new strip starts 0.27 um
away. Among the orientations with the fewest strips, the one with the fewest strip ends on a drain
is chosen, because the dummy there sits on that drain. Units of an even finger count end in their
source at both sides, so their rows are always one strip. Units of one finger share a source in
pairs, and pairs join only where a drain is one device's (``ABBA`` is one strip, ``ABC`` two).

Every strip gets ``dummies`` fingers at each end. A dummy's gate, both sides and columns are the net
of the strip's end column, so it is shorted, and LVS drops it as it drops the same dummy in the
SPICE view. Its gate is contacted below the strip beside the outer column, and local interconnect
joins that contact to every column of the end. Only the column it shares with the first active
finger is routed on metal.

The routing keeps to straight straps and vias (``src/route.rs``):

============ ============================================================================
net          route
============ ============================================================================
``s``        metal 1 columns down to one metal 1 strap below the row
gate         one poly contact level above the row for each gate net, each finger's poly
             rising to the pad on its own level, and a metal 1 track along each level
drain        a via1 on each drain column and a metal 2 stub up to a via2 on the drain's
             metal 3 track, or to a via1 on its own gate's level for a diode
============ ============================================================================

The levels are 0.54 um apart, set by the poly pads of one level and the poly bar of the next
(0.17 + 2 x 0.08 + 0.21 um, poly.2), so that gap is drawn at its minimum. The metal 3 tracks start
just above the drain vias and run over the strip and the gate levels, which cost no height of their
own. Two rows stand back to back, the first mirrored, around one source strap, with their dummy poly
pads 0.21 um apart, and the two bands of nitride poly cut between them drawn as one (npc.2). The
tracks of one net in different rows are joined by a vertical metal 2 strap beside the rows, one per
net, alternately on the left and the right.

``DeviceArray::new`` refuses an unknown or unused letter, a letter used twice, a device on ``s``,
``b`` or ``vss``, and zero dummies. It also refuses an array whose diffusion would lie beyond the
latch-up reach of the ring's contacts (14.915 um, LU.2 and LU.3), because the array draws no tap
rows inside its ring. A single row of fingers up to about 28 um stays within reach of the ring's
top and bottom, whatever its length.

``common_centroid()`` is true when the rows are one strip each and of one length, the devices' mean
unit positions agree, and every device has the same share of its units in each row. The geometry
test holds every such sweep cell to it on the drawn GDS.

Matched mirror
~~~~~~~~~~~~~~

``Mirror::new(unit, ratio, dummies, order)`` draws a diode ``in`` and one output ``out`` (or
``out1``, ``out2`` and so on for a ratio of three or more) of ``ratio`` units each, on one gate, in
one row. The unit must have an even finger count, so that every unit ends in its source and the row
is one strip whatever the order.

=================== ======================================================== ==========
order               placement                                                1:2
=================== ======================================================== ==========
``Interdigitated``  spread evenly from the diode, the device furthest behind  ABB
                    its share placed next
``CommonCentroid``  a palindrome, which has every centroid at the row's       BAB
                    centre
=================== ======================================================== ==========

A palindrome needs at most one device of an odd unit count. A ratio such as 1:1 therefore splits
every unit into two halves of half its fingers. Halves of an odd finger count end in a drain, so
that row starts and ends on a half of the diode, with halves of one device side by side in between,
where they share their drain (1:1 is ``ABBA`` of one-finger halves, and its dummies sit on ``in``).
Halves of an even finger count take any palindrome of the doubled counts. A ratio that leaves two
odd counts even so (1:1:1 of a two-finger unit) is refused.

Differential pair
~~~~~~~~~~~~~~~~~

``DiffPair::new(unit, style, dummies)`` draws two halves ``d1``, ``g1`` and ``d2``, ``g2`` of one
unit each on the tail ``s``. Each half is placed as two parts of half the unit's fingers, so the
unit needs an even finger count. ``Interdigitated`` is one row ``ABBA``, and ``CommonCentroid`` is
two cross-coupled rows ``AB`` over ``BA``, which also cancels a gradient along the rows' height.
The centroids of the two halves coincide in both styles.

Layout check and geometry test
------------------------------

``stitchcells check`` reads a GDS back and finds its fingers, devices, dummies and rows, as the
README describes. Every channel must lie inside a closed band of tap of its body's kind: p-tap
around a channel under n implant, and n-tap around one under p implant. A pfet's outer p-tap ring
therefore does not stand in for its n-tap ring. Every strip of a row that holds two devices or more
must begin and end with a dummy. ``make check`` runs it on every sweep cell, and ``make test`` runs
``make check`` first.

The geometry test (``tests/geometry.rs``) writes the GDS of every matched sweep cell and reads it
back through the same reader. In every cell whose pattern promises a common centroid, the centroid
of each device's channels must lie within half a grid step (2.5 nm) of the first device's in x and
in y, so that they round to one point of the 5 nm grid. In every matched cell, each strip must begin
and end with a dummy. The interdigitated 1:2 mirror ``ABB`` is read back too, and its two centroids
must be found apart.

Planted faults
~~~~~~~~~~~~~~

Each fault is a patch under ``tests/faults/`` that ``signoff`` applies to a copy of the project
before ``make views``, and each must turn a passing item of ``signoff/prims.toml`` into a failing one.

================================== ============================================ ==================
patch                              bug                                          caught by
================================== ============================================ ==================
``guard_ring_removed.patch``       every array drawn without its guard ring      ``make check``
``end_dummy_removed.patch``        every strip loses its right-end dummy, in    ``make check``
                                   the layout and the netlist alike
``poly_spacing_cut.patch``         the poly spacing of the rule table cut to    ``drc``
                                   0.205 um, which moves the two gaps drawn
                                   at 0.21 um
``mirror_l_step.patch``            the second device's gates drawn 5 nm longer  ``lvs``
                                   than the netlist's 0.15 um
================================== ============================================ ==================

LVS cannot see the missing dummy, because a shorted dummy is dropped from both sides. The poly
patch moves every pair and array and no other cell, which ``python/tests/test_faults.py`` confirms
by building a patched copy and comparing the GDS boundaries with a clean build. The L patch is the
smallest grid step above LVS's 1% tolerance, as the design review asks (D9).

Primitive sweep
---------------

``stitchcells build`` writes the views of every sweep cell under ``build/``. A cell whose name ends
in ``_bare`` is the transistor drawn alone with its body ties, as ``Mos::cell()`` draws it. A cell
whose name ends in ``_ring`` is the transistor drawn without ties (``without_body_tie()``) inside the
ring of its kind, which is its body tie and port ``b``. A separate tie inside the ring would only add
area. A pfet's
n-tap ring sits inside a p-tap ring on ``vss``, 0.13 um outside the n-well (difftap.11). The ring's
inner box keeps every layer of the transistor at its rule from the ring's tap, local interconnect and
metal 1.

The bare cells hold the minimum sizes, a pfet each side of the 0.48 um finger at which its n-well
needs no growing, strips past 15 um and past 30 um, and the four lengths of the table above at the
reach of one tie and of two. The areas below are the whole cell's bounding box, wells and implants
included. They are the ``CELL.area_um2`` figures of ``signoff run signoff/prims.toml`` on the commit
that added this table, and ``stitchcells sweep`` prints the same values.

=========================== ================ ============
cell                        ports            area (um2)
=========================== ================ ============
nfet_w420_l150_f1_bare      d g s b          1.855
pfet_w420_l150_f1_bare      d g s b          2.064
pfet_w475_l150_f1_bare      d g s b          2.112
pfet_w480_l150_f1_bare      d g s b          2.112
pfet_w485_l150_f1_bare      d g s b          2.120
nfet_w1000_l2000_f7_bare    d g s b          27.952
nfet_w1000_l2000_f14_bare   d g s b          55.046
pfet_w1000_l1000_f12_bare   d g s b          28.797
pfet_w1000_l1000_f24_bare   d g s b          56.498
nfet_w420_l14055_f1_bare    d g s b          19.167
pfet_w420_l14055_f1_bare    d g s b          20.001
nfet_w420_l14180_f2_bare    d g s b          38.022
pfet_w420_l14180_f2_bare    d g s b          39.539
nfet_w420_l30000_f2_bare    d g s b          78.759
pfet_w420_l30000_f2_bare    d g s b          81.747
nfet_w420_l150_f1_ring      d g s b          4.756
nfet_w420_l150_f2_ring      d g s b          5.754
nfet_w420_l150_f8_ring      d g s b          11.739
nfet_w5000_l150_f1_ring     d g s b          13.776
nfet_w420_l2000_f1_ring     d g s b          9.048
pfet_w420_l150_f1_ring      d g s b vss      11.586
pfet_w420_l150_f2_ring      d g s b vss      13.119
pfet_w420_l150_f8_ring      d g s b vss      22.317
pfet_w5000_l150_f1_ring     d g s b vss      25.886
pfet_w420_l2000_f1_ring     d g s b vss      18.182
=========================== ================ ============

The matched cells hold mirrors 1:1, 1:2 and 1:4 in both orders, two pfet mirrors, both pair styles
of both kinds, and two two-row arrays, all of the least unit (W = 0.42 um, L = 0.15 um, two fingers,
and one finger for the three-device pfet array, whose rows break into strips). Their areas are
the ``CELL.area_um2`` figures of ``signoff run signoff/prims.toml`` on the commit that added the
four planted faults of the primitives. The two-row cells spend much of their width on the metal 2
straps beside the rows, one per net that has a track in both rows.

================================== ============================ ============
cell                               ports                        area (um2)
================================== ============================ ============
mirror_nfet_w420_l150_f2_1to1_cc   in out s b                   10.332
mirror_nfet_w420_l150_f2_1to1_id   in out s b                   10.332
mirror_nfet_w420_l150_f2_1to2_cc   in out s b                   12.448
mirror_nfet_w420_l150_f2_1to2_id   in out s b                   12.448
mirror_nfet_w420_l150_f2_1to4_cc   in out s b                   16.679
mirror_nfet_w420_l150_f2_1to4_id   in out s b                   16.679
mirror_pfet_w420_l150_f2_1to2_cc   in out s b vss               23.350
mirror_pfet_w420_l150_f2_1to4_id   in out s b vss               29.765
pair_nfet_w420_l150_f2_id          d1 g1 d2 g2 s b              12.600
pair_nfet_w420_l150_f2_cc          d1 g1 d2 g2 s b              23.170
pair_pfet_w420_l150_f2_id          d1 g1 d2 g2 s b vss          23.058
pair_pfet_w420_l150_f2_cc          d1 g1 d2 g2 s b vss          36.986
array_nfet_w420_l150_f2_ABCD_DCBA  da ga db gb dc gc dd gd s b  63.841
array_pfet_w420_l150_f1_ABC_CBA    da ga db gb dc gc s b vss    63.066
================================== ============================ ============

Sign-off of the sweep
---------------------

In that run all 39 cells are clean in the kit's KLayout deck and in Magic's full rules, every cell
matches its SPICE view in LVS with its ports in order, each of the four planted faults turned a
passing item into a failing one, and the run took 34 s on an 8-core machine, 26 s of it in the
faults.
Further draws outside CI, each run once through ``signoff run --only drc,lvs``, passed DRC and LVS
of every cell: two sets of 200 bare transistors at random (seeds 31 and 32, W 0.42 to 7 um, L 0.15
to 4 um, 1 to 16 fingers) and 100 ringed ones over the same ranges. Two draws of 120 matched cells
(seeds 41 and 42 of a throwaway generator outside the project: a third each of mirrors, pairs and
arrays of either kind, W 0.42 to 3 um, L 0.15 to 2 um, up to 8 fingers, ratios of two or three
devices of 1 to 4 units, one to three rows of up to six letters, one or two dummies) passed DRC and
LVS of every cell, 120 and 119 cells (the library refused one common-centroid ratio that leaves two
odd counts), and ``stitchcells check`` passed every cell.
The bench ``benches/prims_drive.sp`` compares the drain current of each extracted ringed cell with
that of its fingers written as separate kit devices, with the gate and drain driven to the full
1.8 V supply at tt, ss and ff. The ratio must lie within 1%. It guards against an extraction that
merges fingers into one wide device, which LVS accepts after merging parallel devices but which
simulates in another model bin.

The bench ``benches/prims_matched.sp`` measures the 14 matched cells after extraction at tt, ss and
ff. Each mirror takes 10 uA into its diode with the output held at the diode's voltage, and its
output current over the diode current, divided by the nominal ratio, must lie within 1%. Each pair
splits a 20 uA tail with both gates at one voltage, and the current in ``d1`` over that in ``d2``
must lie within 1%. In each array, with the gates biased by a kit unit carrying 10 uA and the drains
at vdd/2, every device's current must lie within 1% of the mean of its array. Run by hand on the
schematic views, the deck gave raw output currents of 20 and 40 uA for the 1:2 and 1:4 mirrors, and
0.25 and 0.0625 with ``in`` and ``out`` swapped, so it sees a wrong ratio or a swapped port.

The sweep is extracted with capacitance only, so these rows see device sizes, junctions and wiring,
but not the resistance of contacts and straps. One extraction with ``parasitics = "rc"`` outside CI
put ``mirror_pfet_w420_l150_f2_1to2_cc`` at 1.014 to 1.015 and the ``db`` device of
``array_pfet_w420_l150_f1_ABC_CBA`` at 0.989 to 0.990, outside 1%, and six more figures within
0.5% of the limits. A finger at a row's end has a source column of its own, beside the dummy,
while every other source column serves two fingers, so the end fingers see less source resistance
and carry more current. The least unit has one contact per column and 5 uA per finger, the worst
case for this. The miss is listed in ``signoff/pending`` as ``tests:matched_rc``.

An interdigitated pair of a two-finger unit places one-finger halves as ``ABBA``, so ``d1`` has the
two end columns and both end dummies, and ``d2`` one shared column. The extraction put 0.80 fF of
wiring capacitance on ``d1`` against 0.26 fF on ``d2`` (nfet). A unit of four fingers or more gives
halves that end in their source, with balanced drains.

The cells at the reach of one tie and of two pass with no margin to spare. A copy of the generator
with the reach set 5 nm longer, run once through ``signoff run --only drc`` outside CI, drew the
same cells 5 nm longer with the same ties, and Magic flagged LU.2 on the nfets and LU.3 on the
pfets. The same copy with the n-well left at W + 0.36 um failed nwell.1 at W = 0.42 and 0.475 um and
passed at 0.48 and 0.485 um.
