CCCDTA topology study
=====================

The paper's CCCDTA cannot be biased from 1.8 V, so we kept its terminal behaviour and device roles
and chose a new input stage and output path. This document records how the choice was made: what
was simulated, what failed, and which rows the chosen circuit meets. *CCCDTA circuit* describes the
chosen circuit, its ports and its device map, and *CCCDTA figures of the netlist of record* holds
every figure of it at every corner.

Method
------

Each candidate is a device table under ``study/candidates/``, typed into a netlist by
``designs/cccdta/make_netlist.py`` and run by ``study/cccdta_study.py`` at the seven corners of the
specification and at ss -40 C, the slow and cold crossing. One ngspice run per corner and case, each
in a folder of its own, prints:

* standalone, with ``z`` into 1 kOhm to ``vref`` and ``x`` held at ``vref``: alpha_p and alpha_n as
  chords over +-2.5, 5, 7.5 and 10 uA (alpha_n taken as -(Iz(In) - Iz(0)) / In), Rp and Rn at 1 kHz,
  gm as dIx/dVz through the block's own ``z``, bw_p and bw_n, Iz with both inputs open, the supply
  current, and Vds - Vdsat of every device at zero input and at +-10 uA on each input;
* the ``z`` chain: block a's ``z`` into ``p``, then ``n``, of a second block with its own bias, with
  a's ``x`` at ``vref``. It gives the chain gain against the product of the standalone gains, a's
  alpha, offset and headroom with ``z`` at the second block's input voltage;
* the ``x`` chain: a's ``x`` into ``p`` of the second block, with a's ``z`` through 1 kOhm to ``vref``,
  for gm and headroom;
* the offset budget: a 0 V source in series with each device's gate is moved by 1 mV, and the change
  of Iz times the kit's Vth mismatch (3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8 over
  the square root of the device's gate area) is that device's sigma at ``z``;
* the Monte Carlo: the kit's mismatch section (``tt_mm``, ``ss_mm``) at a corner, one ngspice run per
  sample with ``.option seed=N``, N = 1 to 40.

The design targets are those of the plan, tighter than the specification to leave room for
extraction: bw_p and bw_n of at least 55 MHz at tt 125 C, |mean| + 3 sigma of the offset at most
1.2 uA at every corner standalone and chained, alpha_p and alpha_n at least 0.98 at every corner and
inside 0.95 to 1.05 at minus three sigma with the chained load at tt -40 C, and at least 50 mV of
Vds beyond Vdsat for every device at every corner.

Recorded attempts
-----------------

Eight circuits were run through the same driver, each at all eight corners with its chains and the
offset budget, and with the 40-sample Monte Carlo at tt 27 C, or at tt -40 C for attempts 6 and 8. The worst figure of
each, with its corner, was tabulated in *CCCDTA figures of the netlist of record* as generated at
commit 9e0169d. That document now holds the figures of the netlist of record after the tuning-range
change, and ``study/results/`` holds the full tables of attempts 1 to 5.

=== ================================= ==================================================================
#   circuit                           outcome
=== ================================= ==================================================================
1   the paper's mixed translinear     Does not bias. The loop branch carries 10.8 uA of the 20 uA asked
    loop as drawn, loop devices at    at tt 27 C and 4.4 uA at tt -40 C, its source and sink are in
    W/L 200 (NMOS) and 400 (PMOS)     triode at every corner (M14 232 mV and M8 124 mV short of Vdsat at
                                      tt), and Rin reads 6.5 kOhm to 620 kOhm. The slide text lacks the
                                      figure of the whole circuit, so the input stage decides.
2   candidate A, NMOS mirrors 12/3,   bw_p 23.5 MHz at tt 125 C, the ``p`` common-gate device 11 mV into
    PMOS mirrors 36/3                 triode at tt 125 C (D2), and a Monte Carlo offset of 2.15 uA at
                                      tt 27 C with a mean of -0.83 uA (D1).
3   candidate A, PMOS mirrors 22/1.8  bw_p rises to 44.6 MHz at tt 125 C, still under 55 MHz, and the
                                      offset stays at 2.16 uA.
4   candidate B, NMOS common gate at  Standalone it misses only bw_n (26.3 MHz at tt 125 C, one PMOS
    a 1.1 V gate bias                 mirror of 36/3). Chained, ``z`` sits at 0.27 V to 0.39 V and the
                                      ``p`` common-gate device falls up to 155 mV into triode (R1), so B
                                      is dropped on the chained case.
