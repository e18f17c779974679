# Circuit review of the tuning-range change

These decks test the netlist of tuning attempt T2 (`reviewed.spice`, the netlist of record as it stood when the review was held) against the requirements of the tuning range, the specification and the plan, outside the specification benches. `run.sh DECK CORNER TEMP` puts the corner, the temperature, the project and `$PDK_ROOT` into a copy of a deck under `runs/` (not committed) and runs ngspice with one thread. The decks ending in `.in` are templates that `make_decks.py` and `make_mc.py` fill with sweeps and seeds, and `mc_summary.py` reduces the Monte Carlo runs (ten decks of four standalone blocks and four chained pairs at `.option seed=1` to `10`). Every figure of the findings comes from ngspice-45 with the sky130A kit, run on 2026-12-24.

The findings are the rows R-T1 to R-T9 of the design review document, section "Review of the tuning-range change".
