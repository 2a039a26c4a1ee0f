# Timing margin, attempt 1: both input gates neutralised, VTH held against VCM

Each gate of the comparator's input pair sees the opposite drain through a 175 fF cap_cmim
(the pair's gate-drain overlap at tt), so a differential swing of D1 and D2 puts no charge on
VTH or OUTA, and the 5 pF on VTH returns to VCM instead of VSS. The comparator is on its
schematic with the estimated wires (40 fF on D1 and D2, 20 fF on X, 30 fF on the pad), pzc
and amp extracted.

| Run | delay_ns | OUTA crossing VTH | crossing to OUT | trimmed code |
|---|---|---|---|---|
| before, as in the CI run of ee6d7b1 | 5.60 ns | 3.81 ns | 1.79 ns | 3 |
| with the neutralisation | 5.46 ns | 2.61 ns | 2.85 ns | 4 |

The runs were `signoff sim signoff/quench.toml frontend --corner ss_cold` on the working tree,
outside CI. Between the crossing and the output edge VTH sat 1.7 to 2.5 mV above its rest
before and 0.8 to 1.1 mV with the neutralisation (read from the bench's waveform table), and
OUTA crossed VTH 1.2 ns earlier. The crossing now comes where OUTA itself pauses about 1 mV above VTH for
0.5 ns, so the comparator spends the time that the crossing saved, and the delay stays near
5.5 ns against the 4.8 ns aim. The neutralisation is kept, because it also removes the Miller
load of the pair on OUTA and keeps both inputs alike.