5   candidate C as first sized        Meets alpha, Rin, bw and headroom, but the chained offset budget
                                      reaches 1.72 uA at ss -40 C, over the 1.5 uA of the
                                      specification, and the Monte Carlo gives 1.34 uA at tt 27 C.
6   C cascoded, balanced ``z``, first Meets every target, with the Monte Carlo at tt -40 C at 1.06 uA
    allocation (1423 um2 of gate)     standalone and 1.08 uA chained (seeds 1 to 40), but the area
                                      estimate is 4071 um2, over the 3000 um2 of the specification. Its
                                      least chained margin is 48 mV (M17, tt -40 C), because its ``vcp``
                                      diode was tuned before the last change of the sinks.
7   C cascoded, netlist of record     Every target met at every corner except the offset at -40 C
    (828 um2 of gate)                 (1.29 uA chained in the Monte Carlo), with an area estimate of
                                      2734 um2.
8   C cascoded, allocated for 1.2 uA  The allocation that the budget of attempt 7 asks for to reach
    at -40 C (976 um2 of gate)        1.2 uA at -40 C. Its area estimate is 3030 um2, over the limit.
                                      Its Monte Carlo at tt -40 C reads 1.19 uA standalone
                                      and 1.21 uA chained, so even this allocation only touches
                                      the target, at an area past the limit.
=== ================================= ==================================================================

The chosen circuit
------------------

Attempt 7 was the netlist of record until the tuning range was added (section "Tuning range"), which
kept its topology and changed its currents and sizes. Attempt 7 is candidate C with the changes that the review of the plan asked for, and one more.

* The outputs at ``z`` are cascoded, the mirror's diode side too (M26 and M20, each with its body at
  its source so that the cascode bias stays above the sink that sets it). The chained offset now
  equals the standalone one to within 0.02 uA at every corner.
* The folding sinks carry 3 IB1 instead of 4, so the folded cascodes and the ``n`` side mirror carry
  IB1 and not 2 IB1. At +10 uA the cascode still carries 10 uA. The mirror's share of the offset falls
  with its current, and at a fixed pole its sigma falls with the square root of the current.
* The two quiescent currents at ``z`` are equal (the mirror output and the ``p`` cascode both carry
  IB1), so the source and the sink that the first sizing of C placed at ``z`` were dropped. Four
  fewer devices meet at ``z``, and a common error of the sinks or of the sources cancels, which
  leaves six devices in the offset.
* The sinks' and sources' Vdsat was chosen from the headroom of the ``n`` side, where M11 has to fit
  between the folding node and the mirror's gate, and their area in proportion to their mismatch
  coefficients (sigma share times the square root of the area) with the mirror held at the area
  that bw_n allows.

The chosen sizes meet the design targets at every corner but the offset at -40 C:

=====================================  ==================  ====================  ==========
row                                    worst case          figure                target
=====================================  ==================  ====================  ==========
alpha_p, alpha_n                       alpha_n, tt -40 C   0.9842 chained        >= 0.98
alpha_n at minus three sigma, chained  tt -40 C            0.9641                >= 0.95
Rp, Rn                                 tt -40 C, tt 125 C  1.40 kOhm, 2.05 kOhm  1 to 4
bw_p, bw_n at tt 125 C                 bw_n                62.9 MHz              >= 55
Vds - Vdsat                            M11, sf 27 C        76 mV                 >= 50
gm in the ``x`` chain                  tt 125 C            0.162 mS              0.1 to 0.4
offset, tt 27 C, Monte Carlo           chained             1.11 uA               <= 1.2
offset, worst corner, budget           tt -40 C chained    1.27 uA               <= 1.2
offset, worst corner, Monte Carlo      tt -40 C chained    1.29 uA               <= 1.2
area estimate                          whole cell          2734 um2              <= 3000
=====================================  ==================  ====================  ==========

The offset at -40 C is the row that the study cannot meet together with the area. Its recorded
attempts are attempts 5 to 8 of the table above. The first sizing of C misses it through its drift
with the ``z`` voltage. The cascoded circuit with its first allocation meets it (1.08 uA chained in
the Monte Carlo at tt -40 C) at an estimated 4071 um2. The allocation that the budget asks for at
1.2 uA lands at 3030 um2 and reads 1.21 uA chained, and the netlist of record, which keeps 8.9% of
the area limit in hand for the layout, reads 1.29 uA chained at tt -40 C and 1.28 uA at ss -40 C.
That best figure is inside the 1.5 uA of the specification by 0.21 uA. The 500-sample Monte Carlo of
attempt 7 (``make mc MC_WORKERS=3`` at 9e0169d) read 1.27 uA chained at tt -40 C and at most
1.10 uA at every other corner. *CCCDTA offset over the kit's mismatch* now holds 500 samples a corner
of the netlist of record after the tuning range was added (``make mc MC_WORKERS=4`` on
2026-12-25), which read 1.44 uA chained at tt -40 C, 1.21 uA to 1.23 uA at the five corners at
27 C and 1.02 uA at tt 125 C. The sinks' sigma grows as their gm/Id, and their gm/Id is held by the
``n`` side headroom (M11 runs 76 mV to 137 mV beyond Vdsat), so a lower offset at this area needs a
circuit change in the ``n`` path, not a different allocation.

