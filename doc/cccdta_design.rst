CCCDTA circuit
==============

The block takes the paper's terminal behaviour (Iz = alpha_p Ip - alpha_n In, Ix = gm (Vz - Vref),
Rp and Rn set by IB1, gm set by IB2) and builds it from a class-A PMOS common-gate input stage with
folded NMOS cascodes, the cascoded form of candidate C of the plan. The topology study
(*CCCDTA topology study*) explains why, and *CCCDTA figures of the netlist of record* holds every
figure of this circuit at every corner.

Operation
---------

Each input node carries two PMOS common-gate devices (M3 and M6 on ``p``, M2 and M5 on ``n``) with
their gates at ``vss`` and their n-wells tied to the node, so the node sits one Vsg above ground
(0.82 V to 1.13 V over the corners at IB1 = 20 uA). A PMOS source of 1.5 IB1 (M4 on ``p``, M1 on ``n``)
feeds each node, so each common-gate device carries 0.75 IB1 and the input resistance is the paper's
Rin = 1 / (gm2 + gm5), and 1 / (gm3 + gm6) on ``p``. The two drains of a node end at one folding
node held at 0.26 V to 0.37 V over the corners (0.31 V at tt 27 C) by an NMOS cascode (M12 on ``p``, M11 on ``n``). An NMOS sink of 2.5 IB1 (M14,
M15) pulls on each folding node, so the cascode carries IB1 - Ip (or IB1 - In) and the signal passes
through it whole.

On the ``p`` side the cascode M12 drains straight into ``z``. On the ``n`` side M11 drains into the
diode side of a low-voltage cascoded PMOS mirror (M16 with its cascode M26), whose output (M17 with
its cascode M20) sources IB1 - In into ``z``. The two quiescent currents at ``z`` are both IB1 and
come from the same sinks and sources, so no further source or sink is needed at ``z``:

    Iz = (IB1 - In) - (IB1 - Ip) = Ip - In

A common error of the NMOS sinks or of the PMOS sources moves both paths alike and cancels at ``z``,
so the IB1 references (M7, M9, M10) add nothing to the offset. Only the six devices M1, M4, M14,
M15, M16 and M17 set the offset, and the cascodes at ``z`` hold it when ``z`` drives the input of
another block.

The block is tuned by IB1 and IB2 from 2.5 uA to 50 uA, so the sources, sinks and bias devices are
units of one size each (NMOS 3.8/2.9 and PMOS 3.6/2.75, two fingers a unit, IB1/2 a unit), and the
mirror M16/M17 has W/L 26 at 1.4 um. Their Vdsat at 50 uA then leaves M11, M15, M9 and the
cascode bias devices their headroom up to 35 uA at every corner. The sources carry 1.5 IB1 and the
sinks 2.5 IB1 rather than 2 IB1 and 3 IB1, which lowers the offset of the sinks and sources for the
same area (*CCCDTA topology study*, section "Tuning range").

The transconductor is an NMOS pair (M22 with its gate on ``z``, M23 on ``vref``) with a PMOS mirror
load (M24, M25) whose output is ``x``. Its tail M31 copies the diode M32 that takes IB2 at the pin.
The cascode gates come from two small diode branches: M27 feeds the NMOS diode M28 (``vcn``), and M30
pulls on the PMOS diode M29 (``vcp``).

Ports
-----

Figures from the netlist extracted from the layout (``signoff extract``) at the commit that brought
the tuning range: the sweeps of *CCCDTA topology study*, section "Tuning range", and operating
points at tt 27 C, tt -40 C, ss -40 C and tt, ff and sf at 125 C for the pin voltages, all run on
2026-12-24. The range of ``x`` and the least capacitance at ``z`` come from the circuit review's
decks in ``study/review/`` on the netlist before that change.

======== ========= ====================================================================================
port     direction function and range
======== ========= ====================================================================================
``p``    in        current input, Rp = 1.76 kOhm to 2.59 kOhm at IB1 = 20 uA, 12.5 kOhm to 17.0 kOhm at
                   2.5 uA and 0.89 kOhm to 1.29 kOhm at 50 uA. Quiescent 0.82 V (tt 125 C) to 1.13 V
                   (ss -40 C) at 20 uA, 1.00 V at tt 27 C, and 0.67 V to 1.18 V over the tuning range.
                   The input takes at most IB1 into the pin and 1.5 IB1 out of it
