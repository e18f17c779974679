# CCCDTA extraction with wire resistance

A signoff run of the block with `parasitics = "rc"` passed every row, but it read bw_p 7% and bw_n 3%
higher than the capacitance-only run, and its netlist held resistors of up to several TOhm. We traced
both on the current block. The wire resistance that Magic extracts is plausible and lowers bw_p by about
1%, as it should. The rise comes from something else. The end dummies, whose drain, gate and source
are one net, have one diffusion side that Magic leaves empty, and the two extraction modes fill it
differently. The capacitance-only netlist that signoff simulates by default counts the whole diffusion
of such a net a second time, while the rc netlist counts none of the dummy's own. The TOhm resistors are
links of the reduced network that carry almost no current.

## Runs

Every figure here comes from `study/rc_extraction/run.sh`, run from the project's root at commit
60c6d17 on 2026-12-24 (23:40 to 23:44 UTC, 204 s wall, one ngspice thread a run and at most two runs at
once). It reads the block in `build/gds/cccdta.gds` as built (sha256 `0d92d52a…c216f9`, not rebuilt) and
writes only under `study/rc_extraction/build/`, which is not committed.

| step | command | output |
| --- | --- | --- |
| rc extraction | `signoff extract study/rc_extraction/cccdta_rc.toml cccdta --to study/rc_extraction/build/rc --out study/rc_extraction/build/job_rc -j 1` (signoff 1.6c, Magic 8.3.629) | Magic's network in `job_rc/cells/cccdta/rc/`, the simulated netlist in `job_rc/netlists/` and `rc/` |
| c extraction | the same with `cccdta_c.toml`, which has no `parasitics` key, into `c/` and `job_c/` | byte for byte the netlist of the capacitance-only signoff run of this GDS |
| resistor tables | `network.py`, `layers.py`, `paths.py` on the rc job | `network.txt`, `layers.txt`, `paths.txt` |
| diffusion per net | `diffusion.py`, and `shapes.py --diffusion` on the GDS | `diffusion.txt`, `diffusion_klayout.txt` |
| bandwidth | `bench.py` runs `benches/ac.sp` through `bench_text` and `run_ngspice`, ngspice-45 with the kit's sections | `bench.txt` (tt 125 C), `corners.txt` |

`layers.py` and `shapes.py` need the klayout module (`$PYTHON_EXE`), and the scripts pin numpy to one
thread. Magic numbers the nodes of the rc network anew on every run. Repeated rc extractions gave the
same 4,385 resistors with the same median and largest value, and bw_p and bw_n moved by 0.01 MHz at
most between them.

## Resistor values

Magic writes 12,990 resistors, and signoff reduces them to the 4,385 of the simulated netlist by taking
out nodes that carry no device, capacitor or port, one at a time by the star-mesh step, which is exact.
From each port to every node kept on its net, the two networks agree to 3.3e-6.

| value | Magic's network | simulated netlist |
| --- | --- | --- |
| under 10 Ohm | 4,783 | 166 |
| 10 Ohm to 1 kOhm | 8,023 | 1,402 |
| 1 kOhm to 1 MOhm | 184 | 2,156 |
| 1 MOhm to 1 GOhm | 0 | 564 |
| 1 GOhm to 11.3 TOhm | 0 | 97 |
| median | 22.6 Ohm | 6.24 kOhm |
| largest | 41.0 kOhm | 11.3 TOhm |

No resistor of Magic's own is above 41 kOhm, so every value above that is made by the reduction.
Taking out a node joins each pair of its neighbours with a resistor of the product of their two
resistances times the node's total conductance. Across the hundreds of nodes of a tap ring this gives
links of MOhms to TOhms in parallel with paths of tens to hundreds of Ohms. For every simulated resistor above
1 MOhm we computed the effective resistance between its two ends in its net's network.

| net | resistors over 1 MOhm | over 1 GOhm | largest | median of the net | effective resistance between the ends, at most | share of current in the resistor, at most |
| --- | --- | --- | --- | --- | --- | --- |
| vss | 484 | 94 | 11.3 TOhm | 49.2 kOhm | 694 Ohm | 3.9e-4 |
| vdd | 69 | 2 | 1.61 GOhm | 6.15 kOhm | 123 Ohm | 9.6e-5 |
| p | 33 | 0 | 17.3 MOhm | 8.75 kOhm | 154 Ohm | 5.6e-5 |
| n | 29 | 0 | 11.1 MOhm | 8.03 kOhm | 105 Ohm | 5.6e-5 |
| m16d | 27 | 0 | 78.6 MOhm | 3.61 kOhm | 582 Ohm | 3.7e-4 |
| ib1 | 19 | 1 | 1.65 GOhm | 2.07 kOhm | 264 Ohm | 2.3e-4 |
| every other net | 0 | 0 | 0.94 MOhm (vcp) | 3.7 Ohm to 1.5 kOhm | | |

