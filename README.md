# stitchcells

stitchcells is a Rust library of SKY130 layout primitives and the current-controlled current differencing transconductance amplifier (CCCDTA) that we build from them. The primitives are a transistor with fingers, a guard ring, and the matched cells built from one unit transistor: current mirrors, differential pairs and device arrays. Each cell is one typed Rust description, and that description writes the cell's SPICE subcircuit, GDS and LEF, so the three views always describe the same devices.

A primitive is named after its parameters, with W and L in nanometres and the finger count last. For example, nfet_w420_l150_f8 is an nfet_01v8 with eight fingers of W = 0.42 um and L = 0.15 um, drawn with its body ties, and nfet_w420_l150_f8_notie is the same transistor without them. Its SPICE view contains one kit instance per finger and never uses `m=`, because ngspice can drop it on a subcircuit. In the primitive sweep, a name ending in `_bare` is the transistor drawn alone with its ties, and one ending in `_ring` is the transistor inside the guard ring of its kind. A matched cell starts with its kind of cell and its unit, and ends with its arrangement. For example, mirror_nfet_w420_l150_f2_1to2_cc is a mirror whose diode is 1 unit and whose output is 2 units of the two-finger transistor nfet_w420_l150_f2, placed in common-centroid order (`id` is interdigitated). Likewise pair_nfet_w420_l150_f2_id is an interdigitated differential pair whose halves are one unit each, and array_nfet_w420_l150_f2_ABCD_DCBA is a device array of the rows ABCD and DCBA, one device per letter, whose drains and gates are da, ga and so on (an array on other nets adds `_n` and a hash of its nets). Every matched cell has one dummy at each end of a strip, and a name ending in `_d2` has two.

| view | file |
| --- | --- |
| SPICE subcircuit | `build/spice/CELL.spice` |
| GDS | `build/gds/CELL.gds` |
| LEF | `build/lef/CELL.lef` |

Nothing under `build/` is committed. Two builds of the same sources write the same bytes. The GDS carries the date 1970-01-01, or the one given by `SOURCE_DATE_EPOCH` where that is set.

## Commands

| command | does |
| --- | --- |
| `make signoff` | the main job: builds every view, then runs `signoff run` once on `signoff/prims.toml` and once on `signoff/cccdta.toml` |
| `make test` | builds every view, then runs `make check`, `cargo test` and the Python tests, with no sign-off |
| `make check` | the layout check of every sweep cell as `make views` wrote it |
| `make mc` | outside CI: the 500-sample Monte Carlo of the block's offset Iz at the seven corners of the specification, standalone and chained, in `MC_WORKERS` parallel workers (2 unless set), each running ngspice in a folder of its own under `build/mc/`. It writes the samples to `build/mc/samples.json` and the report `doc/cccdta_mc.rst` (see below) |
| `make characterise` | outside CI: copies the extracted netlist and `report.json` of the last `make signoff` (`build/signoff/cccdta/`) and runs the sweeps of the datasheet on it in `CHARACTERISE_WORKERS` workers (2 unless set), writing `doc/cccdta_characterisation.json` (see `python/characterise/README.md`); the run of f092315 took 333 s of wall time on two cores |
| `make datasheet` | redraws the layout picture, the symbol picture (`make symbol-picture`) and the plots, and writes `doc/cccdta_datasheet.rst` from the committed results, without simulating |
| `make model` | writes the Verilog-A model's parameter file `designs/cccdta/cccdta_model_params.spice` and the model test's fixture `tests/fixtures/cccdta_model/transistor_level.json` from the committed characterisation and `tests/fixtures/cccdta_model/paths.json`, then runs the model's check and writes its count and worst errors, with the md5 of each file the check read, to `doc/cccdta_model_check.json`, which the datasheet quotes and refuses once any of those files has changed |
| `python/cccdta_model.py measure --netlist build/characterise/signoff/cccdta.spice` | outside CI: the input impedances and path gains over IB1 at tt 27 C that the model's poles are fitted to, into `tests/fixtures/cccdta_model/paths.json` (6 s on one core) |
| `python/cccdta_model.py check` | compiles the model and prints every figure of it against the transistor level |
| `tools/area_bench.sh` | outside CI: the area of seven transistors against the kit's Magic generator, reported in `doc/mos_area.rst` |
| `stitchcells mirror --kind nfet --w 0.42 --l 0.15 --fingers 2 --ratio 1:2 --order cc` | writes the three views of one mirror under `build/` (or `--out DIR`) and prints its name and area, where the unit needs an even finger count and `--dummies N` sets the dummies at each strip end (1 by default) |
| `stitchcells pair --kind nfet --w 0.42 --l 0.15 --fingers 2 --style id` | the same for a differential pair of an even finger count, in one row (`id`) or in two cross-coupled rows (`cc`) |
| `stitchcells array --kind nfet --w 0.42 --l 0.15 --fingers 2 --rows ABCD,DCBA` | the same for a device array, where device A has the drain `da` and the gate `ga` unless `--nets A=out/in,B=in/in` names its nets |
| `stitchcells estimate tests/cases/estimate/two_groups.toml` | prints the layout area of a floorplan of device arrays as the library draws them, with a routing allowance and the block's outer ring, before the layout exists (see below) |
| `python3 designs/cccdta/make_netlist.py designs/cccdta/devices.toml designs/cccdta/cccdta.spice` | types the block's device table out into its netlist of record, one kit instance per finger (a test holds the committed netlist equal to this output) |
| `python3 study/cccdta_study.py TABLE.toml [--corners ...] [--kinds ...] [--mc N --mc-corner C --mc-kinds single,chain_n]` | outside CI: the topology study's runs of a device table at the corners, chained, and over the kit's mismatch, into `build/study/NAME/results.json` (see the topology study in `doc/`) |
| `.venv/bin/python study/report.py designs/cccdta/devices.toml build/study/record/results.json --mc ... --run "..."` | writes the figure tables of the netlist of record, `doc/cccdta_figures.rst`, from those results |
| `python3 study/tuning/tuning.py NETLIST --out DIR [--corners ...] [--points 2.5,5,...] [--workers N]` | outside CI: the tuning-range study of a netlist (the netlist of record, a table's netlist or `signoff extract`'s), IB1 and IB2 swept from 2.5 uA to 50 uA in one ngspice run per corner, with the least and greatest chord, the least Vds - Vdsat of every device at rest and at the chord ends, Rp, bw_n and gm at every point, into `DIR/results.json` |
| `python3 study/tuning/report.py DIR/results.json NETLIST [--record designs/cccdta/cccdta.spice]` | the table of that study per corner: gains, least margin, the highest IB1 with every device 50 mV beyond Vdsat, the IB1 at which bw_n reaches 50 MHz, and whether gm rises with IB2 (`--record` names the devices of an extracted netlist) |
| `python3 study/linear_range/run_attempts.py --jobs 2` | outside CI: the three recorded attempts at the linear-range stretch row, over the device table of 9e0169d (see the topology study) |