``n``    in        current input, Rn as Rp, quiescent voltage as ``p``
``z``    out       Iz = alpha_p Ip - alpha_n In, rows hold with ``z`` from 0.82 V to 1.13 V (the inputs
                   of a second block) and at 0.9 V into 1 kOhm. A loop from ``x`` into ``n`` with a
                   capacitor at ``z`` needs at least 1.5 pF at gm = 0.2 mS to stay flat, and more at
                   the low end of IB1, where the ``n`` path slows (bw_n reaches 50 MHz only above
                   10 uA to 14 uA). With ``z`` forced, the chords stay within 1% and Iz at rest
                   within 0.1 uA of their values at 0.9 V from 0.42 V to 1.43 V at every corner
                   (*CCCDTA datasheet*, section "Output ranges", characterisation run f092315)
``x``    out       Ix = gm (Vz - Vref) out of the pin, gm 0.16 mS to 0.22 mS at IB2 = 20 uA and
                   0.023 mS to 0.49 mS from 2.5 uA to 50 uA. gm stays within 10% of its value at vref
                   for Vz from vref - 28.9 mV to vref + 37.4 mV at tt 27 C on the dense layout
                   (*CCCDTA datasheet*, characterisation run f092315), so ``x`` is valid within
                   about 29 mV of ``vref``. With ``z`` at ``vref``, Ix is -0.58 uA at tt 27 C and -0.84 uA
                   at tt -40 C (-2.41 uA at IB2 = 50 uA). V(x) itself may range from 0.59 V to 1.20 V
                   at every corner with gm within 1% of its value at 0.9 V and Ix within 0.1 uA of its
                   line (Rx 0.47 MOhm to 0.53 MOhm), from the same run
``vref`` in        reference of the transconductor, 0.9 V, a gate only
``ib1``  in        IB1 flows into the pin and into the NMOS diode M7. The pin sits at 0.66 V to 0.77 V
                   at 20 uA, and from 0.50 V (sf 125 C, 2.5 uA) to 0.86 V (ss -40 C, 50 uA) over the
                   tuning range. The gains hold for IB1 from 2.5 uA to 50 uA at every corner, and
                   every device keeps 50 mV beyond Vdsat up to 35 uA (up to 45 uA at four corners)
``ib2``  in        IB2 flows into the pin and into the NMOS diode M32 of the tail mirror; the pin sits
                   at 0.56 V to 0.70 V at 20 uA, and from 0.44 V (sf 125 C, 2.5 uA) to 0.75 V
                   (ss -40 C, 50 uA) over the tuning range
``vdd``  supply    1.8 V, 182 uA to 187 uA with IB1 and IB2 counted at 20 uA, 22 uA at 2.5 uA and
                   455 uA to 464 uA at 50 uA
``vss``  supply    ground, substrate and the outer guard ring
======== ========= ====================================================================================

Device map
----------

The sizes are those of ``designs/cccdta/devices.toml``, which ``designs/cccdta/make_netlist.py``
types out into the netlist of record, one kit instance per finger. W is the total width.

