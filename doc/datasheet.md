# quench datasheet

quench is a photon-counting front end for a passively quenched SPAD on IHP SG13G2. It senses the
SPAD's anode (the sense pad, returned to ground by the quench resistor RQ) and gives one digital
pulse on OUT for every avalanche. The pad recovers with a time constant near 1 us, but two
avalanches 200 ns apart still give two pulses, because an on-chip zero cancels the pad's recovery
pole. At ss_cold some mismatch samples lose the second one. The zero is a 5-bit capacitor array
that the calibration logic (`pzcal`) trims at start-up, one successive-approximation decision per
avalanche. After calibration the code holds, and the front end counts against the threshold
reference VTH with hysteresis on.

The analog core is hand-written SPICE on the kit's sg13_lv devices. The network (`pzc`) and the
amplifier (`amp_ota`, `amp_feedback`) are drawn, and their extracted netlists (capacitance only)
are used in every bench. The comparator, supply decoupling, injector, bias mirror and
standard-cell buffers are simulated from their schematics, with estimated wire capacitance on
the comparator's internal nodes and on the nets between the blocks.

## Block diagram

```
 VA 62 V                                        VCM 0.15 V                   VTH
   |                                               |                          |
   RS                                           RP || CP                      |
   |                                               |                          v
   CD   avalanche    PAD --+-- RZ || CZ[4:0] --+-- X --> amp x2 --> OUTA --> comp --> OUT
   |    VB, RD        |    |                              (rppd fb to VCM)   ^  |
  PAD  (bench)       RQ   inj <- T0, T1                               AZ CAL HYST |
                      |                                                      |   v
                     GND        CODE[4:0] <------------ pzcal (SAR, 10 MHz) <-- CMP
                                IBIAS --> bias --> IB to amp and comp
```

The network from PAD to X is `X/PAD = K (1 + s RZ CZ) / (1 + s (RZ||RP)(CZ + CP))` with
`K = RP/(RP + RZ)`. When the zero `RZ CZ` equals the pad's recovery pole, the 1 us tail is
replaced by the fast pole of about 26 ns, and the avalanche edge reaches X attenuated about
twelvefold. The amplifier restores a gain of 2 around VCM, and the comparator compares OUTA with
VTH.

## Pins

Analog core (`ip/core.spice`, subcircuit `core`):

| Pin | Direction | Domain | Function |
|---|---|---|---|
| PAD | input | analog, 0 to 2 V | SPAD sense pad. Only passive devices are placed on it (the network and the injector capacitors). |
| VCM | input | analog, 0.15 V | Common-mode reference for RP, CP and the amplifier feedback. OUTA rests here. |
| VTH | input | analog, VCM + 13.6 mV | Counting threshold of the comparator, referred to OUTA. It carries 5 pF to VCM on chip. |
| IBIAS | input | analog current, 10 uA | Bias current into the NMOS mirror diode, which feeds the amplifier and the comparator. |
| CODE0 to CODE4 | input | digital, VDD | Trim code of the capacitor array, CODE4 the most significant bit. |
| AZ | input | digital, VDD | Auto-zeroes the comparator on the amplifier baseline while high. |
| CAL | input | digital, VDD | Low: OUTA is compared with VTH (counting). High: OUTA is compared with the baseline stored during AZ. |
| HYST | input | digital, VDD | Turns on hysteresis on the falling trip point. The rising (counting) trip point does not move. |
| T0, T1 | input | digital, VDD | Test charges. A rising edge steps the pad up through one 0.25 pF unit each. |
| OUT | output | digital, VDD | Comparator output, one pulse per avalanche while counting. It is valid only while AZ and CAL are low, which with `pzcal` means once done is high. Before that it also pulses at auto-zero starts and during CAL decisions (at tt and ss_cold, 110 to 180 ns at auto-zero starts and 260 to 460 ns around CAL decisions and the reset auto-zero). At ff_hot it is high for about 1 us in reset, and in four of the five auto-zeros it toggles every 11 to 22 ns for their last 160 to 230 ns, while the output stage rests on its trip point with hysteresis off and the output's own switching current through the bond wires moves the first stage (`frontend` bench of the CI run below, extracted; the cause in doc/failures.md). |
| VDD | supply | 1.08 to 1.32 V | Core supply. |
| VSS | supply | 0 V | Ground. |

