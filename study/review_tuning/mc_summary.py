#!/usr/bin/env python3
"""Mean, sigma and three-sigma bounds over the 40 samples of the mc_cold and mc_room runs."""
import re
import statistics

for tag in ("cold", "room"):
    figures = {"iz_ua standalone": [], "iz_ua chained into n": [], "chain alpha_p": [],
               "chain alpha_n": [], "ix_ua": []}
    for seed in range(1, 11):
        text = open(f"runs/mc_{tag}_seed{seed}/out.log").read()
        for match in re.finditer(r"^sample \d+ iz_ua (\S+) chain_iz_ua (\S+) vz \S+ ix_ua (\S+)", text, re.M):
            figures["iz_ua standalone"].append(float(match.group(1)) * 1e6)
            figures["iz_ua chained into n"].append(float(match.group(2)) * 1e6)
            figures["ix_ua"].append(float(match.group(3)) * 1e6)
        figures["chain alpha_p"] += [float(x) for x in re.findall(r"chain_alpha_p (\S+)", text)]
        figures["chain alpha_n"] += [float(x) for x in re.findall(r"chain_alpha_n (\S+)", text)]
    for name, values in figures.items():
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        print(f"{tag} {name}: n={len(values)} mean={mean:.4f} sigma={sigma:.4f} "
              f"mean-3s={mean - 3 * sigma:.4f} mean+3s={mean + 3 * sigma:.4f} "
              f"min={min(values):.4f} max={max(values):.4f}")