====== ==== ======== ===== ======= ============================================= ==================
device type W um     L um  fingers role                                          path
====== ==== ======== ===== ======= ============================================= ==================
M1     pfet 21.60    2.75  6       source of the ``n`` node, 1.5 IB1             n, offset
M2     pfet 40.00    0.50  8       common gate on ``n``                          n, signal
M3     pfet 40.00    0.50  8       common gate on ``p``                          p, signal
M4     pfet 21.60    2.75  6       source of the ``p`` node, 1.5 IB1             p, offset
M5     pfet 40.00    0.50  8       common gate on ``n``                          n, signal
M6     pfet 40.00    0.50  8       common gate on ``p``                          p, signal
M7     nfet 15.20    2.90  4       IB1 diode                                     bias
M9     nfet 7.60     2.90  2       IB1 copy into the PMOS diode, IB1/2           bias
M10    pfet 7.20     2.75  2       PMOS bias diode, IB1/2                        bias
M11    nfet 40.00    0.50  8       folded cascode into the mirror                n, signal
M12    nfet 40.00    0.50  8       folded cascode into ``z``                     p, signal
M14    nfet 38.00    2.90  10      folding sink, 2.5 IB1                         p, offset
M15    nfet 38.00    2.90  10      folding sink, 2.5 IB1                         n, offset
M16    pfet 45.60    1.40  8       mirror diode                                  n, signal
M17    pfet 45.60    1.40  8       mirror output into ``z``                      n, signal
M20    pfet 30.00    0.50  6       cascode of M17 at ``z``, body at its source   n, signal
M22    nfet 20.00    0.50  2       pair, gate on ``z``                           x
M23    nfet 20.00    0.50  2       pair, gate on ``vref``                        x
M24    pfet 8.00     1.00  2       load mirror diode                             x
M25    pfet 8.00     1.00  2       load mirror output on ``x``                   x
M26    pfet 30.00    0.50  6       cascode of M16, body at its source            n, signal
M27    pfet 7.20     2.75  2       source of the ``vcn`` diode, IB1/2            bias
M28    nfet 1.00     2.00  1       ``vcn`` diode                                 bias
M29    pfet 2.60     1.00  1       ``vcp`` diode                                 bias
M30    nfet 7.60     2.90  2       sink of the ``vcp`` diode, IB1/2              bias
M31    nfet 20.00    0.50  2       tail, IB2                                     x
M32    nfet 20.00    0.50  2       IB2 diode                                     x
====== ==== ======== ===== ======= ============================================= ==================

M8, M13, M18, M19 and M21 are not used, and the netlist says so. M8 would cascode the IB1 diode,
whose error cancels at ``z``. M13, M18, M19 and M21 were a source and a sink at ``z`` with their
cascodes, which the balanced quiescent currents made unnecessary. M17 is the output of the ``n``
path's mirror, so a change of its width moves alpha_n alone.

Hand analysis
-------------

The sizing code (``python/sizing/cccdta.py``) evaluates the paper's expressions on one operating
point. Both common-gate devices of a node end at one folding node, so both path terms of alpha
carry the same gain:

    alpha_p = (gm3 G_p + gm6 G_p) / (gm3 + gm6),  G_p = (gm12 + gmb12) / (gm12 + gmb12 + gds14 + gds3 + gds6)

    alpha_n = (gm2 G_n + gm5 G_n) / (gm2 + gm5),  G_n = (gm11 + gmb11) / (gm11 + gmb11 + gds15 + gds2 + gds5) * gm17 / gm16

and gm = beta_1 gm22 from the slide "Transconductance Amplifier". At tt 27 C it gives Rp = 2.144
kOhm, alpha_p = 0.981, alpha_n = 0.980 and gm = 0.195 mS, against 2.144 kOhm, 0.987, 0.986 and
0.192 mS from the study's simulation (``sizing.cccdta.figures`` on the netlist of record and
``python3 study/cccdta_study.py designs/cccdta/devices.toml``, 2026-12-24). The gain terms read
about 0.6% low. The expression counts the whole gds of the sink and of the common-gate devices as a
load on the folding node. The common-gate devices are fed at their sources by the current sources
M1 and M4, so their current cannot follow the folding node and their gds should load it far less,
which we take to be most of the difference. It was not traced further.

Area
----

The drawn block is 2149.5 um2 with its outer ring, for 805 um2 of gate area (*CCCDTA layout*),
and 2935 um2 before the dense layout. The gate area that the offset row needs is worked out in
*Gate area of the CCCDTA's offset row*, and the 1500 um2 stretch row needs a circuit change as well
as a layout. Before the tuning range was added, ``stitchcells estimate designs/cccdta/floorplan.toml`` gave 2734 um2 for
the sizes of attempt 7 of the topology study, and the layout drew them in 2659 um2. The floorplan
file still holds those sizes and was not run again for the present ones.