The ends of these resistors show which part of the layout makes them. Apart from device terminals,
capacitor pieces and ports, they end on 71 nodes that the reduction keeps because each has over 100
neighbours or because taking it out would only link kept nodes more densely. Of these, 64 lie on a tap
under li and metal 1: 33 on the p-tap ring and rows of `vss`, 17 on the n-tap of the `vdd` well and 14
on the n-taps of the `p`, `n` and `m16d` wells. Four lie on the poly of the sink gates (`ib1`) under
their contacts. On `vss`, 265 of the large resistors join such a node to an nfet body terminal (the
substrate under a finger), 165 join two such nodes and 52 join two body terminals. On `vdd`, `p` and
`n` they mostly join n-tap nodes to pfet bodies (the well under a finger) or to each other, on `m16d`
to the terminals of the devices in its well, and on `ib1` the gate contacts to the gates of the sinks.
No current flows between a body and its tap, and a resistor in parallel with a path of at most 694 Ohm
carries under 0.04% of any current, so these values are correct and harmless. Removing all 661 of them
leaves bw_p and bw_n unchanged to 0.01 MHz (see "Bandwidth").

Magic names no layer, so `layers.py` places each of its resistors on the drawn layer under its two
nodes. Magic writes one resistor a cut for licons and mcons, with exactly the value per cut of the kit's
Magic technology file (extract section, style ngspice), and those are counted by value. A strip's whole
licon, li and mcon stack is often lumped into one resistor whose nodes lie in a well or in the
diffusion, so the diffusion, n-well and "not on one layer" rows below hold such stacks as well.

| layer | resistors | median (Ohm) | largest (Ohm) | over 1 kOhm |
| --- | --- | --- | --- | --- |
| licon on p+ diffusion or tap, one cut | 1,515 | 585 | 585 | 0 |
| licon on n+ diffusion or tap, one cut | 1,314 | 185 | 185 | 0 |
| mcon, one cut | 1,526 | 9.3 | 9.3 | 0 |
| two nodes at one place over a contact stack | 297 | 96.5 | 244 | 0 |
| li | 3,244 | 14.3 | 312 | 0 |
| metal 1 to 5 | 1,762 | 0.196 | 1,453 | 1 |
| tap | 1,853 | 231 | 40,970 | 178 |
| n-well | 687 | 44.7 | 478 | 0 |
| diffusion | 396 | 5.52 | 81.5 | 0 |
| poly | 199 | 180 | 670 | 0 |
| not on one layer | 197 | 72.8 | 29,500 | 5 |

All 184 of Magic's resistors above 1 kOhm lie on `vss`, 178 of them along the tap of the outer p-tap
ring and the tap rows, which li and metal 1 cover over their whole length. Those read 5 to 12 times the
tap's 197 Ohm per square over the drawn length and width (2,720 Ohm for each 0.34 um of the top ring,
for example), which we did not trace further since the ring's li and metal 1 carry its current. The one
"metal" resistor of 1,453 Ohm is a `vss` resistor whose two nodes happen to lie under the metal 5 plate.

## Resistance along current paths

`paths.py` passes 1 A from each terminal of a device to its port in Magic's network and follows the
resistor that carries it out of each node. The hand estimate takes the geometry from `shapes.py`
(for example `$PYTHON_EXE study/rc_extraction/shapes.py build/gds/cccdta.gds z 15.80 37.0 16.20 42.2`
for one M12 drain strip, run from the project's root) and
the kit's values: li 12.8, metal 1 0.125, metal 3 and metal 4 0.047, metal 5 0.029, n+ 120 and p+ 197
Ohm per square, and per cut 185 Ohm for licon on n+, 585 Ohm on p+, 9.3 Ohm for mcon, 4.5 Ohm for via,
3.41 Ohm for via2 and via3 and 0.38 Ohm for via4.

| path | terminals | Magic (Ohm) | hand estimate of the farthest (Ohm) |
| --- | --- | --- | --- |
| `z` on metal 5 to the M12 drains | 8 | 33.6 to 34.0 | 31.6 |
| `z` on metal 5 to the M20 drains | 6 | 64.1 to 64.5 | 61.7 |
| `vdd` on metal 5 to the M4 sources | 6 | 80.7 to 85.3 | 86.6 |
| `vdd` on metal 5 to the M1 sources | 6 | 81.3 to 85.3 | |
| `vdd` on metal 5 to the M17 sources | 8 | 73.5 to 82.1 | |
| `vss` on metal 5 to the M14 and M15 sources | 10 each | 39.3 to 53.0 | |
| `p` on metal 5 to the M3 and M6 sources | 16 | 62.3 to 66.5 | |

The pieces below the metal 3 track match Magic's own. For the farthest M12 drain (a strip of 0.28 um by 5 um shared by
two fingers):

