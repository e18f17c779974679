CCCDTA benches
==============

The block's specification is held by plain ngspice decks in ``benches/``, which ``signoff run
signoff/cccdta.toml`` runs at the seven corners and over the kit's mismatch. Each deck instantiates
``cccdta`` by name, feeds it from ``{vdd}``, takes IB1 and IB2 of 20 uA into the bias pins from
sources on the same supply, and prints its figures as ``name = value`` in the units of the locked
limits. A deck uses one ngspice thread and no seed of its own, because signoff supplies the models,
corner, temperature and mismatch seed.

Benches
-------

========== ============================ ====== ===============================================================
bench      figure                       unit   condition
========== ============================ ====== ===============================================================
dc         alpha_p, alpha_n             ratio  chords from zero to +-2.5, 5, 7.5 and 10 uA, eight values each,
                                               alpha_n taken as -(Iz(In) - Iz(0)) / In, the other input open
dc         lin_err_pct                  %      largest departure of either chord from 1 over +-20 uA
rin        rp, rn                       kOhm   voltage at the input for a unit AC current, 1 kHz
gm         gm                           mS     Ix out of ``x`` (held at ``vref``) for Vz 1 mV either side of
                                               ``vref``
ac         bw_p, bw_n                   MHz    -3 dB of Iz into 1 kOhm against Ip and In
offset     iz                           uA     Iz into 1 kOhm with both inputs open
supply     idd                          uA     current out of the supply, the two bias sources included
chain      alpha_p, alpha_n, iz         ratio, ``z`` of one block into ``p`` of a second, and of another into ``n``
                                        uA     of a fourth, each block with its own bias and the first's ``x``
                                               at ``vref``: the chords and offset of the driving blocks
chain_mc   iz, alpha_p, alpha_n         uA,    one value each for mismatch: the offset with ``z`` at a second
                                        ratio  block's ``n``, and the chords from -10 uA to +10 uA
chain_x    gm                           mS     ``x`` into ``p`` of a second block, ``z`` through 1 kOhm to
                                               ``vref`` moved 1 mV either side by a source in series
========== ============================ ====== ===============================================================

The rows of the specification judge dc, rin, gm, ac, offset and supply. Rows of our own judge the
block driving a second block, with the specification's limits: ``chain_alpha_p`` and
``chain_alpha_n`` at every corner, ``chain_offset`` over 40 mismatch samples at tt 27 C with the
3 sigma statistic, ``chain_offset_corners`` at every corner, ``chain_alpha_p_cold`` and
``chain_alpha_n_cold`` over 40 mismatch samples at tt -40 C, and ``chain_gm`` at every corner. A row
over mismatch takes one value a sample, which is why chain_mc prints each figure once.

Every row is judged on the netlist that signoff extracts from the block's
layout (wiring capacitance, no wire resistance). The figures on the schematic
below come from the runs made before the layout existed.

Results after extraction
------------------------

From ``signoff run signoff/cccdta.toml`` on commit 429b856 (2026-12-24), which
ended SIGNOFF PASS.

=================================== ============ ==================== =========================
row                                 limit        worst                where
=================================== ============ ==================== =========================
alpha_p                             0.95 to 1.05 0.984                ff 27 C
alpha_n                             0.95 to 1.05 0.983                ff 27 C
rp                                  1 to 4       1.401 kOhm           tt -40 C
rn                                  1 to 4       1.401 kOhm           tt -40 C
gm                                  0.1 to 0.4   0.162 mS             tt 125 C
bw_p                                at least 50  156.3 MHz            tt 125 C
bw_n                                at least 50  56.2 MHz             tt 125 C
offset (3 sigma, 40 samples)        +-1.5        1.150 uA             tt 27 C
offset_corners                      +-1.5        -0.031 uA            tt -40 C
area                                at most 3000 2649 um2             whole cell
area_stretch (stretch)              at most 1500 2649 um2, missed     whole cell
idd (stretch)                       at most 250  206.5 uA             tt 125 C
linear_range (stretch)              at most 1    3.33 %, missed       ff 27 C
chain_alpha_p                       0.95 to 1.05 0.984                ff 27 C
chain_alpha_n                       0.95 to 1.05 0.983                ff 27 C
chain_offset (3 sigma, 40 samples)  +-1.5        1.143 uA             tt 27 C
chain_offset_corners                +-1.5        -0.046 uA            tt -40 C
chain_alpha_p_cold (3 sigma)        0.95 to 1.05 0.985                tt -40 C
chain_alpha_n_cold (3 sigma)        0.95 to 1.05 0.964                tt -40 C
chain_gm                            0.1 to 0.4   0.162 mS             tt 125 C
=================================== ============ ==================== =========================