Both `make` targets first clear `build/gds`, `build/lef` and `build/spice` and run the generator (`cargo run --release --locked --bin stitchcells -- build`). On the first build, cargo fetches the crates pinned in `Cargo.lock` from crates.io into `CARGO_HOME` (`~/.cargo` unless set, and `build/cargo` in CI). `make test` also creates the virtual environment `.venv` from `python/requirements.txt` on first use, with `$(PYTHON)` (python3 by default). `make signoff` judges both configurations even when the first one fails, and fails if either did. Each run leaves its report in `build/signoff/NAME/`.

The SPICE view test simulates the emitted nfet and pfet ring cells of eight fingers against eight kit devices in parallel at Vgs = Vds = 1.8 V (tt, 27 C). The LEF test reads every built LEF into OpenROAD after the kit's technology LEF (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef`), as a user's digital flow will, and fails on any error or warning that our file causes. Both read the views from `build/`, or from the folder named by `STITCHCELLS_BUILD` when the generator was run with `--out`. The fault test applies `tests/faults/poly_spacing_cut.patch` to a copy of the tracked sources, builds it and a clean copy with cargo, each into a folder of its own under `build/fault-target`, and requires the GDS of every pair and array and of the block, and of no other cell, to differ from a clean build's.

The block's view test compares `build/spice/cccdta.spice` with the netlist of record `designs/cccdta/cccdta.spice` in Netgen (`netgen -batch lvs` with the kit's `sky130A_setup.tcl`), and compares the two `.subckt` port lists in order itself, because Netgen matches ports by name. A finger of the view whose drain, gate and source are one net is a dummy and is left out before the comparison. The netlist of record must hold no such device, so a real finger wired as a dummy leaves Netgen one device short. The kit's setup merges parallel fingers and adds their W, which would let one wrong finger of eight pass, so the test turns that merging off for nfet_01v8 and pfet_01v8 and every finger must meet one of its own within Netgen's 1% on W and L (a finger of W = 5 um passes at 5.045 um and fails at 5.055 um). Only a report that ends in "Circuits match uniquely", with no property error and with as many devices read as the two files hold, passes. `python/stitchcells_view_lvs.py VIEW RECORD` runs the same comparison by hand, into `build/view_lvs/`.

