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
offset budget, and with the 40-sample Monte Carlo at tt 27 C, or at tt -40 C for attempts 6 and 8. *CCCDTA figures of the
netlist of record* lists the worst figure of each, with its corner, in its table of recorded
attempts. ``study/results/`` holds the full tables of attempts 1 to 5.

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

Attempt 7 is candidate C with the changes that the review of the plan asked for, and one more.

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
*CCCDTA offset over the kit's mismatch* (``make mc``) reads 1.27 uA chained at tt -40 C and at most
1.10 uA at every other corner. The sinks' sigma grows as their gm/Id, and their gm/Id is held by the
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

Not run
-------

The sweeps for the datasheet, noise, transient settling and supply variation were not run. The Monte
Carlo of the netlist of record was run at tt 27 C, tt -40 C and ss -40 C only (40 samples each,
standalone and with ``z`` at the second block's ``n``), and the budget alone stands for the other
corners. The Monte Carlo of attempts 1 to 5 was run at tt 27 C only, and that of attempts 6 and 8 at
tt -40 C only. The paper's whole CCCDTA could not be written from the slide text, whose figure is
missing, so its first attempt is its input loop alone.