Hand analysis and Monte Carlo against the budget
------------------------------------------------

At tt 27 C the sizing code reads Rp = 1.687 kOhm, alpha_p = 0.979, alpha_n = 0.978 and gm = 0.202 mS
against the simulated 1.692 kOhm, 0.987, 0.986 and 0.197 mS. The 40-sample Monte Carlo at tt 27 C
gives a sigma of 0.355 uA standalone against a budget of 0.353 uA, 0.6% above it (the first sizing
of C read 7% above in the plan's study). The chained run gives the same sigma with a mean 0.006 uA
further from zero. At tt -40 C and ss -40 C the Monte Carlo sigma (0.409 uA and 0.408 uA) equals the
budget to within 0.3%, and minus three sigma of alpha_n chained is 0.964 at tt -40 C, inside the
0.95 of V4.

Tuning range
------------

The block is tuned by its bias currents, and the bias block of the next release sets IB1 and IB2
over 16 codes from 2.5 uA to 50 uA. Over that range, at the seven corners and at ff and sf at
125 C, alpha_p and alpha_n must stay inside 0.95 to 1.05 (chords up to min(IB1/2, 10 uA)), every
device must keep 50 mV of Vds beyond Vdsat, and gm must rise with IB2. The netlist of record of
attempt 7 held alpha only to about 36 uA at sf 27 C, and its margins went negative near 30 uA.

The ceiling is set by three stacks between the rails, each at the top of the range:

* the ``n`` side: vdd, the mirror diode M16 (Vsg), the folded cascode M11, the folding node ``fn``
  and the sink M15, so 1.8 V must cover Vsg16 + Vdsat11 + Vdsat15 + 100 mV;
* the PMOS bias: the diode M10 sets ``gpb`` = vdd - Vsg10, which is the drain of the NMOS copy M9,
  so 1.8 V must cover Vsg of the PMOS unit plus the overdrive of the NMOS unit on ``ib1``, both at
  the unit's current;
* the cascode biases: ``vcn`` rises with IB1 until the PMOS unit M27 that feeds it leaves
  saturation, and ``vcp`` falls until M30 does.

Each needs a lower current density in the units and the mirror, that is a larger W/L. At a fixed
gate area a larger W/L raises gm/Id, and with it the offset, while the area row caps the gate area.
The gain at 20 uA adds a fourth bound. The sinks must keep ``fn`` and ``fp`` some 0.15 V to 0.2 V
above their Vdsat, or their output conductance takes alpha under 0.98, but ``fn`` must stay low
enough at 50 uA for M11. The study's driver, ``study/tuning/tuning.py``, sweeps IB1 and IB2 over
2.5 uA to 50 uA in one ngspice run per corner and prints the least and greatest chord, the least
Vds - Vdsat over every device at rest and at the four chord ends, Rp, bw_n and gm at every point.
``study/tuning/report.py`` turns its results into the tables below.

Four attempts were recorded, all with nfet_01v8 and pfet_01v8 only.

=== ===================================== =========================================================
#   circuit                               outcome
=== ===================================== =========================================================
T1  attempt 7 with every PMOS and NMOS    alpha holds to 50 uA at every corner run (0.971 or more),
    unit and the mirror at twice their    but M30 leaves saturation at 40 uA and M11 at 50 uA, up to
    W/L at the same gate area             166 mV short at sf 125 C. The offset budget was not run.
T2  sources of 1.5 IB1 and sinks of       Every device keeps 53 mV or more at every point of the
    2.5 IB1 in units of IB1/4 at half     IB1 sweep at the nine required conditions on the schematic,
    the current density of attempt 7,     and of the IB2 sweep at the six corners run with this
    a mirror of W/L 56, wider cascodes,   transconductor, with alpha 0.965 to 0.992 and 0.982 at
    a tail and IB2 diode of W/L 40 and a  20 uA. The offset budget is 0.387 uA at tt 27 C and
    load of 4/1                           0.453 uA at tt -40 C, and the gate area 1028 um2 against
                                          828 um2. At the drawn block's ratio of layout to gate
                                          area (3.65) it needs about
                                          3750 um2, over the 3000 um2 row. The circuit review of
                                          *Design review*, section "Review of the tuning-range
                                          change", was held on this attempt.
T3  T2's current densities at attempt     Margins of 56 mV or more at the six conditions run, but
    7's gate area (units of 4.4/2.55 and  the shorter sinks take alpha at 20 uA to 0.9807 and the
    4.05/2.5, mirror 80/1.13)             offset budget to 0.414 uA at tt 27 C and 0.485 uA at
                                          tt -40 C. Its arrays still drew to 2627 um2 of tiles,
                                          about 3150 um2 of block.
