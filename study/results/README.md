# Recorded attempts of the 1.8 V topology study

The files beside this one hold the figures of the circuits that the cascoded candidate C is compared against. Each is written by `study/results_text.py` from the driver's `results.json`, so they must not be edited by hand. Every candidate was run on 2026-12-24 with the commands below, at the eight corners of the driver (the seven of the specification and ss at -40 C), followed by the 40-sample offset Monte Carlo at tt 27 C.

```
python3 study/cccdta_study.py study/candidates/NAME.toml --jobs 3
python3 study/cccdta_study.py study/candidates/NAME.toml --mc 40 --mc-corner tt --mc-kinds single --kinds "" --out build/study/NAME_mc_tt --jobs 3
python3 study/paper_loop_branch.py study/candidates/paper_loop.toml --jobs 3
python3 study/results_text.py study/candidates/NAME.toml [--branch]
```

Every table uses the transconductor (M22 to M25, M31, M32) of the cascoded candidate C. Candidates A and B also take its IB1 bias (M7, M9, M10) as it is.

| file | circuit | sizes |
| --- | --- | --- |
| `paper_loop.txt` | the paper's mixed translinear loops, one bias branch (M14, M1, M4, M8) for both inputs | loop NMOS W/L = 200 (10 x 10/0.5), loop PMOS W/L = 400 (20 x 10/0.5), mirrors as in A |
| `candidate_a.txt` | A, PMOS common gate, NMOS then PMOS mirror on p, NMOS mirror on n | common gate 40/0.5, NMOS mirrors 12/3, PMOS mirrors 36/3 |
| `candidate_a_22.txt` | A with shorter PMOS mirrors | PMOS mirrors 22/1.8 |
| `candidate_b.txt` | B, NMOS common gate with gates at a diode near 1.1 V, p drains at z, one PMOS mirror on n | common gate 6/0.5, bias diode 0.5/0.7, PMOS mirrors 36/3 |
| `c_first.txt` | C as first sized, uncascoded PMOS outputs at z | the device table of the first candidate C study |

## What the runs show

The paper's loop does not bias. Its branch carries 10.8 uA of the 20 uA asked at tt 27 C and 4.4 uA at tt -40 C, and both its source and its sink are in triode at every corner (M14 at -232 mV and M8 at -124 mV beyond Vdsat at tt). The loop devices are left with 0.64 uA each at tt, so Rin is 41 kOhm instead of 1 kOhm to 4 kOhm. The slide text does not contain the figure of the whole circuit, so the mirror paths to z in that table are ours, and the verdict rests on the bias branch alone.

Candidate A repeats the review's case. alpha_p is 0.976 at tt 27 C, bw_p is 26.8 MHz (23.5 MHz at tt 125 C), and the p-side common-gate device M3 is 11 mV into triode at tt 125 C. The Monte Carlo gives a mean of -0.83 uA and a sigma of 0.44 uA, so |mean| + 3 sigma is 2.15 uA. The 22/1.8 PMOS mirrors lift bw_p to 52.6 MHz at 27 C but only 44.6 MHz at 125 C, and leave the offset as it was.

Candidate B meets alpha, Rin and the offset standalone (|mean| + 3 sigma of 0.85 uA), but its n path reaches only 26.3 MHz at tt 125 C through the 36/3 PMOS mirror. When its z drives a second block, z sits at 0.27 V to 0.39 V and the p common-gate device M3 falls 85 mV to 155 mV into triode. The chain then loses about 1% of gain beyond the product of the single gains, and block A's offset moves by +0.4 uA to +0.6 uA. Our first bias of B, a replica common-gate device stacked on a diode, put the gates at 1.58 V and the n common-gate devices into triode, so it was replaced by one diode before the recorded run.

C as first sized reproduces the first study's alpha, Rin, bw_n and offsets to within 2%, with |iz0a| + 3 sigma of 1.63 uA chained at tt -40 C. Its bw_p is 9% higher (271 MHz at tt 27 C), because our table has no n-well diode at the input nodes. Its Monte Carlo gives a mean of -0.10 uA and a sigma of 0.41 uA, so |mean| + 3 sigma is 1.34 uA.