`make mc` runs `python/stitchcells_mc.py run` and then `python/stitchcells_mc.py report`, which can also rewrite the report from an existing `build/mc/samples.json`. Each ngspice run holds ten copies of the testbench with the kit's mismatch section of the corner and one `.option seed=N`, because the kit draws the mismatch of every transistor instance on its own and `set rndseed` does not make those draws repeat. Sample 10 (N - 1) + c is copy c of seed N, so seeds 1 to 50 give samples 1 to 500. The kit's draws follow the order of the instances, and the chained deck places the ten blocks under test before the ten second blocks, so sample s draws the same block under test for both loads. A run that fails or prints a garbled or missing value stops the whole Monte Carlo, and no report is written. The Monte Carlo test checks the statistics by hand and makes three ngspice runs of two copies at tt 27 C: seed 1 twice, which must give the same values, and seed 2, which must give other values, while the two copies of a run must differ.

## Layout check

`stitchcells check CELL.gds ...` reads each flat GDS back and finds its transistors. A finger is a poly gate that crosses a diffusion strip from below to above, and the diffusion on each side of it takes the net of the licons drawn there. The fingers of one gate net between the same two diffusion nets form a device, which is named after the labels of its nets (for example g/d/s), and a finger whose gate and both sides are one net is a dummy. A cell passes when every channel lies inside a closed band of tap of its body's kind (p-tap around an nfet, n-tap around a pfet), and when every strip of a row that holds two devices or more begins and ends with a dummy. A cell with no transistor fails, as does a diffusion region that holds licons of two nets.

`--alone` drops the ring rule for a transistor drawn alone with its own ties, which a block will enclose later. `stitchcells check --sweep build/gds` checks the written GDS of every sweep cell, with `--alone` for exactly the `_bare` cells. The command prints `CELL: pass` or each failure of the cell, and it exits with status 1 when any cell fails or a file is missing or cannot be read.

## Area estimate

`stitchcells estimate FILE.toml` estimates the area of a sized circuit from our own primitives. Each `[[group]]` of the file is one `DeviceArray`, whose units of one transistor share a source and are placed in rows from a pattern of letters, with end dummies, inside the ring of its kind. A pfet group therefore gets its n-well, its n-tap ring and the p-tap ring around them. A device that matches nothing is still a group of one letter, so that it is counted with its dummies and ring.

```toml
routing = 0.25

[[group]]
name = "sinks"
kind = "nfet"
w = 4.0
l = 2.0
fingers = 2
rows = ["ABBA", "BAAB"]
devices = { A = "M14", B = "M15" }
```

| key | meaning |
| --- | --- |
| `routing` | fraction of the summed group area that is added for routing between groups, required, zero or more |
| `name` | free text that names the group in the report |
| `kind` | `nfet` or `pfet` |
| `w`, `l` | finger width and length in um |
| `fingers` | fingers per unit |
| `rows` | the placement pattern, one string per row and one letter per unit |
| `dummies` | dummy fingers at each strip end, 1 unless given |
| `ring` | where the group's ring comes from: absent for a ring of its own, `outer` for an nfet group that lies in the block's outer p-tap ring alone, or a name shared by groups of one kind that sit side by side in one ring of that kind (one n-well for pfet groups) |
| `devices` | the device name in the netlist of each letter |

Each group's line gives its devices with their unit counts, the width, height and area of the drawn cell's bounding box (ring included), the gate area W L of its device fingers, and that of its dummies. A group in a shared or outer ring counts the clearance box of its array alone, and each shared ring adds the area of one ring of its kind around its groups placed side by side. The estimate is the sum of the group areas and shared rings, plus the routing allowance, plus the block's outer p-tap ring. That ring is the library's `GuardRing` drawn around a square whose area is the sum and the allowance, so it adds 0.415 um of tap and implant on each side of the square. The last line is the ratio of the estimate to the gate area of the devices, dummies not included.

The file names no nets, so every device is drawn on its own drain and gate. Devices that share a gate, as in a mirror, take one gate level each here and come out somewhat larger than they will be drawn. A file that is missing or garbled, an unknown or missing key, a negative routing, a device named twice, or a group that the library refuses makes the command exit with status 1 and give the reason.

## Sizing package