Results on the schematic
------------------------

From ``signoff run signoff/cccdta.toml`` on commit 91b09b7 (2026-12-24), which ended SIGNOFF OPEN
with every schematic item passing and both planted faults caught.

=================================== ============ ==================== =========================
row                                 limit        worst                where
=================================== ============ ==================== =========================
alpha_p                             0.95 to 1.05 0.984                ff 27 C
alpha_n                             0.95 to 1.05 0.983                ff 27 C
rp, rn                              1 to 4 kOhm  1.401, 1.401 kOhm    tt -40 C
gm                                  0.1 to 0.4   0.162 mS             tt 125 C
bw_p                                >= 50 MHz    293 MHz              tt 125 C
bw_n                                >= 50 MHz    62.9 MHz             tt 125 C
offset, 40 samples, 3 sigma         +-1.5 uA     -1.103 uA            tt 27 C
offset_corners                      +-1.5 uA     -0.031 uA            tt -40 C
idd (stretch)                       <= 250 uA    206 uA               tt 125 C
linear_range (stretch)              <= 1 %       3.33 % (missed)      ff 27 C
chain_alpha_p                       0.95 to 1.05 0.984                ff 27 C
chain_alpha_n                       0.95 to 1.05 0.983                ff 27 C
chain_offset, 40 samples, 3 sigma   +-1.5 uA     -1.109 uA            tt 27 C
chain_offset_corners                +-1.5 uA     -0.046 uA            tt -40 C
chain_alpha_p_cold, 3 sigma         0.95 to 1.05 0.986                tt -40 C
chain_alpha_n_cold, 3 sigma         0.95 to 1.05 0.964                tt -40 C
chain_gm                            0.1 to 0.4   0.162 mS             tt 125 C
=================================== ============ ==================== =========================

The stretch row of linearity stays missed, because the folding cascode carries IB1 minus the input,
so the chord at 20 uA falls to about 0.97 (see the design review, R-C3). The area rows need the
layout and are judged above.

Faults and tests
----------------

The faults of the block, each a patch applied to a copy and built with
``make views``, were all caught in the same run on commit 429b856.

=============================== ===================================================== ====================
fault                           patch                                                 caught by
=============================== ===================================================== ====================
``m17_w_halved``                M17 at half width in the netlist of record and in the ``alpha_n`` (0.525 at
                                layout, where it moves to an array of its own         ss 27 C), LVS clean
``z_via_removed``               the via3 under the first track of ``z`` left out      ``lvs``
``p_n_short``                   the tracks of ``n`` wired with those of ``p``         ``lvs``
``block_mirror_l``              M16/M17 drawn at L = 1.87 um against 1.85 um          ``lvs``
``m22_m23_gates_swapped``       ``z`` and ``vref`` swapped on the instance lines of   ``lvs``
                                M22 and M23 in the netlist of record
``m22_m23_ports_swapped``       ``z`` and ``vref`` swapped in the ``.subckt`` line    ``lvs`` (port order)
=============================== ===================================================== ====================

Before the layout, the first and the last were caught on the schematic, by
``alpha_n/schematic`` and ``gm/schematic`` on commit 91b09b7.

The figure code of every bench is tested against ``tests/cases/linear_cccdta.spice``, a stand-in of
controlled sources whose figures are known by hand (``python/tests/test_benches.py``). It gives
alpha_p = 0.98 and alpha_n = 1.02, and an ``n`` path of the wrong sign reads alpha_n = -1.02 with a
linearity of 202%. The linearity takes the worse input in both orders, Rin is 1.5 kOhm, gm 0.2 mS,
the bandwidth that of 1.5 kOhm with 1 pF, the offset 0.1 uA and the supply current 140 uA.
``python/tests/test_agreement.py`` runs the sizing code and the dc, rin and gm benches at tt 27 C
with IB1 = IB2 = 20 uA and requires alpha_p, alpha_n, Rp, Rn and gm to agree within 15%. They agree
within 0.8%.