Every digital input passes through a kit standard-cell buffer inside `core`.

Calibration logic (`rtl/pzcal.sv`, module `pzcal`):

| Port | Direction | Domain | Function |
|---|---|---|---|
| clk | input | digital | 10 MHz clock. |
| rst_n | input | digital, asynchronous | Reset, active low. Calibration starts at its release. At power-up, hold it low for at least 10 us after VDD and IBIAS are up, so that the comparator's holds reach their null (below). |
| cmp | input | digital | Comparator output, connected to OUT. Its rising edges are captured by their own flop and synchronised to clk. |
| code[4:0] | output | digital | Trim code, to CODE4 to CODE0. It starts at 10000. |
| az | output | digital | To AZ. High in reset. |
| cal | output | digital | To CAL. |
| hyst | output | digital | To HYST. It is high after calibration. |
| done | output | digital | High once the five decisions are made. The code then holds until the next reset. |

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V, 1.2 V nominal |
| Temperature | -20 to 85 C |
| Bench SPAD | VA 62 V on the cathode through RS 100 Ohm, CD 9 pF, avalanche branch VB 60 V and RD 1 kOhm, held while its current exceeds 100 uA (2 V excess bias) |
| Quench resistor and pad | RQ 100 kOhm to ground, 0.3 pF and the kit's bond pad model on PAD |
| VCM | 0.15 V through 50 Ohm |
| VTH | VCM + 13.6 mV through 1 kOhm |
| Bias current | 10 uA into IBIAS, with 10 MOhm in parallel |
| Supply in the `frontend` bench | VDD and VSS each through 1 nH and 0.2 Ohm of bond wire from the board |
| Clock | 10 MHz, 1 ns edges through 50 Ohm |
| Avalanches during calibration | one every 3 us in the benches |

The sign-off corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, worst-case passives) and
ff_hot (ff, 1.32 V, 85 C, best-case passives).

## Operation

The comparator is auto-zeroed all through reset. Its holds start anywhere at power-up, and the
auto-zero stage slews them at about 0.13 mV/ns (ff_hot, one `calibrate` run with waveforms,
pzc and amp extracted, outside CI, on an earlier commit that is not in the history, whose
comparator is that of a9d8d07 and whose logic still held auto-zero low in reset), so reset
must last at least 10 us
after VDD and IBIAS are up. That figure is derived from the slew rate for a start at either
rail; the benches hold reset for 0.2 to 3.2 us with the holds starting at their floating
operating point (0.52 V in that ff_hot run), and no bench starts them at a rail. After reset
release the code is 10000, CAL is low and hysteresis is off, and auto-zero lasts two more clock
cycles. The first avalanche only sets the time reference, since the pad may still carry the tail
of an avalanche from before reset. From each avalanche edge the logic waits 2.0 us and
auto-zeroes the comparator for 500 ns on the baseline. At the next edge it raises CAL and
samples the comparator 400 to 500 ns later. A high sample means that the tail still sits above
the baseline, so the zero is too fast and the trial bit is kept. Five decisions, on avalanches 2
to 6, end within 20 us of reset release at one avalanche every 3 us. If no avalanche comes
within 4 us, the logic auto-zeroes again and keeps waiting. Then HYST rises, done rises and the
code holds.

Note that OUT also pulses during calibration, because the comparator responds to auto-zero and
CAL. The logic ignores these pulses, and a counter must ignore OUT until done is high. The
calibration needs at least six avalanches after reset release. A new calibration is started by
a reset, for example after a change of temperature or SPAD bias.

The test charges T0 and T1 step the pad by two equal charges at any spacing. They exercise the
analog chain without counting, and the pair figures below use them.

