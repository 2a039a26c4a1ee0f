# quench datasheet

quench is a photon-counting front end for a passively quenched SPAD on IHP SG13G2. It senses the
SPAD's anode (the sense pad, returned to ground by the quench resistor RQ) and gives one digital
pulse on OUT for every avalanche. The pad recovers with a time constant near 1 us, but two
avalanches 200 ns apart still give two pulses, because an on-chip zero cancels the pad's recovery
pole. The zero is a 5-bit capacitor array that the calibration logic (`pzcal`) trims at start-up,
one successive-approximation decision per avalanche. After calibration the code holds, and the
front end counts against the threshold reference VTH with hysteresis on.

The analog core is hand-written SPICE on the kit's sg13_lv devices. The network (`pzc`) and the
amplifier (`amp_ota`, `amp_feedback`) are drawn, and their extracted netlists (capacitance only)
are used in every bench. The comparator, injector, bias mirror and standard-cell buffers are
simulated from their schematics.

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
| VTH | input | analog, VCM + 13.1 mV | Counting threshold of the comparator, referred to OUTA. It carries 5 pF on chip. |
| IBIAS | input | analog current, 10 uA | Bias current into the NMOS mirror diode, which feeds the amplifier and the comparator. |
| CODE0 to CODE4 | input | digital, VDD | Trim code of the capacitor array, CODE4 the most significant bit. |
| AZ | input | digital, VDD | Auto-zeroes the comparator on the amplifier baseline while high. |
| CAL | input | digital, VDD | Low: OUTA is compared with VTH (counting). High: OUTA is compared with the baseline stored during AZ. |
| HYST | input | digital, VDD | Turns on hysteresis on the falling trip point. The rising (counting) trip point does not move. |
| T0, T1 | input | digital, VDD | Test charges. A rising edge steps the pad up through one 0.25 pF unit each. |
| OUT | output | digital, VDD | Comparator output, one pulse per avalanche while counting. |
| VDD | supply | 1.08 to 1.32 V | Core supply. |
| VSS | supply | 0 V | Ground. |

Every digital input passes through a kit standard-cell buffer inside `core`.

Calibration logic (`rtl/pzcal.sv`, module `pzcal`):

| Port | Direction | Domain | Function |
|---|---|---|---|
| clk | input | digital | 10 MHz clock. |
| rst_n | input | digital, asynchronous | Reset, active low. Calibration starts at its release. |
| cmp | input | digital | Comparator output, connected to OUT. Its rising edges are captured by their own flop and synchronised to clk. |
| code[4:0] | output | digital | Trim code, to CODE4 to CODE0. It starts at 10000. |
| az | output | digital | To AZ. |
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
| VTH | VCM + 13.1 mV through 1 kOhm |
| Bias current | 10 uA into IBIAS, with 10 MOhm in parallel |
| Clock | 10 MHz, 1 ns edges through 50 Ohm |
| Avalanches during calibration | one every 3 us in the benches |

The sign-off corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, worst-case passives) and
ff_hot (ff, 1.32 V, 85 C, best-case passives).

## Operation

After reset release the code is 10000, CAL is low and hysteresis is off, and the comparator is
auto-zeroed for two clock cycles. The first avalanche only sets the time reference, since the
pad may still carry the tail of an avalanche from before reset. From each avalanche edge the
logic waits 2.0 us and auto-zeroes the comparator for 500 ns on the baseline. At the next edge
it raises CAL and samples the comparator 400 to 500 ns later. A high sample means that the tail
still sits above the baseline, so the zero is too fast and the trial bit is kept. Five decisions,
on avalanches 2 to 6, end within 20 us of reset release at one avalanche every 3 us. If no
avalanche comes within 4 us, the logic auto-zeroes again and keeps waiting. Then HYST rises,
done rises and the code holds.

Note that OUT also pulses during calibration, because the comparator responds to auto-zero and
CAL. The logic ignores these pulses, and a counter must ignore OUT until done is high. The
calibration needs at least six avalanches after reset release. A new calibration is started by
a reset, for example after a change of temperature or SPAD bias.

The test charges T0 and T1 step the pad by two equal charges at any spacing. They exercise the
analog chain without counting, and the pair figures below use them.

## Electrical characteristics

