CCCDTA layout
=============

The block is drawn by ``src/blocks/cccdta.rs`` from the library's device
arrays. Every group of devices that shares a source is one ``DeviceArray``
with one dummy at each strip end, and the arrays of one body are placed side
by side in a tile inside the guard ring of their kind. Tiles stand in four
rows inside one p-tap ring around the whole block. The layout declares its own
devices and nets, so LVS compares it with the netlist of record as a second
description of the circuit.

Groups and tiles
----------------

Rows are listed from the bottom of the block up. Sizes are those of the tile
with its rings, as drawn by ``make views``.

.. list-table::
   :header-rows: 1

   * - row
     - tile (ring net)
     - arrays and their order
     - size (um)
   * - 1
     - IB1 sinks (vss)
     - M14 (A), M15 (B), M7 (C), M9 (D), M30 (E), rows ``ABABABC`` and
       ``CBABDAE`` of 3.8/2.9 x 2 units
     - 53.31 x 10.77
   * - 2
     - n mirror and load (vdd)
     - M16/M17 ``ABBA`` and ``BAAB`` of 5.7/1.4 x 2, load M24/M25 ``ABBA`` of 4/1
     - 29.16 x 15.89
   * - 2
     - M26 cascode (m16d)
     - ``AAA`` of 5/0.5 x 2
     - 9.06 x 8.31
   * - 2
     - transconductor (vss)
     - M32/M31 ``ABBA`` of 10/0.5, pair M22/M23 ``ABBA`` of 10/0.5
     - 11.88 x 12.56
   * - 3
     - PMOS bias (vdd)
     - M1 (A), M4 (B), M10 (C), M27 (D) in ``ABAB`` and ``BCAD`` of
       3.6/2.75 x 2, M29 of 2.6/1
     - 38.82 x 11.69
   * - 3
     - M20 cascode (m17d)
     - ``AAA`` of 5/0.5 x 2
     - 9.06 x 8.31
   * - 3
     - NMOS cascode bias (vss)
     - M28 of 1/2
     - 8.46 x 3.09
   * - 4
     - folded cascodes (vss)
     - M12 ``AAAA`` and M11 ``AAAA`` of 5/0.5 x 2
     - 18.12 x 7.02
   * - 4
     - p common gate (p)
     - M3/M6 ``ABBAABBA`` of 5/0.5 x 2
     - 16.86 x 8.31
   * - 4
     - n common gate (n)
     - M2/M5 ``ABBAABBA`` of 5/0.5 x 2
     - 16.86 x 8.31

A unit of the sinks and of the PMOS bias is two fingers around its drain, so any order of units
keeps one unbroken strip. With single-finger units, as drawn before, two neighbours share a drain,
and an order such as ``ABAB`` broke the strip into pieces with a dummy pair at every break. The
sinks take five units a device (2.5 IB1 at IB1/2 a unit), an odd count, so their two rows hold
three and two units of each, with the same count of M14 and M15 in every row and the same mean
position over both rows.

The pairs whose mismatch reaches ``z`` share one array and one centroid: M14
with M15, M1 with M4, and M16 with M17. So do the transconductor pair and its
tail mirror, and the load M24/M25, whose devices are two fingers of
4/1 each for that reason. M7, M9 and M30 sit in the sink array, where their
errors move all sinks together and cancel at ``z``. A pfet tile has an n-tap ring on its body net inside a p-tap ring on
``vss``, so the common-gate devices keep their wells at their sources (``p``
and ``n``) and the two cascodes at ``m16d`` and ``m17d``.

Where a source is the body of its tile (``vdd``, ``p``, ``n``, ``m16d``,
``m17d`` and ``vss`` of the sinks, the tail and M28), its metal 1 strap runs
on to the ring. Every p-tap ring is joined to its neighbours and to the outer
ring on metal 1 across the 0.4 um gaps between tiles, so the rings and the
sink sources form one ``vss`` net in metal as well as through the substrate.

Wiring
------

Nothing below metal 4 crosses a ring. Each net rises from its tracks inside
the tiles, through a via stack at one point of each track, to vertical metal
4 columns over the tiles. Tracks whose spans share an x take one column, and
the columns of a net that share none are joined by one horizontal metal 5
trunk. The router in ``src/blocks/wire.rs`` tries each net in turn, the nets
with most tracks first, and places a stack, column or trunk only where it
keeps its layer's spacing to every shape of another net already drawn. In
the block as drawn, eleven nets take a trunk.

Every port, ``vss`` included, ends on a metal 5 trunk of its own, where it is
labelled in the top cell. The LEF offers each port only on its trunk and
obstructs the whole outline on every layer below metal 5, so a user's router
can reach the ports from above but never crosses the block. A wire run over
the block on metal 2 to metal 4 couples into ``md``, ``m16d`` and ``z`` (see
the design review of the layout, L1).

Area and results
----------------

The block measures 2935 um2 with the outer ring, against 3000 um2 for the
specification's row and 1500 um2 for its stretch row. The gates take 805 um2
of it. The layout before the tuning range was added measured 2659 um2 for
828 um2 of gate, in a floorplan of four rows whose widest row held the sinks
beside the transconductor, and the PMOS bias alone on top.

``signoff run signoff/cccdta.toml`` on the working tree of the commit that
brings the tuning range (2026-12-24) ended SIGNOFF PASS. DRC passed in KLayout
and Magic, LVS matched, and every row held on the extracted netlist at the
seven corners and over the 40-sample Monte Carlo, with the six planted faults
caught. The worst figures after extraction are alpha_n 0.9822 (tt -40 C),
Rp 1.764 kOhm (tt -40 C) to 2.587 kOhm (tt 125 C), gm 0.160 mS (tt 125 C),
bw_p 173.5 MHz and bw_n 65.8 MHz (tt 125 C, 62.9 MHz and 55.9 MHz before the
change), the offset -1.171 uA at three sigma at tt 27 C (-1.00 uA before) and
-1.368 uA at tt -40 C, the chained offset -1.177 uA at tt 27 C, and alpha_n of
the block driving a second block at tt -40 C 0.9503 at minus three sigma
(0.964 before). The tune rows read 0.9625 to 0.9915 over the tuning range. The
supply current is 182 uA to 186 uA. The kit draws the mismatch of each
instance in turn with no gradient, so the 40-sample figures move with the
order of the extracted instances, and the common-centroid placement guards
against gradients that the models do not hold.

The extracted netlist holds the capacitance of the wiring and no wire
resistance (``parasitics = "c"``, the default). Magic counts 13.7 fF of n-well
capacitance on each of ``p`` and ``n``, where the kit's well diode model gives
27.8 fF.
