# quench

quench is a photon-counting front end on IHP SG13G2. It takes the sense pad of a passively
quenched SPAD and gives one clean digital pulse per avalanche. The pad recovers with a time
constant near 1 us, yet two avalanches 200 ns apart are resolved, because an on-chip zero
cancels the pad's recovery pole. The zero is a 5-bit capacitor array that the calibration
logic trims at start-up by a successive-approximation search, one decision per avalanche.
The circuits are hand-written SPICE on the kit's sg13_lv devices, for 1.08 to 1.32 V and
-20 to 85 C.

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

## Blocks

| Block | File | Function |
|---|---|---|
| `pzc` | `ip/pzc.spice` | RZ (rhigh) in parallel with C0 and a binary array of 31 cap_cmim units from the pad to X; bottom plates steered to X or VSS. RP (rppd) and CP from X to VCM. |
| `amp` | `ip/amp.spice` | Two-stage Miller op-amp, PMOS input pair in its own well, replica-biased second stage, gain 2 with rppd feedback to VCM. |
| `comp` | `ip/comp.spice` | PMOS preamplifier with an auxiliary pair on two hold capacitors, an auto-zero gain stage, hysteresis on the falling trip point, and an inverter chain. |
| `inj` | `ip/inj.spice` | Two 0.25 pF units on the pad, each driven by its own inverter. |
| `bias` | `ip/bias.spice` | NMOS mirror of the 10 uA bench current to the amplifier and comparator. |
| `core` | `ip/core.spice` | The analog top, with kit standard-cell buffers on every digital input. |
| `pzcal` | `rtl/pzcal.sv` | Calibration controller, run in transistor benches through d_cosim and Verilator. |

The bench parts are in `bench/`: the SPAD model with its avalanche trigger and 100 uA hold
current, RQ and the kit's bond pad (`spad.spice`), the references with their source
impedances (`sources.spice`), and the logic with its clock and reset (`logic.spice`).

## Results

Every figure below comes from one sign-off run of this design, `signoff run signoff/quench.toml`
on 2026-12-22 (CI's command, in a clean clone), read from its `report.json` and run folders.
Every figure is from the schematic with estimated wire loads unless it says model; no layout is
drawn yet, so rows that the specification judges on the extracted core are shown on the
schematic. The worst corner is given, with mismatch where the row asks for it.

| Row | Limit | Result | Source |
|---|---|---|---|
| Function, typical and every corner | 0 miscounted avalanches | 0 at tt, ss_cold and ff_hot | schematic, `frontend` |
| Pairs, avalanches 200 ns apart | 2 pulses | 2 at every corner | schematic, `frontend` |
| Pairs, test charges 200 ns apart | under 5 % | 0.11 % (ss_cold) | schematic, `frontend` |
| Stretch: pairs at 100 ns | 2 pulses, under 5 % | 2 pulses, 4.4 % (ss_cold) | schematic, `frontend` |
| Timing, avalanche to output edge | under 6 ns | 5.96 ns (ss_cold), 5.12 ns (tt) | schematic, `frontend` |
| Calibration, RQ CD 0.7 and 1.3, 5 samples | zero within 35 % | 14.5 % worst (ss_cold, RQ CD 0.7) | schematic with mismatch, `calibrate` |
| Calibration time | under 20 us | 17.1 us worst | schematic with mismatch, `calibrate` |
| Calibration, reset 0.1, 0.45, 0.48 us after an avalanche | 35 %, 20 us | 2.4 %, 18.6 us (tt) | schematic, `calibrate` |
| Decision, 20 samples | within 1.2 mV, 3 sigma | -0.64 to +0.61 mV (ff_hot) | schematic with mismatch, `decision` |
| Threshold at mid code, 20 samples | 65 to 135 mV, 3 sigma | 79.3 to 123.7 mV (ss_cold) | schematic with mismatch, `threshold` |
| Power at 1.2 V, 27 C, tt | under 3.5 mA | 1.66 mA | schematic, `power` |
| Fast pole at codes 0 and 31 | 20 to 35 ns | 20.7 ns (ff_hot) to 33.9 ns (ss_cold) | schematic, `network` |
| Zero at code 0 and 31 over the pad pole | at most 0.70, at least 1.30 | 0.60 (ss_cold), 1.47 (ff_hot) | schematic, `network` |
| Attenuation at code 16 | 10 to 14 | 11.9 | schematic, `network` |
| Stability, amplifier and auto-zero loops | at least 45 deg | 55.3 deg (ff_hot) | schematic, `stability` |
| Counting at 1 Mcps | at least 75 % | 89.3 % (ss_cold) | model, `model` |
| Stretch: counting at 2 Mcps | at least 70 % | 78.6 % (ss_cold) | model, `model` |
| Model against transistors, compensated recovery | within 15 % | 2.3 % (ff_hot) | model and schematic, `model` |
| Logic bench around the model, reset test, sequence | 0 | 0, 0, 0 | `logic` |
| Stock flow: routing, setup and hold at slow and fast | 0 violations, no negative slack | 0; 9.46, 0.28, 9.78, 0.12 ns | `flow` |

Two project rows are not met and stand on the pending list. The decision residual reaches
0.64 mV at 3 sigma against the 0.35 mV that the calibration is designed to, and the noise at
the decision is about 0.9 mV at 3 sigma (an estimate from `.noise`) against 0.3 mV. The
calibration row still closes with room, because the worst zero error is 14.5 %.

![Calibration from reset, then a burst, at tt](doc/frontend_tt.png)

The plot is drawn by `tools/plot_frontend.py` from the table that the `frontend` bench writes
(schematic, tt). The trim code ends at 9 and every avalanche of the burst gives one pulse;
the extra pulses before `done` are the comparator's response to auto-zero and CAL, which the
logic ignores.

## Running

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, Verilator, Icarus
Verilog, Python 3, the stock OpenROAD flow under `$FLOW_HOME`, and `signoff`, the sign-off
command installed on the machine. `signoff` judges every row of the specification; its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, `signoff/pending`.

On a fresh machine, these two commands do all of the set-up themselves:

```
make tt      # the whole circuit at the typical corner: calibration from reset, then a burst
make test    # unit tests, logic tests, then signoff run on every configuration, and the pending list
```

`make test` is what CI runs (`.ci/run`). A single bench at one corner, while designing:
`signoff sim signoff/quench.toml BENCH --corner tt`.

The design review of the plan, with the test that covers each finding, is in
`doc/design_review.rst`, the failures met while designing are in `doc/failures.md`, and the
runs at the crossings of the corner ranges are in `doc/crossings.md`. The model is described in
`model/README.md`.
