# Review of the dense CCCDTA layout

The layout under test is the block that `make views` wrote at 22:05 on 2026-12-24
(`build/gds/cccdta.gds`, md5 `28c36ffb499da1c9cb837c5aaf2c915f`, 48.51 um by 44.31 um) with its LEF,
which is equal to the committed `lef/cccdta.lef`. The sources read were the specification
(`cccdta.limits.toml`), the plan (`architecture.md`), `doc/cccdta_layout.rst`, the netlist of record, the LEF
and the benches. No Rust source, test or `doc/design_review.rst` was read.

Every figure below comes from the GDS, from the netlist that `signoff extract` writes (capacitance only
unless a row says otherwise), or from ngspice-45 on that netlist with the sky130A kit at the bench
conditions (vdd 1.8 V, vref 0.9 V, IB1 = IB2 = 20 uA, `z` through 1 kOhm to `vref`, `x` held at `vref`).

## Findings

| ID | finding | failing case | severity | fix |
| --- | --- | --- | --- | --- |
| D1 | The LEF leaves a met5 lane across the whole block over the M14/M15 sinks | A user's met5 wire legal under the LEF (centre y 4.015 um to 7.515 um) couples 2.88 fF into `fp` and 1.12 fF into `fn`. A 0 V to 1.8 V clock on it moves Iz by +13.4/-13.9 uA (11.6 fC per edge, over 1 uA for 3.3 ns), and by +9.2/-9.3 uA for a 1.6 um wide wire | high | Obstruct met5 over the whole outline with cut-outs only where a port is reached, or fill the lane with a `vss` met5 shield |
| D2 | Two blocks placed at the LEF pitch break DRC in every orientation | The kit's KLayout deck and Magic's full rules flag every abutment: tap 0.25 um apart side by side (difftap.3, 264 Magic markers), met5 0.81 um apart in a column (met5.2, 22 markers), n-wells 1.09 um apart top to top (nwell.2a) with met3 and met4 at 0.21 um | medium | Keep every layer half its space in from the outline (tap 0.135 um, n-well 0.635 um, met3 and met4 0.15 um, met5 0.8 um) |
| D3 | bw_n keeps less margin than the repaired block, against the issue's margin rule | bw_n 64.15 MHz at tt 125 C against 65.8 MHz before the dense layout. Gating the two end dummies of M26 to `vdd` (a rail, as the issue asks) gives 70.54 MHz with no peaking, and all twenty dummies on signal nets gated to their rail give 72.40 MHz | medium | Tie the M26 and M20 end-dummy gates to `vdd` and carry those dummies in the netlist of record, then check the step response of the `n` path |
| D4 | Signal metal over the matched pairs other than M14/M15 is neither balanced nor removed | Over M1/M4 the `fp` met5 trunk covers 7.01 um2 of M1's channel and none of M4's, and `z` covers 8.80 um2 against 16.33 um2. Over the mirror `m16d` covers 10.49 um2 of M16 and 8.34 um2 of M17. Over the transconductor pair met4 covers 38.1% of M22 and 12.4% of M23 | medium | Route the met5 trunks of `fp`, `fn`, `z` and `m16d` clear of the bias array and the mirror, or over both halves of each pair alike |
| D5 | End fingers next to the short dummies fall on one device of a pair | M14 has one finger at a strip end (1.045 um of diffusion beyond it) and M15 none (7.405 um at least). M4 has two end fingers and M1 one, M24 two and M25 none. 1 mV on one M14 finger moves Iz by 0.061 uA at tt -40 C, so an edge shift of 2.3 mV on that finger uses up the 0.144 uA left to offset_cold | low | Put the units that carry no matched current (M7, M9, M30, M10, M27) at the strip ends, or give both devices of a pair the same count of end fingers |

### D1, a met5 lane over the sinks

