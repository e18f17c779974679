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
(0.84 V to 1.15 V over the corners). A PMOS source of 2 IB1 (M4 on ``p``, M1 on ``n``) feeds each
node, so each common-gate device carries IB1 and the input resistance is the paper's
Rin = 1 / (gm2 + gm5), and 1 / (gm3 + gm6) on ``p``. The two drains of a node end at one folding
node held at 0.30 V to 0.43 V over the corners (0.35 V at tt 27 C) by an NMOS cascode (M12 on ``p``, M11 on ``n``). An NMOS sink of 3 IB1 (M14,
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

The transconductor is an NMOS pair (M22 with its gate on ``z``, M23 on ``vref``) with a PMOS mirror
load (M24, M25) whose output is ``x``. Its tail M31 copies the diode M32 that takes IB2 at the pin.
The cascode gates come from two small diode branches: M27 feeds the NMOS diode M28 (``vcn``), and M30
pulls on the PMOS diode M29 (``vcp``).

Ports
-----

Figures from the study run named in *CCCDTA figures of the netlist of record*, for the pin
voltages and the range of ``x`` from one ngspice operating point and DC sweep of the netlist of
record at tt 27 C, tt -40 C and tt 125 C, and for the IB1 range, the Ix offset and the least
capacitance at ``z`` from the circuit review's decks in ``study/review/`` (all run on 2026-12-24).

======== ========= ====================================================================================
port     direction function and range
======== ========= ====================================================================================
``p``    in        current input, Rp = 1.40 kOhm to 2.05 kOhm, quiescent 0.84 V (tt 125 C) to 1.15 V
                   (ss -40 C), 1.01 V at tt 27 C
``n``    in        current input, Rn as Rp, quiescent voltage as ``p``
``z``    out       Iz = alpha_p Ip - alpha_n In, rows hold with ``z`` from 0.84 V to 1.15 V (the inputs
                   of a second block) and at 0.9 V into 1 kOhm. A loop from ``x`` into ``n`` with a
                   capacitor at ``z`` needs at least 1.5 pF at gm = 0.2 mS to stay flat
``x``    out       Ix = gm (Vz - Vref) out of the pin, gm 0.16 mS to 0.22 mS with ``x`` from 0.84 V to
                   1.15 V. gm stays within 10% of its value at vref for Vz from vref - 25 mV to
                   vref + 34 mV (tt 27 C: 0.871 V to 0.938 V), so ``x`` is valid within about 25 mV
                   of ``vref``. With ``z`` at ``vref``, Ix is -0.82 uA at tt 27 C (-1.10 uA at
                   tt -40 C), about 4 mV referred to ``z``
``vref`` in        reference of the transconductor, 0.9 V, a gate only
``ib1``  in        IB1 flows into the pin and into the NMOS diode M7; the pin sits at 0.73 V to
                   0.77 V, so its source keeps about 1 V of compliance. The block works for IB1
                   from about 12 uA to 30 uA (Rp 2.6 kOhm to 1.25 kOhm at tt 27 C)
``ib2``  in        IB2 flows into the pin and into the NMOS diode M32 of the tail mirror; the pin sits
                   at 0.60 V to 0.69 V
``vdd``  supply    1.8 V, 203 uA to 207 uA with IB1 and IB2 counted
``vss``  supply    ground, substrate and the outer guard ring
======== ========= ====================================================================================

Device map
----------

The sizes are those of ``designs/cccdta/devices.toml``, which ``designs/cccdta/make_netlist.py``
types out into the netlist of record, one kit instance per finger. W is the total width.

====== ==== ======== ===== ======= ===================================== ==================
device type W um     L um  fingers role                                  path
====== ==== ======== ===== ======= ===================================== ==================
M1     pfet 22.40    3.35  4       source of the ``n`` node, 2 IB1       n, offset
M2     pfet 40.00    0.50  8       common gate on ``n``                  n, signal
M3     pfet 40.00    0.50  8       common gate on ``p``                  p, signal
M4     pfet 22.40    3.35  4       source of the ``p`` node, 2 IB1       p, offset
M5     pfet 40.00    0.50  8       common gate on ``n``                  n, signal
M6     pfet 40.00    0.50  8       common gate on ``p``                  p, signal
M7     nfet 12.30    3.50  2       IB1 diode                             bias
M9     nfet 6.15     3.50  1       IB1 copy into the PMOS diode, IB1/2   bias
M10    pfet 5.60     3.35  1       PMOS bias diode, IB1/2                bias
M11    nfet 40.00    0.50  8       folded cascode into the mirror        n, signal
M12    nfet 40.00    0.50  8       folded cascode into ``z``             p, signal
M14    nfet 36.90    3.50  6       folding sink, 3 IB1                   p, offset
M15    nfet 36.90    3.50  6       folding sink, 3 IB1                   n, offset
M16    pfet 23.00    1.85  4       mirror diode                          n, signal
M17    pfet 23.00    1.85  4       mirror output into ``z``              n, signal
M20    pfet 20.00    0.50  4       cascode of M17 at ``z``, body at its  n, signal
                                   source
M22    nfet 20.00    0.50  2       pair, gate on ``z``                   x
M23    nfet 20.00    0.50  2       pair, gate on ``vref``                x
M24    pfet 4.00     1.00  1       load mirror diode                     x
M25    pfet 4.00     1.00  1       load mirror output on ``x``           x
M26    pfet 20.00    0.50  4       cascode of M16, body at its source    n, signal
M27    pfet 5.60     3.35  1       source of the ``vcn`` diode, IB1/2    bias
M28    nfet 0.80     2.00  1       ``vcn`` diode                         bias
M29    pfet 1.10     1.00  1       ``vcp`` diode                         bias
M30    nfet 6.15     3.50  1       sink of the ``vcp`` diode, IB1/2      bias
M31    nfet 20.00    1.00  2       tail, IB2                             x
M32    nfet 20.00    1.00  2       IB2 diode                             x
====== ==== ======== ===== ======= ===================================== ==================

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

and gm = beta_1 gm22 from the slide "Transconductance Amplifier". At tt 27 C it gives Rp = 1.687
kOhm, alpha_p = 0.979, alpha_n = 0.978 and gm = 0.202 mS, against 1.692 kOhm, 0.987, 0.986 and
0.197 mS from the study's simulation (``sizing.cccdta.figures`` on the netlist of record and the
study run, 2026-12-24). The gain terms read about 0.8% low. The expression counts the whole gds of the sink and of the
common-gate devices as a load on the folding node, and the difference was not traced further.

Area estimate
-------------

``stitchcells estimate designs/cccdta/floorplan.toml`` (run on 2026-12-24) draws every device group
with the library's ``DeviceArray``, fingers and end dummies included. The nfet groups lie in the
block's outer p-tap ring, the pfet groups on ``vdd`` share one n-well and n-tap ring, and the
common-gate and cascode groups whose body is their own source keep a ring each. 30% of the summed
group area is added for routing between groups, and the outer ring is drawn around a square of the
result.

========================== =========
item                       area um2
========================== =========
device groups and rings    2036.6
routing allowance (0.3)    611.0
outer p-tap ring           86.1
estimate                   2733.7
gate area of the devices   827.8
gate area of the dummies   175.2
========================== =========

The estimate fits the 3000 um2 of the specification with 266 um2 (8.9%) to spare. It is 3.3 times
the gate area. The 1500 um2 stretch row is not met by this estimate (1234 um2 over), and the long
sinks and sources that hold the offset are already near their least area (see the study). The
estimate is the sum of drawn groups and an allowance, not a placement, so the block's layout decides
the final figure.
