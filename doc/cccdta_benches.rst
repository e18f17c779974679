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
tune       alpha_least, alpha_greatest  ratio  least and greatest chord of alpha_p and alpha_n over IB1 from
                                               2.5 uA to 50 uA at IB2 = 20 uA and IB2 likewise, chords to 1/4
                                               to 1 of min(IB1/2, 10 uA) either way
========== ============================ ====== ===============================================================

The rows of the specification judge dc, rin, gm, ac, offset and supply. Rows of our own judge the
block driving a second block, with the specification's limits: ``chain_alpha_p`` and
``chain_alpha_n`` at every corner, ``chain_offset`` over 40 mismatch samples at tt 27 C with the
3 sigma statistic, ``chain_offset_corners`` at every corner, ``chain_alpha_p_cold`` and
``chain_alpha_n_cold`` over 40 mismatch samples at tt -40 C, and ``chain_gm`` at every corner. A row
over mismatch takes one value a sample, which is why chain_mc prints each figure once.

``offset_cold`` judges the offset over 40 mismatch samples at tt -40 C with the 3 sigma statistic and
the limits of ``offset``, because the Monte Carlo of the netlist of record spreads most at that corner
(*CCCDTA offset over the kit's mismatch*, Results). On the netlist extracted from the layout built at
commit 9e0169d, ``signoff sim signoff/cccdta.toml offset --corner tt_cold -j 2`` on 2026-12-24 read
-1.159 uA for the mean minus 3 sigma and +0.998 uA for the mean plus 3 sigma.

``tune_alpha_least`` and ``tune_alpha_greatest`` hold the tune bench's figures to 0.95 to 1.05 at
every corner. ``tune_alpha_least_hot`` and ``tune_alpha_greatest_hot`` do the same at ss, ff, sf and
fs with the temperature set to 125 C by the row's ``at`` key, because the bias block will give its
greatest currents at ff 125 C. tt at 125 C is the corner tt_hot already, so those rows leave it out.

Every row is judged on the netlist that signoff extracts from the block's
layout (wiring capacitance, no wire resistance). The figures on the schematic
below come from the runs made before the layout existed.

Tuning range
------------

The bias block will set IB1 and IB2 over 16 codes, and alpha_p and alpha_n must stay within 0.95 to
1.05 for IB1 from 2.5 uA to 50 uA at IB2 = 20 uA and for IB2 over the same range at IB1 = 20 uA. The
tune bench sweeps IB1 over 2.5, 5, 10, 20, 30, 40 and 50 uA with IB2 at 20 uA, and then IB2 over the
same values with IB1 at 20 uA. The point where both are 20 uA is run once, so there are 13 points.
At each point the bench takes Iz with both inputs open and the chords to 1/4, 1/2, 3/4 and 1 of
k = min(IB1/2, 10 uA) in each sign, as the dc bench takes its chords. The folding cascode carries IB1
less the input, so the chords shrink with IB1. At IB1 = 2.5 uA they reach +-1.25 uA, and at
IB1 = 20 uA they are the dc bench's chords of +-2.5 uA to +-10 uA. All points run in one ngspice
start, with ``alter`` on the bias sources, because every start loads the kit for about 5 s.

The deck prints one line for each chord, which signoff does not read as a figure, for example::

    tune ib1 5E-05 ib2 2E-05 alpha_n -1E-05 0.879003

The bench's ``post`` script, ``python/cccdta_tune.py``, reads these lines from the run's log and
requires each of the 13 points, with its eight chords on each input and nothing more. It prints
``alpha_least`` and ``alpha_greatest``, and a line for each that gives the point and the chord, for
example ``least alpha_n 0.879003 at IB1 50 uA, IB2 20 uA, In -10 uA``. A missing point or chord, a
line that does not read, a value that is not a finite number, a log without any chord line and a
missing log each make the script exit with status 1, and signoff then reports the row as not
measured.

Before the tuning-range change, ``signoff sim signoff/cccdta.toml tune -j 2`` on 2026-12-24 on the
netlist extracted from the layout built at commit 9e0169d found every least at IB1 = 50 uA on
alpha_n with the chord to In = -10 uA, from 0.769 (sf 27 C) to 0.933 (fs 27 C), so both least rows
missed at every corner. Each run makes 221 operating points and took 14.5 s to 28.1 s, with two runs
in parallel on a machine shared with other jobs, and the 11 runs of the four rows took 2 min 5 s of
wall time on two cores, extraction included. After the change the least reads 0.9625 to 0.9673 and
the greatest 0.9902 to 0.9915 (table below).

Results after extraction
------------------------

From ``signoff run signoff/cccdta.toml`` on the working tree of the commit that brought the dense
layout (2026-12-24), which ended SIGNOFF PASS. Before the dense layout, at commit 3e37b59, the same
run read bw_p 173.5 MHz, bw_n 65.8 MHz, the offset -1.171 uA, offset_cold -1.368 uA, the chained
offset -1.177 uA, chain_alpha_n_cold 0.9503 and 2935 um2. For commit 429b856, before the tuning
range, it read alpha_n 0.983, Rp 1.401 kOhm, bw_n 56.2 MHz, the offset 1.150 uA and
chain_alpha_n_cold 0.964. The 40-sample figures move with the order of the extracted instances,
which every placement changes (*CCCDTA layout*, section "Area").

=================================== ============ ==================== =========================
row                                 limit        worst                where
=================================== ============ ==================== =========================
alpha_p                             0.95 to 1.05 0.9832               tt -40 C
alpha_n                             0.95 to 1.05 0.9822               tt -40 C
rp                                  1 to 4       1.764 kOhm           tt -40 C
rn                                  1 to 4       1.764 kOhm           tt -40 C
gm                                  0.1 to 0.4   0.160 mS             tt 125 C
bw_p                                at least 50  173.0 MHz            tt 125 C
bw_n                                at least 50  64.0 MHz             tt 125 C
offset (3 sigma, 40 samples)        +-1.5        1.175 uA             tt 27 C
offset_cold (3 sigma, 40 samples)   +-1.5        1.356 uA             tt -40 C
offset_corners                      +-1.5        -0.025 uA            tt -40 C
area                                at most 3000 2149.5 um2           whole cell
area_stretch (stretch)              at most 1500 2149.5 um2, missed   whole cell
idd (stretch)                       at most 250  186.4 uA             tt 125 C
linear_range (stretch)              at most 1    4.65 %, missed       tt -40 C
chain_alpha_p                       0.95 to 1.05 0.9833               tt -40 C
chain_alpha_n                       0.95 to 1.05 0.9818               tt -40 C
chain_offset (3 sigma, 40 samples)  +-1.5        1.169 uA             tt 27 C
chain_offset_corners                +-1.5        -0.040 uA            tt -40 C
chain_alpha_p_cold (3 sigma)        0.95 to 1.05 0.9844               tt -40 C
chain_alpha_n_cold (3 sigma)        0.95 to 1.05 0.9539               tt -40 C
chain_gm                            0.1 to 0.4   0.159 mS             tt 125 C
tune_alpha_least                    0.95 to 1.05 0.9625               tt -40 C
tune_alpha_greatest                 0.95 to 1.05 0.9902               tt -40 C
tune_alpha_least_hot                0.95 to 1.05 0.9641               ff 125 C
tune_alpha_greatest_hot             0.95 to 1.05 0.9906               sf 125 C
=================================== ============ ==================== =========================

Results on the schematic
------------------------

Before the layout and before the tuning-range change, from ``signoff run signoff/cccdta.toml`` on commit 91b09b7 (2026-12-24), which ended SIGNOFF OPEN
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

The tune bench and its script are tested in ``python/tests/test_tune.py``. The script is given logs
written by the test, in which the least and the greatest chord lie at two different points in either
order, and it must fail on a chord line without its value, a garbled or non-finite value, a missing
point or chord, a point outside the sweep and a log without chord lines. On the linear stand-in the
deck reads 0.98 and 1.02 at every chord. A second stand-in, ``tests/cases/tuned_cccdta.spice``, has
alpha_p = 1 - 1000 IB1 + 1000 Ip and alpha_n = 1 + 1000 IB2 + 1000 In, so every chord is known by
hand and a chord taken at the wrong point or the wrong fraction of k reads another value. Its least
is 0.94 at IB1 = 50 uA and Ip = -10 uA, and its greatest 1.06 at IB2 = 50 uA and In = +10 uA. The
last test runs the point at IB1 = IB2 = 20 uA alone on the netlist of record at tt 27 C, and its
chords must equal the dc bench's within 1e-6. They read the same six digits in the run of 2026-12-24.
