CCCDTA layout
=============

The block is drawn by ``src/blocks/cccdta.rs`` from the library's device arrays. Every group of
devices that shares a source is one ``DeviceArray`` with one dummy at each strip end, and the
arrays of one body are packed into a tile. An nfet tile has no ring of its own. It stands in the
substrate of the p-tap ring around the whole block, between p-tap rows that cross the block from
one side of that ring to the other. A pfet tile holds its arrays in one n-well inside an n-tap ring
on its body net, so all the pfets on ``vdd`` share one well, and the common-gate and cascode
devices, whose bodies are their sources, keep a well each. The layout declares its own devices and
nets, so LVS compares it with the netlist of record as a second description of the circuit.

Floorplan
---------

The block stands in three rows, listed from the bottom up. Each row is a set of columns, and each
column holds its tiles from the bottom up. Sizes are those of the box that a tile keeps clear (the
n-well of a pfet tile, the array's own clearance for an nfet tile), as drawn by ``make views``.

.. list-table::
   :header-rows: 1

   * - row
     - tile (body)
     - arrays and their order
     - size (um)
   * - 1
     - IB1 sinks (vss)
     - M14 (A), M15 (B), M7 (C), M9 (D), M30 (E), rows ``ABABABC`` and ``CBABDAE`` of 3.8/2.9 x 2
       units
     - 47.68 x 9.94
   * - 2
     - PMOS on vdd (vdd)
     - M1 (A), M4 (B), M10 (C), M27 (D) in ``ABAB`` and ``BCAD`` of 3.6/2.75 x 2, with the load
       M24/M25 ``ABBA`` of 4/1 and M29 of 2.6/1 above it, and beside them the mirror M16/M17
       ``ABBA`` and ``BAAB`` of 5.7/1.4 x 2
     - 45.48 x 16.01
   * - 3
     - p common gate (p), with the M26 cascode (m16d) and the M12 cascode (vss) above it
     - M3/M6 ``ABBAABBA`` of 5/0.5 x 2, M26 ``AAA`` of 5/0.5 x 2, M12 ``AAAA`` of 5/0.5 x 2
     - 15.77 x 7.22, 7.97 x 7.22, 8.59 x 6.19
   * - 3
     - n common gate (n), with the M11 cascode (vss) and the M20 cascode (m17d) above it
     - M2/M5 ``ABBAABBA`` of 5/0.5 x 2, M11 ``AAAA`` of 5/0.5 x 2, M20 ``AAA`` of 5/0.5 x 2
     - 15.77 x 7.22, 8.59 x 6.19, 7.97 x 7.22
   * - 3
     - transconductor (vss), with the NMOS cascode bias M28 (vss) above it
     - tail M32/M31 ``ABBA`` of 10/0.5, pair M22/M23 ``ABBA`` of 10/0.5, M28 of 1/2
     - 11.05 x 11.73, 4.63 x 2.26

A unit of the sinks and of the PMOS bias is two fingers around its drain, so any order of units
keeps one unbroken strip. The sinks take five units a device (2.5 IB1 at IB1/2 a unit), an odd
count, so their two rows hold three and two units of each, with the same count of M14 and M15 in
every row and the same mean position over both rows. The pairs whose mismatch reaches ``z`` share
one array and one centroid: M14 with M15, M1 with M4, and M16 with M17. So do the transconductor
pair and its tail mirror, and the load M24/M25, whose devices are two fingers of 4/1 each for that
reason. M7, M9 and M30 sit in the sink array, where their errors move all sinks together and cancel
at ``z``.

The fingers next to the end dummies do not fall alike on the two devices of a pair (the review of
the dense layout, D5): M14 has one of its ten fingers at a strip end and M15 none, M4 two of six
and M1 one, M24 two and M25 none. The kit has no well-proximity parameters and its length of
diffusion response is a step at zero, so the shift of an end finger cannot be simulated; 1 mV on
one finger of M14 moves Iz by 0.061 uA at tt -40 C, against 0.144 uA left under offset_cold. The
fix, units that carry no matched current at every strip end, is not drawn.

Substrate and wells
-------------------

The p-tap ring around the block and the two p-tap rows between the rows of tiles are one ``vss``
net in tap, local interconnect and metal 1, since every tap row runs into the ring's sides. Every
nfet diffusion lies within 15 um of a tap row or the ring, which is what LU.2 asks, because no row
of tiles is taller than 16.01 um. An nfet tile keeps its own clearance box against the tap (the
box where a ring of its own would stand), and an n-well keeps the 0.13 um of difftap.11 from it.
Two tiles side by side stand 0.3 um apart, the metal 3 space that an nfet array draws up to its
edge, and two n-wells stand the 1.27 um of nwell.2a apart, whatever their nets, since the wells are
never merged, across a tap row as well as beside each other. That is why the third row stands 0.72 um higher than its tap row alone
would put it, clear of the ``vdd`` well below.

The sources of the sinks, the tail and M28 are on ``vss`` and reach the tap rows through the
wiring. A pfet source that is its tile's body is joined on metal 1 to the n-tap ring where nothing
stands in the way. The common-gate devices keep their wells at their sources (``p`` and ``n``) and
the cascodes M26 and M20 at ``m16d`` and ``m17d``.

End dummies
-----------

Every strip ends in a dummy on the net of its outer column, gate included, so that the end finger
of each device sees the same poly and diffusion on both sides. On the arrays of long channels (the
sinks, the PMOS bias, the mirror, the load, M28 and M29) the dummies are 0.5 um long instead of
the unit's length. The spacing from the dummy's poly to the end finger is the array's own, and the
diffusion runs past the end finger as far as between two fingers, which is what the end finger
needs from its neighbour. The dummies take 83.8 um2 of gate, 183 um2 at full length.

Every strip end of the arrays where matching counts lies on the source, so those dummies sit on a
rail or on the tile's body. Dummies on a signal net remain at the ends of M12 and M11 (two of
5/0.5 on ``fp`` and two on ``fn``, so the folding nodes carry equal dummy load), of the pair and
the load (``od``), and of the diodes M32, M28 and M29 (``ib2``, ``vcn``, ``vcp``). A dummy with
its gate on a rail and one side on a signal net is a device that LVS keeps, so the netlist of
record would have to carry each one. It also no longer reads as a dummy to our layout check, which
takes a dummy as a finger whose gate and both sides are one net. The dummies were therefore left
on their strip's end net (see the design review of the layout, L2), although the issue of the dense
layout asked for their gates on the rails. The review of the dense layout (D3) measured what that
costs: with the gates of the two end dummies of M26 moved to ``vdd`` in the extracted netlist, bw_n
reads 70.5 MHz at tt 125 C against 64.2 MHz, and with all twenty dummies off the rails gated to
their rail 72.4 MHz, with bw_p falling from 174.2 MHz to 161.6 MHz. No transient was run on those
netlists, and they were not carried into the netlist of record.

