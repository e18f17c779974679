# Circuit review of the CCCDTA netlist of record

These decks test `designs/cccdta/cccdta.spice` outside the specification benches, at the bench conditions unless a row says otherwise: vdd 1.8 V, vref 0.9 V, IB1 = IB2 = 20 uA into the pins, `z` through 1 kOhm to `vref` and `x` held at `vref`. Every figure below comes from ngspice-45 with the sky130A kit under `$PDK_ROOT`, run on 2026-12-24 in this folder.

## Running

`run.py` copies a deck into its own folder under `runs/` (not committed), puts the project and `$PDK_ROOT` in place of `{ROOT}` and `{PDK_ROOT}`, sets the kit section, the temperature, a mismatch seed and any `.param`, and runs `ngspice -b` with one thread:

    python3 run.py ib1sweep.sp --corner sf --temp 27
    python3 run.py xdc.sp --set vxpin=1.15 --tag _vx1.15
    ./mc.sh offset.sp tt_mm -40 1 40
    python3 collect.py "runs/offset_tt_mm_-40_s*" iz ix

`mc.sh` runs seeds `first` to `last` with `.option seed=N`, three at a time. The small Python scripts read the results (`ib1table.py`, `supplytable.py`, `linerr.py`, `xdc.py`, `acpeak.py`, `steptable.py`, `showm.py` for `show m` tables, `collect.py` for Monte Carlo logs).

## Decks

| deck | what it shows |
| --- | --- |
| `op.sp` | operating point at the bench conditions |
| `margin.sp` | Vds against Vdsat of every device (`show m`), with IB1 as a parameter |
| `dc.sp` | Iz against Ip and In over +-25 uA, with IB1 as a parameter (chords by `linerr.py`) |
| `ib1sweep.sp` | alpha at +-10 uA, Rp and Iz offset for IB1 from 4 uA to 80 uA |
| `supply.sp` | alpha, Iz and Ix offsets for vdd from 1.55 V to 1.98 V |
| `offset.sp` | Iz and Ix with both inputs open, used for corners and Monte Carlo |
| `xdc.sp` | Ix against Vz with `x` held at 0.84 V to 1.15 V |
| `ib2sweep.sp` | gm, Ix offset and Ix swing for IB2 from 2 uA to 120 uA |
| `loop.sp` | one-block low-pass: `p` driven, `z` on a capacitor to `vref`, `x` tied to `n`, Ix/Ip against frequency |
| `loop_tran.sp` | step response of the same low-pass |
| `ac.sp` | Iz/Ip and Iz/In with capacitance at `z` and at the inputs |
| `cout.sp` | output capacitance and conductance of `z` and `x` |
| `zout.sp` | Iz and Ix against Vz from 0 V to 1.8 V |
| `startup.sp` | supply ramps of 100 ns, 1 us and 10 us from zero, bias sources fed from vdd |
| `lvtprobe.sp` | Vsg of diode-connected load candidates at 10 uA |

The netlists under `fix/` are copies of the netlist of record with one change each, to check a proposed fix, and the decks named `*_lvtload*.sp` and `*_lvtmirror.sp` run them.

| variant | change |
| --- | --- |
| `cccdta_lvtload` | M24 and M25 as `pfet_01v8_lvt` 10/4 |
| `cccdta_lvtload_small` | M24 and M25 as `pfet_01v8_lvt` 5/2 |
| `cccdta_lvtload_2x1` | M24 and M25 as `pfet_01v8_lvt` 2/1 |
| `cccdta_lvtmirror` | M16 and M17 as `pfet_01v8_lvt`, same sizes |

## Findings