The figures come from the clean-clone CI run of commit ee6d7b1 on 2026-12-23 (`.ci/run` with an
empty HOME, exit 0), read from `build/signoff/quench/spec/values.csv` and the run folders of
`signoff run signoff/quench.toml` there. Typ is the tt corner. Min and Max are the least and
greatest over the three sign-off corners, with mismatch where the condition names samples.
"Extracted" means pzc, amp_ota and amp_feedback from their extracted layouts (capacitance
only), with the comparator, injector, bias mirror and standard cells on their schematics. The
specification's limits are in the README's results table.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Miscounted avalanches | after calibration from reset, burst of 12 avalanches | 0 | 0 | 0 | events | extracted, `frontend` |
| Pulses for two avalanches 200 ns apart | after calibration | 2 | 2 | 2 | pulses | extracted, `frontend` |
| Pulses for two avalanches 100 ns apart | after calibration | 1 (ss_cold) | 2 | 2 | pulses | extracted, `frontend` |
| Second amplifier peak off the first, test charges 200 ns apart | after calibration | 0.05 (tt) | 0.05 | 0.19 (ff_hot) | % | extracted, `frontend` |
| Second amplifier peak off the first, test charges 100 ns apart | after calibration | 0.56 (ff_hot) | 1.10 | 2.36 (ss_cold) | % | extracted, `frontend` |
| Avalanche trigger to OUT edge | worst avalanche, 1 us after the previous one | 3.84 (ff_hot) | 4.36 | 5.60 (ss_cold) | ns | extracted, `frontend` |
| Trigger to OUTA crossing VTH | same avalanche | 2.30 (ff_hot) | 2.47 | 3.81 (ss_cold) | ns | extracted, `frontend` |
| OUTA crossing VTH to OUT edge | same avalanche | 1.54 (ff_hot) | 1.89 | 1.89 (tt) | ns | extracted, `frontend` |
| Counting threshold at the pad, 3-sigma bounds | mid code, untrimmed, 20 samples | 66.3 (ff_hot) | 79.2 to 128.2 | 134.2 (ss_cold) | mV | extracted with mismatch, `threshold` |
| Trimmed zero against the pad pole | RQ CD 0.7 and 1.3, 5 samples | 0.77 (ss_cold) | 5.45 | 11.9 (ss_cold, RQ CD 0.7) | % | extracted with mismatch, `calibrate` |
| Reset release to done | RQ CD 0.7 and 1.3, 5 samples | 16.4 | 17.1 | 17.1 | us | extracted with mismatch, `calibrate` |
| Trimmed zero against the pad pole | reset 0.1, 0.45 and 0.48 us after an avalanche | | 1.28 | | % | extracted, `calibrate` (tt only) |
| Reset release to done | reset 0.1, 0.45 and 0.48 us after an avalanche | 18.2 | | 18.6 | us | extracted, `calibrate` (tt only) |
| Residual calibration offset at OUTA, 3-sigma bounds | after auto-zero, 20 samples | -0.28 (ff_hot) | -0.19 to +0.28 | +0.35 (ff_hot) | mV | extracted with mismatch, `decision` |
| Noise at the decision, at OUTA, 3 sigma | estimate from `.noise` | 0.83 (ss_cold) | 0.94 | 1.16 (ff_hot) | mV | extracted, `decision` |
| Calibration yield | 1000 trials at each RQ CD 0.7, 1.0 and 1.3, zero within 35 % by 20 us | 99.97 (tt) | 99.97 | 100 | % | model, `model` |
| Worst trimmed zero over those trials | same | 25.0 (ff_hot) | 38.4 | 38.4 (tt) | % | model, `model` |
| Supply current | 1.2 V, 27 C, idle in count mode | | 2.31 | | mA | extracted, `power` (tt only) |
| Fast pole | codes 0 and 31 | 21.9 (ff_hot) | 26.5 | 31.6 (ss_cold) | ns | extracted, `network` |
| Zero over the loaded pad pole | code 0 | 0.27 (ff_hot) | 0.43 | 0.63 (ss_cold) | x | extracted, `network` |
| Zero over the loaded pad pole | code 31 | 1.47 (ff_hot) | 2.35 | 3.45 (ss_cold) | x | extracted, `network` |
| Edge attenuation, pad to X | code 16 | | 11.9 | | x | extracted, `network` (tt only) |
| Phase margin, amplifier and auto-zero loops | the worse of the two | 54.4 (ff_hot) | 61.6 | 66.3 (ss_cold) | deg | extracted amp, `stability` |
| Comparator headroom, vds over vdsat | counting, auto-zero and CAL | 56.8 (ss_cold) | 92.4 | 92.4 (tt) | mV | extracted, `headroom` |
| Poisson arrivals counted | 1 Mcps, lowest of RQ CD 0.7, 1.0 and 1.3 at their found codes | 82.0 (ss_cold) | 89.9 | 92.5 (ff_hot) | % | model, `model` |
| Poisson arrivals counted | 2 Mcps, same | 66.5 (ss_cold) | 80.1 | 88.0 (ff_hot) | % | model, `model` |
| Compensated recovery time constant, model against transistors | compensating code | 2.1 (ss_cold) | 3.6 | 7.9 (ff_hot) | % | model and extracted, `model` |
| OUTA residue 400 ns after an avalanche, model against transistors | 8 codes either side of the compensating code | 1.1 (ss_cold) | 1.3 | 1.7 (ff_hot) | % | model and extracted, `model` |
| pzcal setup slack, 5 % derate | stock OpenROAD flow | 9.41 (slow) | | 9.76 (fast) | ns | routed logic, `flow` |
| pzcal hold slack, 5 % derate | stock OpenROAD flow | 0.12 (fast) | | 0.28 (slow) | ns | routed logic, `flow` |