## Electrical characteristics

The figures come from the clean-clone CI run of commit 9ff0366 on 2026-12-25 (`.ci/run` with an
empty HOME, exit 0), read from `build/signoff/quench/spec/values.csv` and the run folders of
`signoff run signoff/quench.toml` there. Typ is the tt corner. Min and Max are the least and
greatest over the three sign-off corners, with mismatch where the condition names samples.
"Extracted" means pzc, amp_ota and amp_feedback from their extracted layouts (capacitance
only), with the comparator, decoupling, injector, bias mirror and standard cells on their
schematics and estimated wires. The specification's limits are in the README's results
table.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Miscounted avalanches | after calibration from reset, burst of 12 avalanches | 0 | 0 | 0 | events | extracted, `frontend` |
| Pulses for two avalanches 200 ns apart | after calibration, nominal devices | 2 | 2 | 2 | pulses | extracted, `frontend` |
| Pulses for two avalanches 100 ns apart | after calibration | 1 (ss_cold) | 2 | 2 | pulses | extracted, `frontend` |
| Second avalanche peak over VTH at OUTA, 200 ns pair | after calibration, at the trimmed code | 1.48 (ss_cold) | 9.86 | 25.06 (ff_hot) | mV | extracted, `frontend` |
| Second avalanche peak over VTH at OUTA, 100 ns pair | same | -1.27 (ss_cold) | 3.27 | 11.80 (ff_hot) | mV | extracted, `frontend` |
| Trimmed code | calibration from reset, nominal SPAD | 3 (ss_cold) | 9 | 19 (ff_hot) |  | extracted, `frontend` |
| Second amplifier peak off the first, test charges 200 ns apart | after calibration | 0.49 (ss_cold) | 0.94 | 0.94 (tt) | % | extracted, `frontend` |
| Second amplifier peak off the first, test charges 100 ns apart | after calibration | 1.16 (ff_hot) | 1.65 | 2.61 (ss_cold) | % | extracted, `frontend` |
| Avalanche trigger to OUT edge | worst avalanche, 1 us after the previous one | 4.11 (ff_hot) | 4.70 | 5.78 (ss_cold) | ns | extracted, `frontend` |
| Trigger to OUTA crossing VTH | same avalanche | 2.40 (ff_hot) | 2.56 | 3.83 (ss_cold) | ns | extracted, `frontend` |
| OUTA crossing VTH to OUT edge | same avalanche | 1.71 (ff_hot) | 2.14 | 2.14 (tt) | ns | extracted, `frontend` |
| Largest move of VTH | same avalanche | 1.56 (ss_cold) | 2.14 | 3.04 (ff_hot) | mV | extracted, `frontend` |
| Largest droop of VDD - VSS on chip | each avalanche of the burst, 1 nH and 0.2 Ohm bond wires | 1.60 (ss_cold) | 2.29 | 3.10 (ff_hot) | mV | extracted, `frontend` |
| Largest move of the chip VSS against the board | same | 1.24 (ss_cold) | 2.16 | 3.16 (ff_hot) | mV | extracted, `frontend` |
| Counting threshold at the pad, 3-sigma bounds | mid code, untrimmed, 20 samples | 68.7 (ff_hot) | 80.4 to 123.6 | 127.8 (ss_cold) | mV | extracted with mismatch, `threshold` |
| Trimmed zero against the pad pole | RQ CD 0.7 and 1.3, 5 samples | 0.71 (ff_hot, RQ CD 1.3) | 7.67 | 12.11 (ss_cold, RQ CD 0.7) | % | extracted with mismatch, `calibrate` |
| Reset release to done | RQ CD 0.7 and 1.3, 5 samples | 16.4 | 17.1 | 17.1 | us | extracted with mismatch, `calibrate` |
| Trimmed zero against the pad pole | reset 0.1, 0.45 and 0.48 us after an avalanche |  | 1.53 |  | % | extracted, `calibrate` (tt only) |
| Reset release to done | reset 0.1, 0.45 and 0.48 us after an avalanche | 18.2 |  | 18.6 | us | extracted, `calibrate` (tt only) |
| Residual calibration offset at OUTA, 3-sigma bounds | after auto-zero, 20 samples | -0.49 (ff_hot) | -0.28 to +0.27 | +0.35 (ss_cold) | mV | extracted with mismatch, `decision` |
| Noise at the decision, at OUTA, 3 sigma | estimate from `.noise` | 0.20 (tt) | 0.20 | 0.22 (ss_cold) | mV | extracted, `decision` |
| Auto-zero null, D1 - D2 | VTH 5 mV either side of its level | 0.25 (tt) | 0.25 | 0.45 (ff_hot) | mV | extracted, `az_range` |
| Calibration yield | 1000 trials at each RQ CD 0.7, 1.0 and 1.3, zero within 35 % by 20 us | 100 | 100 | 100 | % | model, `yield` |
| Worst trimmed zero over those trials | same | 17.7 (tt) | 17.7 | 28.0 (ss_cold) | % | model, `yield` |
| Supply current | 1.2 V, 27 C, idle in count mode |  | 2.38 |  | mA | extracted, `power` (tt only) |
| Fast pole | codes 0 and 31 | 21.9 (ff_hot) | 26.5 | 31.6 (ss_cold) | ns | extracted, `network` |
| Zero over the loaded pad pole | code 0 | 0.27 (ff_hot) | 0.43 | 0.63 (ss_cold) | x | extracted, `network` |
| Zero over the loaded pad pole | code 31 | 1.47 (ff_hot) | 2.35 | 3.45 (ss_cold) | x | extracted, `network` |
| Edge attenuation, pad to X | code 16 |  | 11.87 |  | x | extracted, `network` (tt only) |
| Phase margin, amplifier and auto-zero loops | the worse of the two | 54.7 (ff_hot) | 64.9 | 72.5 (ss_cold) | deg | extracted amp, `stability` |
| Comparator headroom, vds over vdsat | counting, auto-zero and CAL | 52.1 (ss_cold) | 91.9 | 91.9 (tt) | mV | extracted, `headroom` |
| Poisson arrivals counted | 1 Mcps, lowest of RQ CD 0.7, 1.0 and 1.3 at their found codes | 82.8 (ss_cold) | 91.1 | 93.4 (ff_hot) | % | model, `model` |
| Poisson arrivals counted | 2 Mcps, same | 67.9 (ss_cold) | 82.5 | 89.9 (ff_hot) | % | model, `model` |
| Compensated recovery time constant, model against transistors | compensating code | 2.2 (ss_cold) | 3.9 | 7.9 (ff_hot) | % | model and extracted, `model` |
| OUTA residue 400 ns after an avalanche, model against transistors | 8 codes either side of the compensating code | 1.3 (ss_cold) | 2.8 | 4.1 (ff_hot) | % | model and extracted, `model` |
| pzcal setup slack, 5 % derate | stock OpenROAD flow | 9.40 (slow) |  | 9.76 (fast) | ns | routed logic, `flow` |
| pzcal hold slack, 5 % derate | stock OpenROAD flow | 0.12 (fast) |  | 0.29 (slow) | ns | routed logic, `flow` |