Wiring
------

Nothing below metal 4 crosses a tile's edge. Each net rises from its tracks inside the tiles,
through a via stack at one point of each track, to vertical metal 4 columns over the tiles. Tracks
whose spans share an x take one column, and the columns of a net that share none are joined by one
horizontal metal 5 trunk. The router in ``src/blocks/wire.rs`` tries each net in turn, the nets with
most tracks first, and places a stack, column or trunk only where it keeps its layer's spacing to
every shape of another net already drawn. A net that finds no room is wired first on the next
try. When the tries run out, the tracks under the keep-out below land at their other end, for one
net and then for both, until every net is wired. The block itself wires at the first choice of
ends, but the planted fault ``p_n_short`` needs the other end of a track to be wired at all. With
every array a dummy shorter at its right end (the planted fault ``end_dummy_removed`` of the
primitives) the wiring still finds no room for ``x``, so that fault is judged on the sweep alone.

No via 3, metal 4 or metal 5 runs over the channel rows of M14 and M15. A track that runs under
them lands its stack at its wider end outside them, which in the sink array is the end that holds
M7 and M30. The signal metal over the two sinks is then the array's own (the drain tracks on metal
3 and the risers on metal 2), and the two folding nodes see the same metal over M14 as over M15.
The test ``folding_nodes_see_the_same_metal_over_both_sinks`` holds each to 5%.

.. list-table::
   :header-rows: 1

   * - metal over the channels (um2)
     - fp over M14
     - fp over M15
     - fn over M14
     - fn over M15
   * - block of the commit that brought the tuning range
     - 10.55
     - 9.57
     - 9.57
     - 12.03
   * - this block
     - 9.78
     - 9.57
     - 9.57
     - 9.80

The other matched pairs are neither balanced nor kept clear (the review of the dense layout, D4):
the ``fp`` trunk covers 7.01 um2 of M1's channels and none of M4's, ``z`` 8.80 um2 against
16.33 um2, ``m16d`` 10.49 um2 of M16 against 8.34 um2 of M17, and metal 4 38.1% of M22 against
12.4% of M23. Keep-outs over the PMOS bias, the mirror and the pair left the router with no room
(tried on attempt 3), and the kit models no shift from metal over a channel, so no row sees it. It
is listed as ``tests:metal_over_pairs``.

