# Characterisation of the CCCDTA

`PYTHONPATH=python .venv/bin/python -m characterise run`, from the project's root, runs the
sweeps of the datasheet on the extracted netlist of a named signoff run and writes one results
file, `doc/cccdta_characterisation.json`. `python -m characterise datasheet` reads that file and
writes the plots under `doc/cccdta_plots/` and `doc/cccdta_datasheet.rst` without simulating.

Each sweep is a module of `sweeps/` with two functions:

- `cases(corners)` gives the `Case` list to run, each an ngspice deck of `decks/` at one kit
  section and temperature;
- `collect(outputs)` takes a dict of case name to `Output` and gives the sweep's section of the
  results file, or raises `CharacterisationError` when a figure is missing or unparsed;
- `checks(section, outputs)`, where a sweep has figures that signoff does not re-simulate, gives
  the entries of `checks` that compare one point of them with a hand calculation or a second
  simulation.

`CharacterisationError` lives in `errors.py`. The modules are `transfer`, `tuning`, `bias`, `supply`,
`quiescent` and `offset` (the last reads the Monte Carlo report and runs no case), and `ac`,
`impedance`, `gm_range`, `noise`, `chain` and `output_range`.

`python -m characterise copy --from DIR` copies the extracted netlist and `report.json` of a
finished `signoff run` (its `build/signoff/cccdta/`) to `build/characterise/signoff/`, with the
commit of the checkout that holds DIR, which must have no uncommitted change to a tracked file,
and the date.

## Results file

One JSON object. Every list of a sweep runs along its axis list, and every number carries its
unit in its key.

| key | contents |
| --- | --- |
| `generator` | the command that wrote the file, and that it is not edited by hand |
| `run` | `commit` (40 hex digits), `date`, `command`, `workers`, `wall_seconds` of the characterisation run |
| `signoff` | `commit`, `date`, `verdict` (`report.json`'s), `netlist_md5`, `parasitics` of the signoff run whose extracted netlist was characterised, and `rows`, a list of `{"name", "status", "text"}` copied from the spec items of its `report.json` |
| `corners` | name to `{"section", "temp_c"}` for the seven corners of the specification |
| `transfer` | corner to `in_ua` (the input current, -20 to 20), `iz_from_p_ua` and `iz_from_n_ua` (Iz into the 1 kOhm load with Ip or In at `in_ua`) |
| `tuning` | `ib_ua` (2.5 to 50), then corner to `rp_kohm`, `rn_kohm`, `alpha_p`, `alpha_n`, `bw_p_mhz`, `bw_n_mhz` (over IB1 with IB2 = 20 uA) and `gm_ms` (over IB2 with IB1 = 20 uA); `fits` holds corner to `rp`, `rn`, `gm`, each `{"exponent", "at_20ua"}` of a power law fitted over `ib_ua` |
| `bias` | `ib_ua` (as `tuning`), then corner to `vib1_v`, `vp_v`, `vn_v` and `idd_ib1_ua` over IB1 with IB2 = 20 uA, and `vib2_v` and `idd_ib2_ua` over IB2 with IB1 = 20 uA, where `vib1_v` and `vib2_v` are the bias pin voltages and `idd` is the current into the block's `vdd` pin alone, IB1 and IB2 not counted |
| `ac` | condition to `section`, `temp_c`, `freq_hz`, `iz_ip_db`, `iz_ip_deg`, `iz_in_db`, `iz_in_deg`, `ix_vz_ms`, `ix_vz_deg` |
| `output_resistance` | condition to `freq_hz`, `z_ohm`, `x_ohm` (magnitudes) and `z_1khz_mohm`, `x_1khz_mohm` |
| `gm_range` | condition to `vd_mv` (Vz - vref), `gm_ms`, `gm_at_vref_ms`, `within_1pct_mv` and `within_10pct_mv` (each `[low, high]`) |
| `noise` | condition to `freq_hz`, `iz_pa_rthz` (output noise current density at `z`) and `integrated_1k_50meg_na` |
| `supply` | corner to `idd_ua`, `psrr_1khz_ua_per_v` and `psrr_10mhz_ua_per_v` (the magnitude of dIz/dVdd) |
| `quiescent` | `temp_c`, then kit section to `vp_v` and `vn_v` (input voltages with the inputs open) |
| `offset` | `source` (the title of the Monte Carlo report it is read from), `samples`, and `rows`, each `{"corner", "temp_c", "load", "mean_ua", "sigma_ua"}` |
| `chain` | condition to `ib_ua` (5, 20, 50, the IB1 and IB2 of both blocks), `gain` (\|Iz/Ip\| at 1 kHz, z of the first block into p of the second, whose z runs through 1 kOhm to vref) and `bw_mhz` (its -3 dB frequency) |
| `output_range` | corner to `v_v` (the forced voltage of `z` or `x`, 0 to 1.8 V), `alpha_worst` (the worst of the four chords of +-10 uA at Ip and In with `z` forced), `iz_rest_ua` (Iz with the inputs open), `gm_ms` and `ix_ua` (with `x` forced and Vz at vref +- 1 mV), the windows `z_chord_within_1pct_v`, `z_rest_within_0p1ua_v`, `x_within_1pct_v`, `x_within_10pct_v` and `x_line_within_0p1ua_v` (Ix within 0.1 uA of its line through vref with the slope -1 / Rx), each `[low, high]` in V around vref, and `rx_at_vref_mohm` (-dV(x)/dIx at vref) |
| `checks` | a list of `{"name", "figure", "reference", "unit", "how", "tolerance", "passed"}`, one for each kind of figure compared with a hand calculation or a second simulation; the tolerance is a number in the figure's unit, and `passed` must be what \|figure - reference\| <= tolerance gives |

A condition is named `SECTION_TEMP`, for example `tt_27`, `tt_125` or `ss_125`.
