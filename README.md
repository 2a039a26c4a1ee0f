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

RESULTS_TABLE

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
`doc/design_review.rst`, and the failures met while designing are in `doc/failures.md`.