At ss_cold, under mismatch, the second avalanche of a 200 ns pair is lost in some samples at the
trimmed code, because its peak clears VTH by less than the offset spread at OUTA.

A blank cell is a figure that the run gives at one corner only. For the threshold and the
residual offset, Min and Max are the lowest and highest 3-sigma bounds over the corners and Typ
gives both bounds at tt; at ss_cold the threshold bounds are 88.8 to 127.8 mV and at ff_hot 68.7
to 120.7 mV. For the calibration rows with samples, Min and Max are the best and worst sample
over the corners and Typ is the worst sample at tt. For the worst trimmed zero of the yield
trials, Min and Max are the least and greatest of the three corners' worst trials. The delay's
two parts belong to the worst avalanche of each corner. The noise row is an estimate from
`.noise`, because ngspice has no periodic noise analysis: the noise that auto-zero freezes on
the holds plus the first stage's noise while CAL is high, each counted from 200 kHz.

The calibration yield is the logic's own search (`rtl/pzcal.sv`) around the real-number model,
with a decision offset drawn per trial and a decision noise drawn per decision. Their sigmas
come from 20 mismatch draws of the `decision` bench that the `yield` bench makes at the same
corner, the decision row's own count, with their search ended at 78.2 uV: an rms offset of
0.093, 0.130, 0.203 mV and an rms noise of 0.068, 0.073, 0.073 mV (tt, ss_cold, ff_hot). The
rms offset includes the mean, so it is larger than the decision row's sigma (0.091, 0.083,
0.112 mV) where the mean is far from zero. Every one of the 3000 trials at each corner trims
within 35 % by 20 us; the worst ends 28.0 % off the pad pole (ss_cold).