| ID | failing case | severity | proposed fix |
| --- | --- | --- | --- |
| R-C1 | Transconductor offset. With Vz at `vref` and `x` at `vref`, Ix is -0.82 uA at tt 27 C (Vz for Ix = 0 is vref + 4.2 mV), -1.10 uA at tt -40 C and -1.31 uA at sf -40 C. Over 40 `tt_mm` seeds the mean is -0.81 uA and sigma 0.44 uA, so \|mean\| + 3 sigma is 2.14 uA at 27 C and 2.61 uA at -40 C, against the 1.5 uA allowed for Iz, although in a filter `x` drives a current input just as `z` does. It grows with the `x` voltage (-1.31 uA at 1.15 V), with IB2 (-2.11 uA at 40 uA) and as vdd falls (-1.57 uA at 1.62 V). The cause is that `od` sits at 0.555 V (M24 Vsg 1.245 V) while `x` is at 0.9 V, so M24/M25 see 1.24 V and 0.90 V and M22/M23 see 0.32 V and 0.66 V, with an `x` output conductance of 2.0 uS. No specification row measures it. | high | Bring `od` to `vref`. M24/M25 as 2/1 low-Vt devices (`od` 0.937 V) gave a systematic Ix of +0.12 uA at tt and -0.21 uA to +0.43 uA over the seven corners, with the R-C4 peaking unchanged (1.83 dB), but sigma rose to 0.57 uA (\|mean\| + 3 sigma 1.88 uA). 10/4 low-Vt devices kept sigma at 0.44 uA (1.43 uA at 27 C, 1.56 uA at -40 C) but raised the R-C4 peaking from 1.9 dB to 3.8 dB. More pair area is then needed for the random part. Add an Ix offset row. |
| R-C2 | The `n` folding cascode M11 runs out of headroom. Its Vds - Vdsat is 0.154 V at IB1 = 20 uA, 0.017 V at 30 uA and -0.082 V at 40 uA (tt 27 C), because `md` = vdd - Vsg(M16) falls while `fn` = vcn - Vgs(M11) rises with IB1. At IB1 = 40 uA alpha_n is 0.958 (tt) and 0.929 (sf), and Iz offset -0.52 uA and -0.99 uA without mismatch. At 50 uA alpha_n is 0.879 and the offset -2.39 uA (tt). M9 and M30 also leave saturation near 30 uA (`gpb` 0.21 V, `vcp` 0.18 V at 40 uA). The class-A input sets the low end (alpha_p at +10 uA is 0.942 at IB1 = 10 uA), so IB1 works from about 12 uA to 30 uA, and Rp tunes only from 1.25 kOhm to 2.62 kOhm at tt 27 C. The same window fails with supply: at 1.62 V alpha_n is 0.944 at sf 27 C (0.940 at ss -40 C). | high | Raise `md`. M16/M17 as low-Vt devices of the same size kept alpha_n at 0.979 (tt) and 0.968 (sf) at IB1 = 60 uA and at 0.982 at 1.62 V sf, with Iz \|mean\| + 3 sigma of 1.02 uA at tt 27 C, but bw_n at tt 125 C fell from 63.1 MHz to 50.1 MHz, so the mirror must be resized for its pole. A wider M28 alone makes it worse (alpha 0.94 with W = 1.6 um, since the sinks leave saturation). State the IB1 range in the port table. |
| R-C3 | The +-20 uA stretch row cannot be met. An input into `p` or `n` is bounded by IB1 because the folding cascode carries IB1 - Ip, so at IB1 = 20 uA the chord at +20 uA is 0.971 (p) and 0.970 (n), a departure of 2.93% and 3.04%, and Iz clips at 19.8 uA for +25 uA. The static gain alone departs 1.1% to 1.6% at +-10 uA, because the folding sinks M14/M15 run 0.16 V above Vdsat with gds 5.7 uS against gm 419 uS of M12. At IB1 = 30 uA the departure is still 1.83%. | medium | Both need more room at the folding node. The gain error needs a higher sink output resistance (longer or cascoded sinks), and the +20 uA point needs IB1 of at least 25 uA, which R-C2 shows has no margin in this netlist. Otherwise the row is dropped. |
| R-C4 | A one-block low-pass with `x` tied to `n` and `z` on a capacitor to `vref` is the basic tile of a CDTA filter. With 1 pF it peaks +1.93 dB (ideal first order 0 dB, pole gm/2piC = 31.6 MHz) and overshoots 20.5% on a 2 uA step. With 0.5 pF the peak is +9.0 dB, with 0.25 pF +27.7 dB, and with nothing added at `z` (its own 69 fF plus the M22 gate) the loop oscillates at 56 MHz with Ix from -17.5 uA to +23.1 uA. The peaking is 1.4 dB to 2.1 dB across the seven corners, and 1.5 pF is needed for a flat response at gm 0.2 mS. | high | State the least capacitance at `z` per gm (1.5 pF at 0.2 mS, scaling with gm) or raise the loop's second pole. The loop runs through the `n` path (bw_n 75 MHz) and the `od` node, and which one dominates was not separated. |

Nothing was found in start-up. Ramps of 100 ns, 1 us and 10 us at tt 27 C, ss -40 C, sf -40 C and ff 125 C all settle to the DC operating point, since no loop in the bias (M27/M28, M30/M29, M9/M10) is self-biased. With the trapezoidal rule the 100 ns ramp showed a point-to-point ringing of Ix (0.67 uA to 0.98 uA) that Gear integration removes, so it is numerical. No peaking was seen in Iz/Ip or Iz/In with up to 5 pF at `z` or 1 pF at the inputs, but bw_n at tt 125 C falls to 53 MHz with 0.5 pF and 45 MHz with 1 pF at `n`.

## Not run

No layout-dependent effects, noise, supply rejection or signoff benches were run, and nothing beyond 40 Monte Carlo seeds per case. Supply was varied only at tt 27 C, sf 27 C and ss -40 C, because the specification names 1.8 V alone.
