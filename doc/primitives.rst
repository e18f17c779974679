Primitives
==========

Every primitive is one Rust value (``Mos``, ``GuardRing``) whose ``cell()`` holds its devices, nets,
shapes and pins. The GDS, LEF and SPICE writers read that one cell, so the three views cannot drift
apart. Coordinates are integer nanometres on the 5 nm grid, and each rule value sits in
``src/tech.rs`` beside the kit's own rule name.

Transistor with fingers
-----------------------

``Mos::new(kind, w, l, fingers)`` draws an nfet_01v8 or pfet_01v8 as one diffusion strip shared by
every finger. The gates run across the strip and meet in a poly bar above it. The gate contact sits
on the bar beyond the strip's right end, where its metal 1 pad (port ``g``) keeps clear of the drain
strap. Columns of diffusion contacts alternate source, drain, source from left to right. Sources are
strapped on metal 1 below the strip (port ``s``) and drains above it (port ``d``). A tap strip to the
left of the diffusion is the body tie (port ``b``), in its own implant, which meets the device implant
halfway across the 0.27 um gap.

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
which also meets the 0.25 um of poly.7. Contacts are stacked along W at 0.34 um, 0.06 um inside the
strip (licon.5c), and the metal 1 columns enclose their mcons by 0.03 um across and 0.06 um along.

The SPICE view has one kit instance per finger, each of width W, and no ``m=``. The kit's models
are binned by the width of one finger, so an eight-finger device written as one instance of eight
times the width would simulate a different device.

Guard ring
----------

``GuardRing::new(kind, inner, net)`` draws a p-tap ring, or an n-tap ring inside an n-well that fills
it, around an inner box. The tap is 0.29 um wide and is drawn as four overlapping sides, so it is
closed by construction. Local interconnect and metal 1 follow the same four sides, and contacts run
along the straight part of each side, 0.14 um clear of the corners so that the cuts of two sides keep
their spacing. The inner box must be at least 0.63 um on each side, so that the implant's hole stays
wider than its 0.38 um spacing rule.

Primitive sweep
---------------

``stitchcells build`` writes the views of every sweep cell under ``build/``. Each transistor sits in
the ring of its kind with the body tie strapped to it on metal 1. A pfet's n-tap ring sits inside a
p-tap ring on ``vss``, 0.13 um outside the n-well (difftap.11). The ring's inner box keeps every layer
of the transistor at its rule from the ring's tap, local interconnect and metal 1.

The areas below are the whole cell's bounding box, wells and implants included. They are the
``CELL.area_um2`` figures of ``signoff run signoff/prims.toml`` on the commit that added this table,
and ``stitchcells sweep`` prints the same values.

======================= ================ ============
cell                    ports            area (um2)
======================= ================ ============
nfet_w420_l150_f1       d g s b          6.780
nfet_w420_l150_f2       d g s b          7.773
nfet_w420_l150_f8       d g s b          13.733
nfet_w5000_l150_f1      d g s b          19.841
nfet_w420_l2000_f1      d g s b          11.053
pfet_w420_l150_f1       d g s b vss      14.672
pfet_w420_l150_f2       d g s b vss      16.181
pfet_w420_l150_f8       d g s b vss      25.237
pfet_w5000_l150_f1      d g s b vss      33.273
pfet_w420_l2000_f1      d g s b vss      21.165
ring_ptap_2000x2000     vss              8.009
ring_ntap_2000x2000     vdd              8.644
======================= ================ ============

Sign-off of the sweep
---------------------

In that run every cell is clean in the kit's KLayout deck and in Magic's full rules, and the ten
transistor cells match their SPICE views in LVS with their ports in order. The bench
``benches/prims_drive.sp`` compares the drain current of each extracted transistor cell with that of
its fingers written as separate kit devices, with the gate and drain driven to the full 1.8 V supply at tt, ss and ff. The ratio
must lie within 1%. It guards against an extraction that merges fingers into one wide device, which
LVS accepts after merging parallel devices but which simulates in another model bin.

The two rings drawn alone cannot pass LVS in ``signoff``, because its LVS fails every cell whose
schematic holds no device. Their items stay open in ``signoff/pending`` with a reason that starts with
``tool:``. The test ``ring_alone_is_one_net`` stands in. It reads each ring's GDS back and requires
every conductor and cut to form one net, every cut to land on both of its layers, and the port's label
to sit on that net's metal 1.