Over the sinks a ``vss`` plate of metal 5 covers the keep-out, from 2.345 um to 38.705 um in x and
1.04 um to 8.315 um in y, tied by one via 4 to the nearest ``vss`` column of metal 4. It gives way
to the metal 5 of other nets by their space, so the upper sink row is covered up to 1.6 um under
the two port trunks above it, and metal 5 of a user's kept its space from the plate stays off the
channels of M14 and M15 (the test ``the_sinks_lie_under_a_vss_plate``). Without it the LEF left a
met5 lane across the whole block over the sinks, where a user's wire coupled 2.88 fF into ``fp``
and 1.12 fF into ``fn`` (the review of the dense layout, D1). The plate adds 2.2 fF to ``fp`` and
1.0 fF to ``fn`` (58.18 fF against 59.53 fF of wiring in all, from 55.97 fF and 58.55 fF), and
lowers bw_n by 0.2 MHz and bw_p by 1.2 MHz at tt 125 C.

Every port, ``vss`` included, ends on metal 5 of its own, where it is labelled in the top cell;
the plate is part of ``vss``. The LEF offers each port only on its metal 5 and obstructs the whole
outline on every layer below, so a user's router reaches a port on metal 5 and crosses the block
only on metal 5 where the LEF leaves a lane, which it no longer does from edge to edge (checked
with ``study/review_dense/free_met5.py`` on the renewed LEF).

Placing blocks side by side
---------------------------

The outline is the outer ring's, and nothing keeps half of a layer's space inside it. Two blocks
placed at the LEF's pitch break DRC in every orientation (the review of the dense layout, D2):
taps 0.25 um apart side by side (difftap.3 asks 0.27 um), metal 5 0.81 um apart in a column, and
n-wells 1.09 um and metal 3 and metal 4 0.21 um apart when mirrored top to top. A user must keep
1.6 um between blocks on metal 5, or the block must draw a halo of half each space (tap 0.135 um,
n-well 0.635 um, metal 3 and metal 4 0.15 um, metal 5 0.8 um), up to 151 um2 more if the outline
grows by 0.8 um on every side.
No halo is drawn yet; the case is listed as ``tests:abutment``.

Area
----

The block measures 48.51 um by 44.31 um, 2149.5 um2 with the outer ring, against 3000 um2 for the
specification's row and 1500 um2 for its stretch row. The gates take 805.2 um2 of it. The cores
of the arrays, each with the clearance that a ring would keep, take 1539 um2, and the n-tap rings
and wells, the tap rows, the outer ring, the space between tiles and the unused corners of the
rows take the other 610 um2.

Three layouts were drawn towards the stretch row, each on the one before. Each was judged by
``signoff run signoff/cccdta.toml`` on its working tree on 2026-12-24, and the first two are kept
as patches against the commit that brought the tuning range in ``study/layout_attempts``.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - area (um2)
     - worst rows after extraction
     - cost
   * - the block before
     - a p-tap ring around each nfet tile and around the n-well of each pfet tile
     - 2935
     - bw_n 65.8 MHz, offset_cold -1.368 uA, chain_alpha_n_cold 0.9503
     -
   * - 1, shared substrate taps
     - no ring around an nfet tile and no p-tap ring around an n-well, two p-tap rows across the
       block
     - 2600.8
     - bw_n 65.2 MHz, offset_cold 1.505 uA (fails), chain_alpha_n_cold 0.9536
     - none in the rows. The n-wells are no longer each inside a p-tap ring.
   * - 2, short end dummies
     - dummies of 0.5 um on the long-channel arrays
     - 2391.9
     - bw_n 65.4 MHz, offset_cold -1.680 uA (fails), chain_alpha_n_cold 0.9512
     - none in the rows
   * - 3, packing, kept
     - all pfets on vdd in one well, the mirror beside the PMOS bias, each cascode stacked over
       a common-gate tile, the 0.3 um space between tiles
     - 2149.5
     - bw_n 63.7 MHz, offset_cold 1.356 uA, chain_alpha_n_cold 0.9539
     - bw_n 2.1 MHz lower than before the attempts

Attempt 3 as kept has no wiring over M14 and M15 as well, and the ``vss`` plate over them, which
move bw_n to 64.0 MHz at tt 125 C and bw_p to 173.0 MHz and leave every other figure as it was
(see "Results"). In every attempt DRC and LVS passed
and every row but offset_cold held at every corner, with the same figures where the row is not
drawn over mismatch (alpha_n 0.9822, Rp 1.764 kOhm to 2.587 kOhm, gm 0.160 mS).

The offset rows failed in attempts 1 and 2 with no change to the circuit. The kit draws each
instance's mismatch in the order of the extracted netlist, and every placement orders the
instances anew, so each layout gets a fresh draw of the 40 samples. The study's budget puts the
offset at tt -40 C, ``z`` at a second block, at 1.391 uA (sigma 0.450 uA), and the 500 samples of
*CCCDTA offset over the kit's mismatch* read a sigma of 0.462 uA there (1.435 uA). Over these draws, the
40-sample figure at tt -40 C read 1.356 uA to 1.680 uA, and at tt 27 C 1.171 uA to 1.444 uA. The
row therefore holds at the expected offset with 7% in hand, which is less than the scatter of a
40-sample figure (about 11% of sigma), and two of the four placements drawn so far missed it. This
is listed in signoff/pending as ``tests:offset_cold_draw``.