The description says that the LEF lets a router reach the ports "from above but never crosses the
block". Metal 5 is the top routing layer of sky130, so nothing reaches a port from above, and the LEF
obstructs met5 only over the trunks. `free_met5.py` finds one band where a 1.6 um wire keeps 1.6 um from
every LEF shape and crosses the block from edge to edge: wire centres from y = 4.015 um to 7.515 um,
which is the sink array. The layout keeps met4 and met5 off the channel rows of M14 and M15, so nothing
shields the met3 drain tracks of `fp` and `fn` from that band, and the two are not covered alike, so the
charge does not cancel at `z`.

| user wire (met5, x 0 to 48.51 um) | into `fp` | into `fn` | into `z` | Iz at a 1.8 V edge | charge per edge | Iz over 1 uA |
| --- | --- | --- | --- | --- | --- | --- |
| 1.6 um wide, y 4.965 um to 6.565 um | 1.04 fF | 0.47 fF | 0.72 fF | +9.21 / -9.29 uA | 6.1 fC | 0.8 ns |
| 5.1 um wide, y 3.215 um to 8.315 um (the widest legal strap) | 2.88 fF | 1.12 fF | 0.96 fF | +13.36 / -13.86 uA | 11.6 fC | 3.3 ns |
| the wide wire held at 0 V | | | | -0.0144 uA, flat | | |

The clock runs at 25 MHz with 100 ps edges at tt 27 C. The earlier layout's review saw the same class of
fault on met3 (-8.05 uA to +7.99 uA), which is why the LEF now obstructs every layer below met5.

### D2, abutment

The outer p-tap ring stands 0.125 um from every side of the outline, so two copies side by side put
their taps 0.25 um apart (difftap.3 asks 0.27 um, whatever the nets). The `ib1` port lies 0.015 um from
the bottom edge and the top met5 trunk and `vref` 0.795 um from the top, so a column of blocks puts met5
0.81 um apart. The wells of M26 and M20 are 0.545 um from the top edge, and met3 and met4 0.105 um, so
two blocks mirrored top to top break nwell.2a, met3.2 and met4.2.

| placement of the second copy | KLayout `sky130A_mr.drc` | Magic `drc(full)` |
| --- | --- | --- |
| the block alone | clean | clean |
| beside it, and beside it mirrored | difftap.3 | 264 difftap.3 |
| above it (column) | difftap.3, 4 m5.2 | 22 met5.2, 1 difftap.3 |
| above it, mirrored (top to top) | difftap.3, m3.2, m4.2, 2 m5.2, 2 nwell.2a | 2 nwell.2a, 14 met3.2, 8 met4.2, 4 met5.2, 1 difftap.3 |
| below it, mirrored (bottom to bottom) | difftap.3, m5.2 | 10 met5.2, 1 difftap.3 |

The KLayout counts are merged items per rule, and Magic's are its error boxes.

### D3, bw_n margin