| piece | drawn | hand (Ohm) | Magic (Ohm) |
| --- | --- | --- | --- |
| n+ from the gate edge to the licons | 0.14 um across 5 um | 3.36 | 3.36 |
| 14 licons, 13 mcons, li and metal 1 strap, one via and one via2 | | 22.6 | 22.6 |
| metal 3 track | 3.5 um of 0.33 um | 0.50 | 0.27 |
| one via3, metal 4 column, one via4, metal 5 trunk | 26 um of 1.18 um, 16.8 um of 1.6 um | 5.1 | 7.73 |

The M20 drains (p+) take 51.2 Ohm in the stack against 51.2 by hand, because 14 licons on p+ give
41.8 Ohm. The farthest M4 source takes 7.66 Ohm of p+, 61.0 Ohm for its 10 licons, 9 mcons and li
(58.5 + 1.0 + about 1.4 by hand), 4.6 Ohm of metal 1 (6.2 by hand over a 0.27 um bar of 10.7 um),
11.7 Ohm for one via, via2 and via3 stack (11.3) and 0.39 Ohm for the via4. The paths read within 10%
of the estimate. The licons of one diffusion strip are the largest piece, 39% of the M12 path at
185 Ohm a cut on n+ and 65% to 69% of the M20 and M4 paths at 585 Ohm a cut on p+, which is why a pfet
source or drain sits 60 to 85 Ohm from its port. The 2.6 Ohm that Magic adds over the estimate in the
via3 to metal 5 part of both `z` paths was not traced. No metal path reaches a kOhm.

## Bandwidth

The two netlists hold the same 168 devices in the same order with the same W and L, and the same
wiring capacitance on every net (the largest difference is 0.0002 fF, on `vss`). The rc netlist only
spreads each net's capacitors over four of its nodes. The devices differ in one thing. Magic gives a
device whose drain and source are one net a second diffusion side of zero length, and the block has 34
such end dummies on 12 nets. In the capacitance-only extraction, ext2spice gives one such side of each
net and kind of diffusion (13 sides in all) the whole net's diffusion area and perimeter,
although every other side on the net already carries its own share. With extresist it gives that side
nothing, so the dummy's own outer diffusion is lost. Every other empty side is left at zero in both.

| net | kind | dummy's body | drawn (um2) | c netlist (um2) | rc netlist (um2) | drawn (um) | c netlist (um) | rc netlist (um) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| fp | nfet | vss | 14.970 | 27.915 | 12.945 | 114.66 | 213.51 | 98.85 |
| fn | nfet | vss | 14.970 | 27.915 | 12.945 | 114.66 | 213.51 | 98.85 |
| od | nfet | vss | 10.900 | 17.750 | 6.850 | 82.18 | 133.55 | 51.37 |
| od | pfet | vdd | 4.360 | 7.100 | 2.740 | 34.18 | 55.55 | 21.37 |
| ib2 | nfet | vss | 10.900 | 17.750 | 6.850 | 82.18 | 133.55 | 51.37 |
| vcn | nfet | vss | 0.545 | 0.825 | 0.280 | 5.09 | 7.65 | 2.56 |
| vcp | pfet | vdd | 1.417 | 2.145 | 0.728 | 11.49 | 17.25 | 5.76 |

Drawn means Magic's record of the net's diffusion. A KLayout trace of the GDS (`shapes.py --diffusion`)
gives the same area and perimeter on every net. The dummies on `p`, `n`, `m16d`, `m17d`, `vdd` and `vss` have the same double count, but their
body is the same net, so their junction carries nothing. On `fp` and `fn` the extra 12.9 um2 and 99 um
of n+ in the c netlist are about 21 fF at zero bias by the kit's tt nfet junction parameters, against
58 fF of wiring on each.

We ran `benches/ac.sp` at tt 125 C on both netlists and on netlists that change one thing at a time.
"Diffusion counted once" keeps the other device sides as they are and shares what the net's drawn
diffusion leaves over among its dummies' empty sides, so that each of the nets above carries exactly
its drawn diffusion.

| netlist | bw_p (MHz) | bw_n (MHz) | against c |
| --- | --- | --- | --- |
| c, as signoff simulates it | 172.96 | 63.96 | |
| rc | 183.79 | 66.16 | +6.3%, +3.4% |
| rc, every wire resistor shorted | 185.46 | 66.10 | +7.2%, +3.4% |
| rc, resistors over 1 MOhm shorted | 184.59 | 66.21 | +6.7%, +3.5% |
| rc, resistors over 1 MOhm removed | 183.79 | 66.16 | +6.3%, +3.4% |
| c, end dummies sized as in rc | 185.46 | 66.10 | +7.2%, +3.4% |
| rc, end dummies sized as in c | 171.41 | 63.98 | -0.9%, +0.0% |
| c, diffusion counted once | 183.90 | 65.82 | +6.3%, +2.9% |
| rc, diffusion counted once | 182.26 | 65.87 | +5.4%, +3.0% |