The bw_n of 64.0 MHz against 65.8 MHz before was traced by putting the extracted capacitance of
attempt 2 back on one net at a time of the kept block, in the ``ac`` bench at tt 125 C. The
coupling of ``vcp`` (36.2 fF against 28.4 fF) gives back 1.2 MHz and that of ``z`` 1.0 MHz, and
``md`` none. Placing the cascodes M26 and M11 over the mirror, or the mirror at the other end of
its tile, moved bw_n by less than 0.5 MHz in five placements, so it is left as a listed miss,
``tests:bw_n_layout``.

Gate area that the offset row needs
-----------------------------------

The 1500 um2 stretch row is out of reach for this circuit. *Gate area of the CCCDTA's offset row*
(``study/area_offset/report.rst``) takes the offset budget at tt -40 C with ``z`` at a second
block, and spreads the gate area of the three matched pairs so as to meet the row with the least
total. The mirror is capped at 158 um2, beyond which bw_n falls under 55 MHz at tt 125 C.

.. list-table::
   :header-rows: 1

   * - pair
     - share of the variance
     - drawn (um2)
     - least at 1.5 uA (um2)
     - least at 1.2 uA (um2)
   * - M16/M17 mirror
     - 41.8%
     - 127.7
     - 133.5
     - 158.0
   * - M14/M15 sinks
     - 37.4%
     - 220.4
     - 166.0
     - 319.3
   * - M1/M4 sources
     - 20.8%
     - 118.8
     - 90.8
     - 174.7
   * - block, with the bias devices that copy the units and the devices outside the pairs
     -
     - 805.2
     - 697.6
     - 1048.6

The drawn split is within 2.5% of the best one, so no circuit-free redraw takes gate area away
without giving up the 7% that the offset keeps under its limit, and that margin is already the
draw's scatter. At the 2.67 um2 of layout per um2 of gate of the kept block, the least gate at the
limit is 1862 um2 of layout. The circuit change that goes furthest in the report (sources at IB1
and sinks at 2 IB1, with the sink unit at W/L / 1.5) needs 512 um2 of gate at 1.5 uA, that is
1367 um2 at this block's ratio, at the cost of Rp and Rn up to 3.70 kOhm at tt 125 C against the
4 kOhm limit. That change is left for the circuit, not the layout.

Results
-------

``signoff run signoff/cccdta.toml`` on the working tree of the commit that brings the dense layout
(2026-12-24) ended SIGNOFF PASS. DRC passed in KLayout and Magic,
LVS matched, and every row held on the extracted netlist at the seven corners and over the
40-sample Monte Carlo, with the six planted faults caught.

.. list-table::
   :header-rows: 1

   * - row
     - this block
     - before the dense layout
   * - alpha_n (tt -40 C)
     - 0.9822
     - 0.9822
   * - Rp (tt -40 C to tt 125 C)
     - 1.764 kOhm to 2.587 kOhm
     - 1.764 kOhm to 2.587 kOhm
   * - gm (tt 125 C)
     - 0.160 mS
     - 0.160 mS
   * - bw_p and bw_n (tt 125 C)
     - 173.0 MHz and 64.0 MHz
     - 173.5 MHz and 65.8 MHz
   * - offset at three sigma (tt 27 C), standalone and chained
     - 1.175 uA and 1.169 uA
     - -1.171 uA and -1.177 uA
   * - offset at three sigma (tt -40 C)
     - 1.356 uA
     - -1.368 uA
   * - alpha_n of a block driving a second one, minus three sigma (tt -40 C)
     - 0.9539
     - 0.9503
   * - tune rows
     - 0.9625 to 0.9915
     - 0.9625 to 0.9915
   * - supply current
     - 182.4 uA to 186.4 uA
     - 182 uA to 186 uA

The offsets are 40-sample figures and move with the draw (see "Area").

The extracted netlist holds the capacitance of the wiring and no wire resistance
(``parasitics = "c"``, the default). It also counts the diffusion of each end dummy whose
terminals share one net a second time, so its bandwidths read about 6% (bw_p) and 3% (bw_n) low
against a netlist that counts each net's diffusion once (*CCCDTA extraction with wire resistance*,
listed as ``tests:dummy_diffusion``). Magic counts n-well capacitance on ``p`` and ``n`` by area and
perimeter, and the kit's well diode gives about twice as much (see the design review of the
layout, L5).