T4  the netlist of record: sources and    Signed off (*CCCDTA layout*). Every device keeps 50 mV up
    sinks of T2 in units of IB1/2 drawn   to 35 uA at every condition after extraction, and up to
    as two fingers, at 0.8 times the      45 uA at four of ten, with alpha 0.963 to 0.992 over the
    current density of attempt 7, a       whole range. At 50 uA M11 (sf, ss, tt, ss -40 C) and M27
    mirror of W/L 26, M28 1/2, M29 2.6/1  (tt 125 C) fall short, by 42 mV at most (sf 125 C).
=== ===================================== =========================================================

Between T3 and T4, units of IB1/2 at 6.15/3.0 and 5.6/2.8 with M28 at 1.24/2 put the folding nodes too low, and alpha at
20 uA fell to 0.969. With M28 at 1.1/2 on T4 the margins held to 40 uA at every condition (-15 mV
at 50 uA), but alpha at 20 uA fell to 0.9795, under the 0.98 that extraction needs in hand, so
M28 stayed at 1/2. The device tables of T1 to T3 and of the M28 variant are kept in ``study/tuning/``, and their
figures are the schematic runs of
``python3 study/tuning/tuning.py`` on 2026-12-24: T1 at six conditions (tt, sf, tt -40 C and tt,
ff, sf at 125 C) and four values of IB1, T2 at the nine conditions and every value, T3 at six
conditions and three values, T4 and its M28 variant at ten conditions (ss -40 C added) and every
value.

So the whole range with 50 mV everywhere was reached only by T2, which does not fit the area row,
and at the area that fits, the offset and the gain at 20 uA leave room for about 35 uA to 45 uA of
headroom. The 50 uA point needs the units and the mirror at about half of attempt 7's current
density (T2). What lies between T2 and T4 is about 800 um2 of layout, which the dense layout of
the next issue may free (*CCCDTA layout*, the stretch row on area), or a circuit change that
takes the mirror out of the ``n`` stack's headroom. The range missed stays in the pending list.

The netlist of record after extraction (``signoff extract`` of the layout at the commit that
brings this section, then ``python3 study/tuning/tuning.py build/tuning/extracted.spice --points
2.5,5,10,12.5,15,20,30,35,40,45,50 --workers 3`` and ``study/tuning/report.py``, 2026-12-24):

==========  ===========  =============  ======================  ===========  ============  ========
corner      alpha least  alpha          least margin mV (where) 50 mV up to  bw_n 50 MHz   gm rises
                         greatest                               IB1 uA       from IB1 uA
==========  ===========  =============  ======================  ===========  ============  ========
tt 27 C     0.9650       0.9910         -1 (M11, IB1 50)        40           11.8          yes
ss 27 C     0.9668       0.9913         -29 (M11, IB1 50)       35           11.8          yes
ff 27 C     0.9631       0.9908         29 (M11, IB1 50)        45           11.8          yes
sf 27 C     0.9638       0.9905         -31 (M11, IB1 50)       35           11.4          yes
fs 27 C     0.9661       0.9915         34 (M11, IB1 50)        45           12.1          yes
tt -40 C    0.9625       0.9902         24 (M11, IB1 50)        45           10.3          yes
tt 125 C    0.9657       0.9910         -28 (M27, IB1 50)       40           14.2          yes
ff 125 C    0.9640       0.9907         12 (M27, IB1 50)        45           14.1          yes
sf 125 C    0.9645       0.9906         -42 (M11, IB1 50)       35           13.7          yes
ss -40 C    0.9644       0.9904         -1 (M11, IB1 50)        40           10.3          yes
==========  ===========  =============  ======================  ===========  ============  ========