A blank cell is a figure that the run gives at one corner only. For the threshold and the
residual offset, Min and Max are the lowest and highest 3-sigma bounds over the corners and Typ
gives both bounds at tt; at ss_cold the threshold bounds are 89.2 to 134.2 mV and at ff_hot
66.3 to 123.1 mV. For the calibration rows with samples, Min and Max are the best and worst
sample over the corners and Typ is the worst sample at tt. For the worst trimmed zero of the
yield trials, Min and Max are the least and greatest of the three corners' worst trials. The delay's two parts belong to the worst avalanche of each corner, so the
comparator's part is largest at tt. The noise row is an estimate from `.noise`, because ngspice
has no periodic noise analysis, and it is over the project's 0.3 mV row (on the pending list).

The calibration yield is the logic's own search (`rtl/pzcal.sv`) around the real-number model,
with a decision offset drawn per trial and a decision noise drawn per decision. Their sigmas
come from four mismatch draws of the `decision` bench that the model bench makes at the same
corner: an rms offset of 0.093, 0.083 and 0.118 mV and an rms noise of 0.30, 0.26 and 0.37 mV
(tt, ss_cold, ff_hot). The `decision` row's 20 samples spread with a sigma of 0.078, 0.063 and
0.104 mV about means of 0.045 to 0.061 mV, so the four draws, whose rms includes the mean, give
the model a little more offset than the row shows. One trial of the 3000 at tt ends 38 % off
the pad pole.

## Typical curves

Every curve is drawn by a script in `tools/` from what a bench wrote in its run folder of the
clean-clone CI run of commit ee6d7b1 (`build/signoff/quench/` of that run, pzc and amp
extracted). `make datasheet` draws them all again from the sign-off run in
`build/signoff/quench/`, so `make signoff` must run first. The footer of each picture names the
script and the folder that it read.

![Network transfer at codes 0, 16 and 31](network_tt.png)

The magnitude of X/PAD with the pad driven by a voltage and the amplifier on X, at codes 0, 16
and 31 at tt, drawn by `tools/plot_network.py` from the `network.dat` tables of the `network`
bench. The DC division is the same at every code, the zero moves with the code, and the level
above the fast pole sets the attenuation (11.9 at code 16).

![Calibration from reset, then a burst, at tt](frontend_tt.png)

The trigger, OUTA against VTH, the trim code, and OUT and done during calibration from reset and
the burst that follows, drawn by `tools/plot_frontend.py` from the table of the `frontend` bench
at tt. The code starts at 16 and ends at 9 after five decisions, when done rises ahead of the
burst. The extra pulses on OUT before done are the comparator's response to auto-zero
and CAL, which the logic ignores.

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
`values.csv` and the worst of them against the report. Note how little room the ss_cold upper
bound leaves to the 135 mV limit.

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