## Typical curves

Every curve is drawn by a script in `tools/` from what a bench wrote in its run folder of the
clean-clone CI run of commit 9ff0366 (`build/signoff/quench/` of that run, pzc and amp
extracted). `make datasheet` draws them all again from the sign-off run in
`build/signoff/quench/`, so `make signoff` must run first. The footer of each picture names the
script and the folder that it read.

![Network transfer at codes 0, 16 and 31](network_tt.png)

The magnitude of X/PAD with the pad driven by a voltage and the amplifier on X, at codes 0, 16
and 31 at tt, drawn by `tools/plot_network.py` from the `network.dat` tables of the `network`
bench. The DC division is the same at every code, the zero moves with the code, and the level
above the fast pole sets the attenuation (11.87 at code 16).

![Calibration from reset, then a burst, at tt](frontend_tt.png)

The trigger, OUTA against VTH, the trim code, and OUT and done during calibration from reset and
the burst that follows, drawn by `tools/plot_frontend.py` from the table of the `frontend` bench
at tt. The code starts at 16 and ends at 9 after five decisions, when done rises ahead of
the burst. Before done, OUT also pulses for the avalanches themselves and at auto-zero starts
and CAL decisions, which the logic ignores.

![Counted share against arrival rate](counting.png)

Output pulses over 2000 Poisson arrivals at each mean rate from 0.1 to 5 Mcps, on the
real-number model with each corner's parameters, at the code that the logic finds for the
nominal SPAD. It is drawn by `tools/plot_counting.py` from the `count` lines of `model.log` in
each corner's folder of the `model` bench. The triangles mark the counting rows, which take
5000 arrivals at each RQ CD and its own found code, so their figures differ a little from this
curve. The loss at low rates shows a dead time of about 0.1 us after each pulse.

![Threshold spread over mismatch](threshold.png)

The counting threshold at the pad for each of the 20 mismatch samples per corner, with the mean
plus and minus three sigma and the 65 and 135 mV limits, drawn by `tools/plot_threshold.py` from
the `threshold_mv` line of each sample's `run.log`. The script checks its bounds against
`values.csv` and the worst of them against the report. The bounds span 68.7 to 127.8 mV over the
corners, against the 72 to 128 mV that would leave room for the comparator's layout.

![Delay split per corner](delay.png)

The worst avalanche-to-OUT delay at each corner, split where OUTA crosses VTH, drawn by
`tools/plot_delay.py` from the `delay_ns`, `delay_amplifier_ns` and `delay_comparator_ns` lines
that `tools/frontend.py` writes in each corner's `post.log`, and checked against the report.

## Layout

| pzc | amp_ota | amp_feedback |
|---|---|---|
| ![pzc layout](layout_pzc.png) | ![amp_ota layout](layout_amp_ota.png) | ![amp_feedback layout](layout_amp_feedback.png) |

The drawn blocks are clean in the kit's KLayout DRC and match in LVS. The pictures are drawn by
`layout/picture.py` (`make pictures`) from the GDS that `layout/draw.py` writes.
