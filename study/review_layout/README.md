# Review of the CCCDTA layout

These scripts and decks test the block as `make views` draws it, from its GDS, its LEF and the netlist that `signoff extract` writes. The figures below were made on 2026-12-24 in this folder with ngspice-45 and the sky130A kit, at the bench conditions (vdd 1.8 V, vref 0.9 V, IB1 = IB2 = 20 uA, `z` through 1 kOhm to `vref`, `x` held at `vref`) unless a row says otherwise.

## Running

`run.py` copies a deck into its own folder under `runs/` (not committed), puts this folder and `$PDK_ROOT` in place of `{HERE}` and `{PDK_ROOT}`, sets the kit section, temperature, seed and any `.param`, and runs `ngspice -b` with one thread.

    taskset -c 6 python3 run.py ac_probe.sp --corner tt --temp 125 --set cadd_md=10f
    ./mc.sh offset_mc.sp fs_mm -40 1 40 6
    python3 mcstat.py runs/mc_fs_mm_-40.txt

The netlists under `netlists/` are Magic's extraction of the block (`signoff extract signoff/cccdta.toml cccdta`, capacitance only) and variants of it.

| netlist | made by |
| --- | --- |
| `cccdta_c.spice` | `signoff extract signoff/cccdta.toml cccdta` |
| `cccdta_c_probe.spice` | `probe.py`: a capacitor to `vss` at eight nets and a gate offset at the matched devices, all parameters |
| `cccdta_c_probe_rail.spice` | `rail_dummies.py`: every shorted end dummy on a signal net moved wholly to its rail |
| `cccdta_c_probe_railgate.spice` | `rail_dummies.py --gate-only`: only the gates of those dummies on their rail |
| `cccdta_wires.spice` | `add_wires.py` on the GDS, then `signoff extract cccdta_wires.toml cccdta` |
| `cccdta_wires_ports.spice` | `agg_ports.py`: the three added wires as ports after `vss` |

`cccdta_rc.toml` extracts the block with wire resistance, and `signoff sim study/review_layout/cccdta_rc.toml BENCH --corner C` runs the project's benches on it.

## Scripts on the views

| script | shows |
| --- | --- |
| `gates.py` | gate positions, row by row |
| `centroids.py` | centroids of each matched group, from the gate positions and the order of the emitted SPICE view |
| `labels.py` | port labels of the top cell |
| `lef_tracks.py` | tracks of each layer that cross the whole block without meeting a LEF shape |
| `lef_layer.py` | LEF shapes of one layer by owner |
| `reach.py` | whether each port can be reached from outside on metal 4 or metal 5 |
| `wells.py` | n-well area and perimeter, and the kit's junction capacitance beside Magic's |

## Results

| case | command | result |
| --- | --- | --- |
| free tracks in the LEF | `python lef_tracks.py` | met2 43 of 128, met3 23 of 66, met4 26 of 64, met5 0 of 13 |
| user clock on met3 at y 28.9 um | `run.py tran_wire.sp --set on_m3=1` | Iz from -8.05 uA to +7.99 uA, 5.3 fC per edge, above 1 uA for 2.6 ns |
| user clock on met4 at x 11.5 um | `run.py tran_wire.sp --set on_m4=1` | Iz from -5.39 uA to +5.35 uA, 2.2 fC per edge |
| user clock on met2 at x 20.01 um | `run.py tran_wire.sp --set on_m2=1` | Iz from -1.49 uA to +1.46 uA |
| bw at tt 125 C, as drawn | `run.py ac_probe.sp --temp 125` | bw_p 156.5 MHz, bw_n 56.25 MHz |
| the same, dummy gates on the rails | `run.py ac_railgate.sp --temp 125` | bw_p 185.6 MHz, bw_n 59.19 MHz |
| the same, dummies wholly on the rails | `run.py ac_rail.sp --temp 125` | bw_p 226.0 MHz, bw_n 64.06 MHz |
| bw at the hot crossings | `run.py ac_probe.sp --corner fs --temp 125` and ff, sf | bw_n 55.31 (fs), 57.03 (ff), 57.14 (sf) MHz |
| bw at the cold crossings | `run.py ac_probe.sp --corner ss --temp -40` and sf, fs | bw_n 68.49 (ss), 70.08 (sf), 68.85 (fs) MHz |
| kit well capacitance added | `run.py ac_probe.sp --temp 125 --set cadd_p=14.1f ...` (p, n, m16d, m17d) | bw_p 153.8 MHz, bw_n 57.92 MHz |
| 10 fF added at md | `run.py ac_probe.sp --temp 125 --set cadd_md=10f` | bw_n 54.85 MHz |
| Iz per mV at the gates of the n and p bias (M1, M4) | `run.py op_probe.sp --set dv_nbias=1m` and `dv_pbias` | +0.178 and -0.178 uA/mV at 27 C, +0.202 and -0.203 uA/mV at -40 C |
| Ix per mV at M22, M23, M24, M25 | `run.py op_probe.sp --set dv_m22=1m` and the others | +0.197, -0.198, +0.065, -0.068 uA/mV |
| offset over 40 samples at -40 C | `./mc.sh offset_mc.sp SECTION -40 1 40 CORE` | mean + 3 sigma 1.406 (tt_mm), 1.409 (fs_mm), 1.403 (ss_mm), 1.401 (sf_mm) uA |
| offset with wire resistance | `signoff sim study/review_layout/cccdta_rc.toml offset --corner tt_cold` | 1.390 uA, against 1.406 uA with capacitance only |
| bw with wire resistance | `signoff sim study/review_layout/cccdta_rc.toml ac --corner tt_hot` | bw_p 167.3 MHz, bw_n 57.80 MHz |
