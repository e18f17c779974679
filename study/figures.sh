#!/usr/bin/env bash
# Writes doc/cccdta_figures.rst from the study runs. ATTEMPTS names the folder that holds
# the runs of attempts 1 to 5, build/study unless given
set -euo pipefail
cd "$(dirname "$0")/.."
H=${ATTEMPTS:-build/study}
M=build/study
.venv/bin/python study/report.py designs/cccdta/devices.toml $M/record/results.json \
  --mc $M/record_mc_tt/results.json $M/record_mc_tt_cold/results.json $M/record_mc_ss_cold/results.json \
  --attempt "1 paper loop" study/candidates/paper_loop.toml $H/paper_loop/results.json $H/paper_loop_mc_tt/results.json \
  --attempt "2 A, PMOS 36/3" study/candidates/candidate_a.toml $H/candidate_a/results.json $H/candidate_a_mc_tt/results.json \
  --attempt "3 A, PMOS 22/1.8" study/candidates/candidate_a_22.toml $H/candidate_a_22/results.json $H/candidate_a_22_mc_tt/results.json \
  --attempt "4 B" study/candidates/candidate_b.toml $H/candidate_b/results.json $H/candidate_b_mc_tt/results.json \
  --attempt "5 C as first sized" study/candidates/c_first.toml $H/c_first/results.json $H/c_first_mc_tt/results.json \
  --attempt "6 C cascoded, first allocation" study/candidates/c_cascoded_large.toml $M/c_cascoded_large/results.json $M/c_cascoded_large_mc_tt_cold/results.json \
  --attempt "7 C cascoded, netlist of record" designs/cccdta/devices.toml $M/record/results.json $M/record_mc_tt_cold/results.json \
  --attempt "8 C cascoded, allocated for 1.2 uA" study/candidates/c_cascoded_mid.toml $M/c_cascoded_mid/results.json $M/c_cascoded_mid_mc_tt_cold/results.json \
  --run "python3 study/cccdta_study.py on each device table at the eight corners with its chains, and with --mc 40 at tt 27 C for attempts 1 to 5, at tt -40 C for attempts 6 and 8, and at tt 27 C, tt -40 C and ss -40 C for the netlist of record, 2026-12-24" "$@"