Alpha holds over the whole range at every condition, so IB1 tunes the block from 2.5 uA to 50 uA
for the gains, and from 2.5 uA to 35 uA with every device 50 mV beyond Vdsat. The points were
taken every 5 uA above 30 uA, so the ceiling lies between the value given and the next point.
bw_n reaches 50 MHz from 10 uA to 14 uA upwards (interpolated between 10 uA and 12.5 uA or between
12.5 uA and 15 uA), and Rp follows IB1 from 12.5 kOhm to 17.0 kOhm at 2.5 uA down to 0.89 kOhm to
1.29 kOhm at 50 uA. IB2 moves neither gain, and gm rises with it at every condition.

Linear range
------------

The stretch row ``linear_range`` asks that the chord gains alpha_p and alpha_n stay within 1% of 1
for inputs up to +-20 uA at IB1 = IB2 = 20 uA (``dc.lin_err_pct``). The netlist of record misses it
by a factor of three, for two reasons that add. The small-signal gain is 1.4% to 1.7% short of 1,
because the folding sinks M14 and M15 run about 0.16 V beyond Vdsat and their gds of 5.7 uS takes a
share of the signal from the 419 uS of the folded cascode M12 (M11 on ``n``). The stage is also
class A. The folded cascode carries IB1 - Ip, so it turns off at Ip = +20 uA and the chord there
falls to about 0.97. The row therefore needs the gain within a few tenths of a percent of 1 first,
and then a folded cascode that still conducts at +20 uA.

We recorded three variants of the netlist of record, each a device table in ``study/linear_range/``
that started as a copy of the record's table. ``study/linear_range/run_attempts.py`` types each
table into a netlist and runs, one ngspice run per corner and case:

* the dc, rin, ac and supply benches at the seven corners, with the ac bench also printing the
  largest magnitude of Iz over its value at 1 kHz for each input;
* Vds - Vdsat of every device and the internal node voltages on the offset bench's circuit (both
  inputs open), which we call the bench point;
* the dc bench and the same margins with IB1 = 50 uA at tt -40 C and sf 27 C, the top of the tuning
  range of 2.5 uA to 50 uA that the block must also hold;
* the offset budget at tt 27 C, in which each gate probe is moved by 1 mV and the change of Iz is
  multiplied by the kit's Vth mismatch over the square root of the gate area.

Every figure below comes from ``python3 study/linear_range/run_attempts.py --jobs 2``, run on
2026-12-24 with ngspice 45, in which the record is the device table of commit 9e0169d. The rows
alpha_p and alpha_n give the chord of the dc bench (+-2.5 uA to +-10 uA) that departs most from 1,
and the least margin is taken over every device at the bench point. With ``--record TABLE`` the
driver lays each attempt's differences from the record of 9e0169d over another table and names
every field that both have changed.

========================== ================================ ============ ============= ==========
table                      change                           lin_err_pct  least margin  gate area
                                                            worst, %     mV            added um2
========================== ================================ ============ ============= ==========
netlist of record          none                             3.33 (ff)    97 (M30, sf)  0
``cascoded_sinks``         cascoded folding sinks           6.37 (ff)    61 (M15, ff)  72.1
``cascoded_sinks_1p5``     as above, 1.5 IB1 in the         0.35         53 (M11, sf)  177.8
                           folded cascodes                  (tt -40 C)
``regulated_1p5``          regulated folded cascodes,       0.30         60 (M41,      131.0
                           1.5 IB1 in the folded cascodes   (tt 125 C)   tt 125 C)
========================== ================================ ============ ============= ==========

The netlist of record of 9e0169d
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

================ ======= ======= ======= ======= ======= ======== ========
figure           tt 27 C ss 27 C ff 27 C sf 27 C fs 27 C tt -40 C tt 125 C
================ ======= ======= ======= ======= ======= ======== ========
lin_err_pct %    3.04    2.77    3.33    2.95    3.14    3.24     3.17
alpha_p          0.9852  0.9864  0.9839  0.9847  0.9857  0.9843   0.9844
alpha_n          0.9843  0.9855  0.9829  0.9836  0.9849  0.9832   0.9837
Rp kOhm          1.692   1.703   1.680   1.698   1.688   1.401    2.044
bw_p MHz         336.3   335.3   337.8   348.6   325.6   360.2    293.2
bw_n MHz         71.0    70.4    71.4    71.6    70.2    78.0     62.9
peak of Iz/Ip dB 0.06    0.06    0.06    0.06    0.07    0.08     0.06
peak of Iz/In dB 0.00    0.00    0.00    0.00    0.00    0.00     0.00
idd uA           204.9   204.8   205.0   204.8   204.9   203.2    206.5
least margin mV  146     121     147     97      121     125      171
device           M31     M30     M15     M30     M31     M31      M31
================ ======= ======= ======= ======= ======= ======== ========