The Python package `sizing` (`python/sizing/`) reads the small-signal parameters of a block's transistors from one ngspice operating point and evaluates the paper's expressions on them. `operating_point(deck, folder, section, temperature, instances, nodes)` takes a testbench (a path or its text) that has its title line and includes its netlist. It adds the kit library at the section (tt, ss, ff, sf or fs) and the temperature, runs one batch `op` with one thread in the given folder, and returns the values asked for. The testbench must not set `.lib`, `.temp` or a `.control` section of its own, because the runner sets them. An instance is named by its ngspice path and its kit device, so `xdut.xm2_0` with `sky130_fd_pr__pfet_01v8` is read as `@m.xdut.xm2_0.msky130_fd_pr__pfet_01v8[gm]`. ngspice writes the vectors as ASCII raw files (`op_0.raw` and on, 200 vectors each, because ngspice 45 refuses a single write of 1000), and spicelib reads them back. Relative includes of a testbench given as a path are taken from its folder, and those of a text from the current folder.

| name | returns |
| --- | --- |
| `mos_instances(netlist, subcircuit)` | every kit transistor of the subcircuit, nested ones by their path (`xleft.xm1_0`), with its kind, d, g, s and b nodes, w and l |
| `operating_point(...)` | `devices[path][parameter]` for gm, gmbs, gds, vdsat, id, vds, vgs, vth and cgg, and `nodes[name]` |
| `group_fingers(devices)` | device `M2` from the fingers `xm2_0`, `xm2_1` and so on, with gm, gmbs, gds, id and cgg summed and the other values taken from finger 0 |
| `equations.input_resistance(gm_a, gm_b)` | Rin = 1/(gm_a + gm_b) |
| `equations.current_gain(terms)` | alpha = sum(gm_i G_i)/sum(gm_i) over pairs of the common-gate gm and the gain of its path to `z` |
| `equations.mirror_ratio(gm_out, gm_diode)` | gm_out/gm_diode |
| `equations.cascode_transfer(gm, gmbs, gds_load)` | (gm + gmbs)/(gm + gmbs + gds_load), for a common-gate device whose source node has gds_load to ground |
| `equations.transconductor(gm22, gm23, gm24, gm25)` | beta_1, beta_2 and gm = beta_1 gm22, which is dIx/dVz with `vref` held |

A path gain is the product of its mirror ratios and cascode transfers. For example, an input whose two devices of 400 uS and 200 uS feed paths with gains of 0.98 and 1.01 has alpha = (0.392 + 0.202)/0.6 = 0.99. The package's generic part holds nothing specific to the block's device numbers. `sizing.cccdta.figures(netlist, folder, section, temperature)` applies it to the block's netlist of record at the bench conditions and returns Rp, Rn, alpha_p, alpha_n and gm, and `sizing.agreement.compare` holds those against the benches' figures within 15%.

Every failure of a run raises `OperatingPointError`, and no value is ever returned as zero or left out. This covers a missing `PDK_ROOT` or kit library, an unknown section, a non-zero exit or an error line of ngspice, and the failures that ngspice prints without an error status (an operating point without a solution, a vector that is not available, a write of too many vectors). A missing raw file or vector and a value that is not a finite number fail as well. The equations raise `SizingError`, the base class of `OperatingPointError`, for a gm that is zero, negative or not finite.

The sizing test checks the equations against hand figures, in both orders wherever two devices differ, and checks that each function refuses a gm of 0, -1e-12, NaN and infinity. Its ngspice check biases a two-finger nfet_01v8 diode (w = 1 um, l = 0.5 um per finger) at 10 uA, tt, 27 C, beside two copies whose drains follow the diode and whose gates sit 0.5 mV below and above it. The diode's gm, summed over its fingers, must equal the slope of the copies' drain currents over 1 mV within 2%, so a factor of 2 or a wrong vector fails. Two further runs ask for an instance that does not exist and include a deck with an unknown subcircuit, and both must raise. The test makes three ngspice runs in all.

## Block benches

The block's benches in `benches/` (dc, rin, gm, ac, offset, supply, tune, and chain, chain_mc and chain_x with a second block as the load) are plain ngspice decks that `signoff run signoff/cccdta.toml` runs, and `doc/cccdta_benches.rst` lists their figures and conditions. `python/cccdta_bench.py` runs a bench outside signoff by putting the kit section, a netlist, the temperature and `.param vdd` after its title line. The bench test runs every bench on `tests/cases/linear_cccdta.spice`, a stand-in of controlled sources with figures known by hand, without the kit, and the agreement test runs the sizing code and the dc, rin and gm benches on the netlist of record at tt 27 C.

## Block layout

