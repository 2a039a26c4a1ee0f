# Design failures

Each entry is a failure met while designing, with its cause and the fix that the design or bench now carries.

## Amplifier

**Phase margin of 2 degrees, loop gain 35 dB.** The second-stage NMOS at L 0.13 to 0.3 um sat in triode with OUT at 0.15 V, and its threshold was about 0.12 V above that of the long mirror loads. Fixed by making it 0.5 um long and wide.

**Phase margin of 11 degrees.** The input pair's gate capacitance on the inverting input, fed from the 2.5 kOhm of the feedback divider, made a pole near 60 MHz next to the mirror pole. Fixed with a lead capacitor across Rf and a larger Miller zero resistor (1.6 kOhm instead of 0.55 kOhm).

**Input offset moved by 2 mV over corners** (+0.77 mV at ss_cold, -1.24 mV at ff_hot). The 3 um loads and the 0.5 um output device have different thresholds, and the first stage has a gain of only about 25, so the difference appeared as offset. A long output device fixed the offset but cost the phase margin. Fixed with a replica-biased second stage: a scaled copy of the output device, cascoded so that its drain sits at the output level, sets the second-stage current, so the stage balances when both mirror nodes are equal. The spread is now 0.15 mV.

**Replica drew 1.9 mA with long loads (60u/6u).** The replica copies the loads' gate voltage, which rose to 0.48 V in strong inversion and pushed the pair out of saturation. Fixed by keeping the load W/L near 37, so that the mirror node stays near 0.34 V.

**Phase margin fell to 38 degrees with larger loads (140u/4u).** The mirror pole moved to about 34 MHz, inside the loop bandwidth. The loads stayed at 110u/3u, and the mismatch target is still open (see the pending list).

**Bias mirror output resistance about 0.5 MOhm at L 4 um.** Fixed with L 10 um, about 1 MOhm.

## Benches

**Network bench gave an attenuation of 8e-4.** All four test circuits of the deck shared one VCM node behind 50 Ohm, and the 1 A test current into the pad of one circuit drove the shared VCM by volts. Fixed by giving every circuit its own VCM resistor and scaling the test sources to realistic levels.

**Calibrate bench lost its transient figures.** After the AC run that follows the trim search, ngspice makes the AC plot current, so the vectors measured in the transient were no longer found. Fixed by printing the transient figures before the AC run and reading the done flag as `tran1.finished`.

**A behavioural comparator stopped the frontend transient with 'timestep too small'.** Its tanh gain of 1e4 switched faster than the solver could follow. It served only to try the system before the comparator existed, and was replaced there by a softer gain and an output RC.

## Logic

**Capture flop released after the next avalanche.** The first plan held the capture flop clear until the comparator had been low for two cycles, which on paper released it 0.1 to 0.2 us after the next avalanche, so that edge was lost. Fixed before simulation: the flop is freed one cycle after AZ falls, and the two comparator samples before each edge are tested instead.

**`let x = (a > b)` in an ngspice control block wrote a file.** ngspice reads `>` there as an output redirect. Comparisons in control blocks use `gt`.