At IB1 = 50 uA, alpha_n is 0.887 at tt -40 C and 0.769 at sf 27 C. M11 is 118 mV and 178 mV into
triode there, and the bias devices M30 and M9 are in triode too (*Circuit review of the CCCDTA
netlist of record*, finding R-C2). The offset budget at tt 27 C is 0.353 uA.

Attempt 1: cascoded folding sinks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each sink gets an NMOS cascode (M33 on ``p``, M34 on ``n``, 5/0.5 in twelve fingers). Their gate
``vcs`` comes from a new diode branch, in which M35 (pfet 2.8/3.35 on ``gpb``) feeds IB1/4 into the
diode M36 (nfet 0.8/2.75). The stack needs more room at the folding node, so M28 goes from L = 2 um
to 2.6 um. This raises ``vcn`` from 1.041 V to 1.113 V and ``fp`` from 0.356 V to 0.418 V at
tt 27 C, with the sinks' drains at 0.263 V.

================ ======= ======= ======= ======= ======= ======== ========
figure           tt 27 C ss 27 C ff 27 C sf 27 C fs 27 C tt -40 C tt 125 C
================ ======= ======= ======= ======= ======= ======== ========
lin_err_pct %    5.28    4.21    6.37    4.61    5.77    5.69     6.02
alpha_p          0.9981  0.9983  0.9978  0.9979  0.9983  0.9980   0.9980
alpha_n          0.9973  0.9975  0.9971  0.9969  0.9976  0.9968   0.9975
Rp kOhm          1.694   1.705   1.683   1.700   1.690   1.402    2.052
bw_p MHz         266.7   268.2   267.4   282.1   255.7   283.4    233.5
bw_n MHz         62.8    61.2    63.6    62.2    62.6    68.7     55.5
peak of Iz/Ip dB 0.22    0.21    0.21    0.18    0.26    0.24     0.22
peak of Iz/In dB 0.00    0.00    0.00    0.00    0.00    0.00     0.00
idd uA           208.5   208.5   208.5   208.2   208.7   206.8    209.8
least margin mV  70      66      61      62      76      65       67
device           M15     M11     M15     M11     M34     M34      M15
================ ======= ======= ======= ======= ======= ======== ========

The small-signal gain is recovered. The chords up to +-10 uA read 0.9968 to 0.9983 at every
corner, against 0.9829 to 0.9864 on the record. The row is missed worse than before (4.21% to 6.37%), because
the cascoded sink no longer gives way when the folded cascode turns off. In an operating point of
the same table at tt 27 C with Ip = +20 uA, ``fp`` runs up to 1.41 V, the common-gate devices leave
saturation and Iz is 18.94 uA, where the record's sink takes up the difference with ``fp`` at
0.49 V and Iz is 19.39 uA. The sinks and their cascodes keep 61 mV to 97 mV beyond Vdsat, and M11
keeps 62 mV at sf 27 C (118 mV on the record). bw_n at tt 125 C falls from 62.9 MHz to 55.5 MHz,
just over the 55 MHz target. At IB1 = 50 uA, alpha_n is 0.882 at tt -40 C and 0.761 at sf 27 C, with
M11 167 mV and 234 mV into triode. The offset budget at tt 27 C is 0.348 uA, since the sinks'
currents are unchanged and the cascodes add 0.008 uA each.

Attempt 2: cascoded sinks and 1.5 IB1 in the folded cascodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

This is attempt 1 with sinks of 3.5 IB1 (seven fingers instead of six), so each folded cascode
carries 1.5 IB1 = 30 uA at rest and still 10 uA at +20 uA. The sink cascodes go to fourteen fingers,
and the mirror M16/M17 and its cascodes M26/M20 go to six fingers, all at the current density of
the record. M28 goes to L = 2.8 um to hold ``fp`` at 0.42 V against the larger Vgs of M12.