`make views` also draws the block, `cccdta`, from the library's device arrays (`src/blocks/cccdta.rs`) and writes its GDS, LEF and SPICE view beside the sweep's. Its LEF is committed as `lef/cccdta.lef`, and `signoff run signoff/cccdta.toml` fails when the rebuilt one differs, so a change that moves the layout commits the new LEF with it (`cp build/lef/cccdta.lef lef/`). The ports are labelled on metal 4 or metal 5 over the block, and `vss` on the outer ring. `make check` runs the layout check on the block too. The floorplan, the wiring and the block's figures after extraction are described in `doc/cccdta_layout.rst`.

## Symbol and testbench

`designs/cccdta/cccdta.sym` is the block's xschem symbol, with its pins in the order of the `.subckt` line of the netlist of record and the directions of the port table in `doc/cccdta_design.rst`. `designs/cccdta/cccdta_tb.sch` places it as the dc bench does, with the kit's tt models, and includes the netlist of record. `python/cccdta_xschem.py check` reads the symbol's pins and compares their order with the `.subckt` line and their directions with the port table, netlists the testbench with `xschem -n -s -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc` from its own folder with an empty HOME and no display, checks the instance line that xschem writes, runs it in ngspice and requires every chord of alpha_p within 0.1% of `benches/dc.sp` on the netlist of record at tt 27 C. xschem exits 0 when a symbol is missing, so its `IS MISSING` comment is an error, and any exit status but 0 fails. The test applies `tests/cases/xschem/swap_p_n.patch` and `swap_ib1_ib2.patch` to copies of the symbol, and both must fail. `make symbol-picture` draws `doc/cccdta_plots/cccdta_symbol.svg` with xschem for the datasheet.

## Verilog-A model

`designs/cccdta/cccdta.va` is a behavioural model of the block at tt 27 C, and `designs/cccdta/cccdta_model.spice` wraps it in a `.subckt cccdta` with the block's pins, so that a testbench swaps the transistor level for it by changing one `.include` (after `openvaf designs/cccdta/cccdta.va` and `pre_osdi cccdta.osdi`). Its parameters are written by `make model` from the characterisation, and the datasheet lists them with the ranges in which the model holds. The model test compiles the model with OpenVAF into a temporary folder, runs the characterisation's own tuning, bias, chain, ac, gm range, impedance and output range decks on it (one ngspice start each), and holds every figure within 10% of the committed transistor-level fixture at every point, the bias pin and input voltages within 10 mV, and at both ends of the model's ranges of V(z) and V(x) the change of Iz at rest and of Ix from their values at vref within 0.1 uA and 10% of the change. It checks the input pole against 1/(2 pi Rp Cp) and the chain gain against alpha_p squared with the output resistances' division, by hand, and refuses a missing OpenVAF, a failed compile, an unparsed line and a missing or garbled fixture. It applies `tests/faults/model_rp_fixed.patch` (Rp held at its 20 uA value) and `tests/faults/model_ignores_ib2.patch` (gm held at its 20 uA value) to copies of the model, and each must miss at 5 uA and 50 uA and pass at 20 uA. The installed OpenVAF drops the derivative of a product of three factors with a sum of tanh terms, so the model writes Ix as two products.

## Tools needed

| tool | version | used for |
| --- | --- | --- |
| `signoff` | as installed on the machine | DRC, LVS, extraction and the specification, and the verdict |
| Rust | 1.95.0 through rustup, pinned in `rust-toolchain.toml` | the generator and its tests |
| Python 3 | with the venv module | the Python tests |
| pytest | 9.2.0, pinned in `python/requirements.txt` like the two below | running the Python tests |
| numpy | 2.5.5 | checking the values that `sizing` reads from the raw files |
| spicelib | 1.6.4 | reading ngspice's raw files and listing a netlist's instances in `sizing` |
| ngspice | 45 | simulation of views and benches, and of the Verilog-A model through its OSDI file |
| xschem | 3.4.7 (`xschem` on PATH) | netlisting the block's testbench schematic in `make test` |
| OpenVAF | `openvaf` on PATH (OpenVAF-reloaded) | compiling the block's Verilog-A model to OSDI in `make test` |
| Magic | | extraction and DRC, called by `signoff` |
| Netgen | | LVS, called by `signoff`, and the block's view test in `make test` |
| KLayout | | the kit's DRC deck, called by `signoff` |
| OpenROAD | `openroad` on PATH (`openroad -version` prints 26Q2 here) | reading every built LEF after the kit's technology LEF in `make test` |
| sky130A | under `$PDK_ROOT` | models and rule decks |

The Python tests read the kit's models from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` and fail when `PDK_ROOT` is not set.

Only the last line `SIGNOFF PASS` of a `signoff` run means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and the design is not finished yet.