The rc netlist with its wires shorted gives exactly the c netlist with its end dummies sized as in rc,
so the dummies make the whole rise and the spreading of capacitance makes none. The wire resistance
itself lowers bw_p by 0.9% and leaves bw_n within 0.1% (rc against its wires shorted, and rc with the
c sizes against c). Shorting the resistors above 1 MOhm moves bw_p by 0.4% only because it puts a
short across paths of up to 694 Ohm.

The same holds at every corner of the specification.

| corner | c | rc | c, diffusion counted once | rc, diffusion counted once |
| --- | --- | --- | --- | --- |
| tt 27 C | 202.54 / 74.08 | 214.00 / 76.34 | 214.79 / 76.03 | 212.34 / 76.04 |
| ss 27 C | 199.27 / 73.64 | 212.59 / 76.29 | 212.98 / 75.91 | 210.69 / 75.93 |
| ff 27 C | 206.21 / 74.51 | 215.50 / 76.36 | 216.75 / 76.12 | 214.09 / 76.10 |
| sf 27 C | 209.78 / 75.97 | 218.54 / 77.81 | 219.81 / 77.55 | 217.20 / 77.54 |
| fs 27 C | 196.26 / 72.29 | 209.85 / 74.91 | 210.26 / 74.55 | 207.88 / 74.57 |
| tt -40 C | 222.90 / 82.62 | 233.83 / 84.77 | 235.77 / 84.61 | 232.09 / 84.46 |
| tt 125 C | 172.96 / 63.96 | 183.79 / 66.16 | 183.90 / 65.82 | 182.26 / 65.87 |

Figures are bw_p / bw_n in MHz. With each net's diffusion counted once, the wire resistance lowers
bw_p by 0.9% to 1.6% and moves bw_n by under 0.2%.

## Verdict

The extraction is at fault, and not in its resistance. Both of signoff's netlists take the end
dummies' sizes from Magic's ext2spice, which fills one empty side on each net with the net's whole
diffusion in the capacitance-only mode and with nothing in the rc mode. Our layout only has to hold
such a dummy, which every strip of the library ends in, and no key of the configuration changes how
the sides are sized, so it is a fault of the tool. The capacitance-only netlist that every row is
judged on reads bw_p 5.9% and bw_n 2.8% low at tt 125 C, which errs on the safe side, so no row fails
and none is hidden. The rc netlist reads 0.8% and 0.4% high, and most of its raise over the c netlist
is the double count that it drops, so it should not be quoted as an effect of the wires. The
bandwidths quoted from earlier signoff runs, such as the 64.0 MHz of `tests:bw_n_layout`, carry the
same double count. The best figures of
this block with wire resistance are those with the diffusion counted once, 182.26 MHz and 65.87 MHz at
tt 125 C. A netlist of our own with the sides mended could be named as `extracted`, which we have not
tried.

Since nothing fails, a row under `cccdta:` would itself fail as one that covers nothing. The row we
propose for `signoff/pending` is therefore one of the project's own, in the form of the others:

```
tool:dummy_diffusion                  Magic gives each end dummy whose drain, gate and source are one net an empty diffusion side, which signoff's capacitance-only netlist fills with the net's whole diffusion a second time (27.915 um2 of n+ on fp and on fn against 14.97 um2 drawn) and its rc netlist leaves empty (12.945 um2), so at tt 125 C bw_p and bw_n read 172.96 and 63.96 MHz on the c netlist, 183.79 and 66.16 MHz with parasitics = "rc" and 183.90 and 65.82 MHz with each net's diffusion counted once, while the wire resistance itself moves them by -0.9% and +0.1% (study/rc_extraction/run.sh on the block of 60c6d17, 2026-12-24)
```

## Not done

- No full `signoff run` with `parasitics = "rc"` was made, so no row other than the bandwidths was
  judged on the rc netlist here.
- The earlier commit whose rc run held 9,795 resistors (median 166 kOhm) was not extracted again.
  Its layout had a p-tap ring around every tile, which would give the reduction more ring nodes, but
  that was not checked.
- The double count was not looked for in the primitives' sweep, whose matched cells end in dummies
  too, and DC rows were not run on the variants with the diffusion counted once.
- The 5 to 12 times excess of Magic's tap resistance over the sheet estimate along the rings, and the
  2.6 Ohm over the estimate in the upper via stack of `z`, were not traced.