The `ac` bench on the extracted netlist at tt 125 C reads bw_p 174.17 MHz and bw_n 64.15 MHz, against
173.5 MHz and 65.8 MHz for the block before the dense layout (the description's table). The issue asks
for at least the margins of the repaired block, and the description leaves this as `tests:bw_n_layout`
after moving the cascodes and the mirror. The capacitance at `m16d` turns out to raise bw_n, and the two
end dummies of M26 sit on `m16d` with their gates on `m16d`.

| netlist (tt 125 C) | bw_p (MHz) | bw_n (MHz) | peaking of Iz/In |
| --- | --- | --- | --- |
| as extracted | 174.17 | 64.15 | none |
| gates of M26's end dummies on `vdd` | 173.97 | 70.54 | none |
| gates of M20's end dummies on `vdd` | 172.89 | 66.48 | not run |
| gates of all 20 dummies off the rails on their rail | 161.56 | 72.40 | not run |
| 40 fF from `m16d` to `vdd` added | 173.82 | 77.48 | none |
| wire resistance extracted too (`parasitics = "rc"`) | 185.19 | 66.38 | not run |

The last row is not like for like, since the rows are judged on the capacitance-only netlist. Peaking
was read as the largest gain of Iz/In above its value at 1 kHz, and no transient was run, so a slow
settling tail from the added capacitance is not excluded.

### D4, metal over matched devices

The description balances `fp` and `fn` over M14 and M15 (9.78, 9.57, 9.57 and 9.80 um2, confirmed
by `over_channels.py`), but the issue asks the same of every matched device. The met5 trunks of
`fp`, `fn` and `z` cross the PMOS bias array and the mirror, which hold 20.8% and 41.8% of the offset
variance. Metal over a channel changes its threshold through hydrogen and stress, which the kit does
not model, so the failing case is the measurement itself.

| pair | net over the channels (um2, first / second) |
| --- | --- |
| M1 / M4 | `fp` 7.01 / 0.00, `z` 8.80 / 16.33, `n` 5.57 / 6.63 |
| M16 / M17 | `fn` 10.84 / 9.71, `fp` 8.50 / 7.11, `m16d` 10.49 / 8.34, `m17d` 4.97 / 5.76, `z` 10.35 / 9.56 |
| M22 / M23 | `x` 2.27 / 0.38, `z` 1.60 / 0.00, `od` 1.17 / 3.17 |
| M24 / M25 | `m16d` 4.67 / 3.20, `vcp` 0.00 / 0.82 |

The folding nodes also carry unequal wiring: 55.97 fF on `fp` and 58.55 fF on `fn`, with 13.83 fF
between them, and their neighbours differ (`fp` to `z` 7.33 fF against `fn` to `z` 0.67 fF, `fn` to `md`
4.93 fF against `fp` to `md` 0.55 fF).

### D5, end fingers

The kit carries no well-proximity parameters, and its LOD response is a step between `sa = 0` and any
positive value, with no change from 1.045 um to 40 um (`lod_device.sp`), so an end finger's shift cannot
be simulated. The table gives the sensitivity instead, as Iz per 1 mV of threshold on one finger of
each device, at tt -40 C where offset_cold has 0.144 uA left (1.356 uA against 1.5 uA).

| device | end fingers (of all) | Iz per mV on one finger |
| --- | --- | --- |
| M14 | 1 of 10 | -0.0614 uA |
| M15 | 0 of 10 | +0.0613 uA |
| M1 | 1 of 6 | -0.0318 uA |
| M4 | 2 of 6 | +0.0319 uA |
| M16 | 2 of 8 | -0.0352 uA |
| M17 | 2 of 8 | +0.0353 uA |

The sink rows (`ABABABC` and `CBABDAE`) have four strip ends for four units that carry no matched
current, but row 1 gives one of its ends to M14.

## Also seen, below the five

| item | figure |
| --- | --- |
| Dummies on signal nets, which the issue asks to avoid | 12 on `fp`, `fn`, `od`, `ib2`, `vcn`, `vcp`, and 8 on the well nets `p`, `n`, `m16d`, `m17d`, of 34 |
| Ports reached only at zero slack | `x`, `vss` and `ib2` leave the block on met5 only along their own track, 1.600 um from both neighbours, and off the 3.4 um met5 pitch |
| Coupling between the inputs | 6.34 fF from `p` to `n` |
| Tap reach and well spacing (within the rules) | nfet diffusion at most 8.25 um from a p-tap, pfet diffusion at most 7.52 um from an n-tap, wells of different nets exactly 1.270 um apart, n+ diffusion 0.57 um from the nearest well |
| LEF statements | no `SYMMETRY` and no `FOREIGN` |
| Wire resistance | with `parasitics = "rc"` the offset moves from -0.014 uA to +0.011 uA at tt 27 C and from -0.025 uA to +0.003 uA at tt -40 C |

## Commands

The run folders (`runs/`), the extracted netlists (`netlists/`) and the KLayout reports
(`klayout_drc/`) and the maps `devmap.py` and `lod.py` write (`*.json`) are written by the
commands below and are not committed; `drc_tiles.txt` and the
other `.txt` files keep the figures. The review was of the block before the `vss` plate over the
sinks was added, which fixes D1.

Scripts run from this folder. `$PYTHON_EXE` has the klayout module, and `run.py` copies a deck into
`runs/NAME/` with a `.spiceinit` of one thread, fills in the kit section, temperature and netlist, and
prints the figures. Two jobs at most ran at once.

| step | command | time |
| --- | --- | --- |
| extraction of the block | `cd ../.. && signoff extract signoff/cccdta.toml cccdta`, copied to `netlists/cccdta_c.spice` | 4.0 s |
| extraction with wire resistance | `cd ../.. && signoff extract study/review_dense/rc/cccdta_rc.toml cccdta --to DIR` | 9.4 s |
| layers, labels and outline of the GDS | `$PYTHON_EXE gds_summary.py` | 0.3 s |
| device and net map of the GDS | `$PYTHON_EXE devmap.py`, then `floorplan.py` | 0.6 s |
| wells, taps and tap reach | `$PYTHON_EXE wells.py`, `$PYTHON_EXE taps.py` | 1.4 s |
| LEF against the GDS | `$PYTHON_EXE lef_check.py` | 0.5 s |
| met5 lanes and port escapes (D1) | `$PYTHON_EXE free_met5.py`, `$PYTHON_EXE escape.py` | 3.9 s |
| user wire extracted (D1) | `./aggressor.sh` | 9 s |
| user clock (D1) | `$PYTHON_EXE run.py tran_aggr.sp --netlist netlists/cccdta_m5_wide.spice` (and `_narrow`, and `--set swing=0`) | 50 s to 70 s each |
| abutment (D2) | `./drc_tiles.sh > drc_tiles.txt` | 44 s |
| bandwidths (D3) | `$PYTHON_EXE run.py ac_peak.sp --temp 125 --netlist NETLIST` | 10 s to 16 s each |
| dummy variants (D3) | `python3 rail_dummies.py netlists/cccdta_c.spice OUT --gate-only [--only m16d]`, `python3 add_cap.py netlists/cccdta_c.spice OUT m16d vdd 40f` | under 1 s |
| metal over channels (D4) | `$PYTHON_EXE over_channels.py`, `$PYTHON_EXE coverage.py`, `python3 netcap.py netlists/cccdta_c.spice fp fn` | 1.1 s |
| end fingers (D5) | `$PYTHON_EXE lod.py`, `$PYTHON_EXE run.py lod_device.sp --set sav=1.045u --set wv=3.8 --set lv=2.9` | 0.5 s, 8 s each |
| sensitivity per finger (D5) | `$PYTHON_EXE shift_finger.py netlists/cccdta_c.spice netlists/cccdta_c_finger.spice M14 M15 M1 M4 M16 M17`, then `$PYTHON_EXE run.py finger_op.sp --netlist netlists/cccdta_c_finger.spice --temp -40 --set d14=1m` | 9 s to 11 s each |
| offset and wire resistance | `$PYTHON_EXE run.py offset_op.sp --netlist netlists/cccdta_rc.spice --temp -40` | 12 s to 13 s |

The outputs of the geometric scripts are kept beside them (`wells.txt`, `taps.txt`, `lef_check.txt`,
`escape.txt`, `over_channels.txt`, `coverage.txt`, `lod.txt`, `netcap.txt`, `floorplan.txt`,
`drc_tiles.txt`), and `plan.png` is a plan view of the wells, taps, diffusion, poly and met5
(`$PYTHON_EXE plan.py ../../build/gds/cccdta.gds plan.png`).

## Not checked

- No `signoff run`, and no `signoff sim`, so LVS, the planted faults and the rows at the other corners
  were taken from the description and not run here.
- No Monte Carlo was run, so the offset rows rest on the description's 40-sample figures.
- The block before the dense layout was not built, so every comparison with it uses the description's
  numbers.
- Latch-up and noise through the substrate and the shared `vdd` well were judged by the rules only
  (tap reach, well spacing). Magic's extraction has no substrate or well resistance, and no substrate
  model was built.
- Edge, LOD and well-proximity effects were not simulated, because the kit does not model them usably.
- The chain, tune and x benches, antenna ratios, density and electromigration were not run.
- The user-wire cases were run at tt 27 C only, and the bandwidth variants at tt 125 C only.