================ ======= ======= ======= ======= ======= ======== ========
figure           tt 27 C ss 27 C ff 27 C sf 27 C fs 27 C tt -40 C tt 125 C
================ ======= ======= ======= ======= ======= ======== ========
lin_err_pct %    0.29    0.28    0.31    0.34    0.26    0.35     0.26
alpha_p          0.9983  0.9984  0.9981  0.9981  0.9985  0.9982   0.9983
alpha_n          0.9976  0.9977  0.9974  0.9973  0.9979  0.9972   0.9978
Rp kOhm          1.688   1.700   1.677   1.695   1.684   1.399    2.041
bw_p MHz         306.0   309.4   306.1   325.2   291.9   324.7    269.8
bw_n MHz         67.8    66.1    68.6    67.0    67.8    74.5     60.0
peak of Iz/Ip dB 0.19    0.18    0.19    0.15    0.23    0.21     0.18
peak of Iz/In dB 0.00    0.00    0.00    0.00    0.00    0.00     0.00
idd uA           227.8   227.9   227.7   227.5   228.0   226.0    229.1
least margin mV  70      55      61      53      76      66       67
device           M15     M11     M15     M11     M15     M34      M15
================ ======= ======= ======= ======= ======= ======== ========

The row is met at every corner, at 0.26% to 0.35%, and the chords up to +-10 uA read 0.9972 to
0.9985. In the operating point at tt 27 C, Iz is 19.96 uA for Ip = +20 uA. bw_n at tt 125 C is
60.0 MHz, because the mirror's gm and capacitance grow together. The supply current rises by 23 uA
to 229 uA at most, inside the 250 uA stretch row. The least margin is M11 at sf 27 C with 53 mV. The
offset budget at tt 27 C rises from 0.353 uA to 0.389 uA, because M16/M17 carry 1.5 times and the
sinks 7/6 times their current at the same density. At IB1 = 50 uA the mirror carries 75 uA, and
alpha_n falls to 0.926 at tt -40 C and 0.842 at sf 27 C, with M11 169 mV and 236 mV into triode.

Attempt 3: regulated folded cascodes and 1.5 IB1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempts 1 and 2 add a device to the ``n`` side's stack (vdd, M16, M11, ``fn``, M15, vss), which is
where the tuning range runs out. This attempt keeps the stack and lowers the impedance of the folding
node with a loop instead. Each folded cascode's gate (``vgp``, ``vgn``) is driven by an amplifier
that holds its folding node at a reference ``vfr``:

* a PMOS pair (M36/M37 on ``p``, M41/M42 on ``n``, 5/0.5, bodies at their tail) with a tail of IB1/8
  from ``gpb`` (M35, M40, 1.4/3.35) and an NMOS mirror load (M38/M39, M43/M44, 1/1);
* ``vfr`` from a replica of the folded cascode, M33 (2.5/0.5, gate on ``vcn``, drain on vdd), with a
  sink of IB1/4 (M34, 3.075/3.5), so that the folding nodes keep the record's temperature slope.

The folding nodes sit 65 mV lower than on the record (0.291 V at tt 27 C). The sinks keep no
cascode, and the currents are those of attempt 2. A single NMOS common-source amplifier with its
gate on the folding node was tried first and dropped, because its Vgs sets the node with the wrong
temperature slope (0.60 V at tt -40 C and 0.48 V at tt 125 C in the sizing runs), while M11 needs the
node low when cold and the sink needs it high when hot. The tails were first IB1/4, and we halved
them because the loop peaked more.

================ ======= ======= ======= ======= ======= ======== ========
figure           tt 27 C ss 27 C ff 27 C sf 27 C fs 27 C tt -40 C tt 125 C
================ ======= ======= ======= ======= ======= ======== ========
lin_err_pct %    0.25    0.24    0.26    0.27    0.23    0.29     0.30
alpha_p          0.9986  0.9986  0.9986  0.9985  0.9987  0.9987   0.9979
alpha_n          0.9980  0.9980  0.9979  0.9978  0.9981  0.9978   0.9974
Rp kOhm          1.675   1.687   1.663   1.682   1.670   1.389    2.015
bw_p MHz         233.1   244.1   221.1   235.1   230.5   237.5    209.1
bw_n MHz         86.6    87.2    85.6    84.7    87.9    97.7     75.6
peak of Iz/Ip dB 0.67    0.66    0.67    0.60    0.73    0.84     0.56
peak of Iz/In dB 0.00    0.00    0.00    0.00    0.00    0.00     0.00
idd uA           233.6   233.5   233.7   233.4   233.7   231.7    235.3
least margin mV  98      88      85      80      102     90       60
device           M15     M35     M15     M35     M15     M35      M41
================ ======= ======= ======= ======= ======= ======== ========

The row is met at every corner, at 0.23% to 0.30%, and the chords up to +-10 uA read 0.9974 to
0.9987. The least margin is the ``n`` amplifier's input M41 at tt 125 C (60 mV), where the pfet's
Vsg has fallen towards the Vgs of M11. Every other corner keeps 80 mV or more, and M11 keeps 174 mV
to 260 mV since ``fn`` sits lower. bw_n at tt 125 C rises to 75.6 MHz. Iz/Ip now peaks by 0.56 dB to
0.84 dB, against 0.06 dB to 0.08 dB on the record, from the loop around M12. The supply current is
235 uA at most. The offset budget at tt 27 C is 0.410 uA, of which the amplifiers' input pairs add
0.045 uA each. At IB1 = 50 uA, alpha_n is 0.932 at tt -40 C and 0.864 at sf 27 C, with M11 229 mV
and 294 mV into triode. The amplifiers' tails leave saturation there as well (160 mV and 177 mV),
because ``gpb`` falls to 0.15 V with M9 in triode, so the loop no longer holds ``fn`` at ``vfr``.

Outcome
~~~~~~~

Attempt 3 is the best of the three. It has the lowest worst case (0.30% against 0.35%), the most
headroom at the bench point at every corner but tt 125 C, no device added to the ``n`` stack, and
bw_n well above the 55 MHz target at tt 125 C, with 131 um2 of gate added against 178 um2 for
attempt 2. Its costs are the peaking of up to 0.84 dB in Iz/Ip, from a local loop that was run only
at the seven corners, an offset budget 16% above the record's, and 6 uA more supply than attempt 2.
Attempt 2 meets the row nearly as well without a loop, but its bw_n of 60.0 MHz at tt 125 C leaves
little room for extraction, which took the record from 62.9 MHz to 56.2 MHz.

The attempts show that 1% is reachable at IB1 = 20 uA on the schematic, and only with two changes
together. The impedance of the folding node must fall well below that of the sink, by a cascode or
by a loop, which takes the chords to within 0.3% of 1. The folded cascodes must also carry more
than the largest input at rest, here 1.5 IB1. Either change alone misses, and attempt 1 shows that a
stiffer folding node without more current makes the +20 uA point worse. The 0.2% to 0.3% that remains
was not traced.

No attempt holds the tuning range at IB1 = 50 uA, and neither does the record. The extra current
that linearity needs in the ``n`` mirror lowers ``md`` further, so every attempt leaves M11 deeper in
triode at 50 uA than the record does. Meeting the row and the tuning range together needs room in
the ``n`` stack first, for example a mirror with a smaller Vsg at 50 uA, or a cascode current that
does not grow as 1.5 IB1. The linearity was run at IB1 = 20 uA only. With 1.5 IB1 in the folded
cascodes, their current reaches zero at +20 uA for IB1 below 13.3 uA.

Two rows of the specification are at risk and were not run. The area of no attempt was estimated.
At the record's ratio of 3.3 between the area estimate and the gate area, 131 um2 to 178 um2 of gate
comes to about 430 um2 to 590 um2, against the 266 um2 that the record's estimate leaves under the
3000 um2 row. If the offset at tt -40 C grows with the budget at tt 27 C, the chained Monte Carlo
figure of 1.29 uA becomes about 1.42 uA for attempt 2 and 1.50 uA for attempt 3, against the limit
of 1.5 uA. The chained benches, the Monte Carlo, extraction and the loop's stability over mismatch
were not run on any attempt.

The tuning-range change came after these attempts and was not combined with them. On the netlist
of record that it left, the row reads 3.66% to 4.65% over the corners after extraction (signoff run
of the commit that brought the tuning range), worse than the 2.77% to 3.33% of 9e0169d. Its sources
carry 1.5 IB1, so at -20 uA the common-gate devices keep only 10 uA, and the folded cascode still
turns off at +20 uA. Which of the two costs more was not traced.

Not run
-------

The sweeps for the datasheet, noise, transient settling and supply variation were not run. The
tuning runs took the gains and the headroom at zero input and at the chord ends, without mismatch,
and did not run the chained decks over the tuning range or the offset at the ends of the range. The Monte
Carlo of the netlist of record was run at tt 27 C, tt -40 C and ss -40 C only (40 samples each,
standalone and with ``z`` at the second block's ``n``), and the budget alone stands for the other
corners. The Monte Carlo of attempts 1 to 5 was run at tt 27 C only, and that of attempts 6 and 8 at
tt -40 C only. The paper's whole CCCDTA could not be written from the slide text, whose figure is
missing, so its first attempt is its input loop alone.
