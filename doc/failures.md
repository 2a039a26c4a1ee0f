# Design failures

Each entry is a failure met while designing, with its cause and the fix that the design or bench now carries. The figures in these notes come from plain ngspice runs of the schematic while designing, nominal unless mismatch is named, at the corner given; they are not sign-off figures, which are in the README.

## Amplifier

**Phase margin of 2 degrees, loop gain 35 dB.** The second-stage NMOS at L 0.13 to 0.3 um sat in triode with OUT at 0.15 V, and its threshold was about 0.12 V above that of the long mirror loads. Fixed by making it 0.5 um long and wide.

**Phase margin of 11 degrees.** The input pair's gate capacitance on the inverting input, fed from the 2.5 kOhm of the feedback divider, made a pole near 60 MHz next to the mirror pole. Fixed with a lead capacitor across Rf and a larger Miller zero resistor (1.6 kOhm instead of 0.55 kOhm).

**Input offset moved by 2 mV over corners** (+0.77 mV at ss_cold, -1.24 mV at ff_hot). The 3 um loads and the 0.5 um output device have different thresholds, and the first stage has a gain of only about 25, so the difference appeared as offset. A long output device fixed the offset but cost the phase margin. Fixed with a replica-biased second stage: a scaled copy of the output device, cascoded so that its drain sits at the output level, sets the second-stage current, so the stage balances when both mirror nodes are equal. The spread is now 0.15 mV.

**Replica drew 1.9 mA with long loads (60u/6u).** The replica copies the loads' gate voltage, which rose to 0.48 V in strong inversion and pushed the pair out of saturation. Fixed by keeping the load W/L near 37, so that the mirror node stays near 0.34 V.

**Phase margin fell to 38 degrees with larger loads (140u/4u).** The mirror pole moved to about 34 MHz, inside the loop bandwidth. The loads stayed at 110u/3u, and the mismatch target is still open (see the pending list).

**Bias mirror output resistance about 0.5 MOhm at L 4 um.** Fixed with L 10 um, about 1 MOhm.

**Output device in triode at any size.** With OUT resting at 0.15 V, the kit NMOS's vdss never falls below about 92 mV (ss_cold) to 135 mV (ff_hot), even in weak inversion, so a sink on OUT cannot keep 50 mV of margin. Fixed with a second stage on an inner node (outh) one gate-source voltage higher and an NMOS follower with an rppd pull-down on OUT.

**Pair out of saturation at ff_hot.** The tail sits only 0.34 V above the 0.15 V inputs, so the 450u/1u pair had 33 mV of margin, and 19 mV with OUT 25 mV below its baseline. Fixed with a 300u/1.5u pair, whose lower gm/Id raised the mismatch from 0.27 to 0.36 mV sigma. Loads of twice the area at the same W/L brought it back to 0.31 mV.

**Replica balance drifts with the corner.** The replica's drain sits at pg while xm6's drain sits at outh, and the two move in opposite directions over the corners. The output offset goes from -0.5 mV (ss_cold) to +0.8 mV (ff_hot), which moves the threshold means to about 109 and 94 mV and slows the ss_cold count edge by about 0.3 ns. A cascode on the replica gated by outh cut the spread to 0.15 mV but left -1 mV of offset and cost 5 to 15 deg of phase margin, so it was not kept. Not fixed.

**Ringing after a large avalanche.** With a 1 kOhm pull-down, OUT could fall only with a time constant of about 2.7 ns (1 kOhm and about 2.7 pF of Cc, Cf and the comparator input). The follower cut off on the falling edge and OUTA rang by 70 mV for 100 ns, giving 849 comparator edges in the ss_cold frontend run, which the small-signal stability bench (48 to 60 deg) did not show. Fixed with a 330 Ohm pull-down (450 uA).

**The amplifier's delay is set by an input kick.** The avalanche step on X lifts the tail, which carried the pair's well. The tail kicked INN through xm1's gate capacitance and n2 through xm2's drain-to-well junction, so OUTA first dipped by 5 to 10 mV and recovered in about 1 ns. Doubling the loop crossover to 180 MHz saved only 0.17 ns. Fixed by putting the pair's well on VDD. In a scratch deck at ss_cold (avalanche 1.0 us after the previous one, code 8, schematic amplifier) the count delay fell from 5.02 to 4.65 ns, and in the sign-off runs with pzc and amp extracted the worst delay fell from 5.81 to 5.17 ns (5.55 to 5.04 ns on the schematic). The body effect lifts the tail, so the pair's least margin over vdsat rose from 56 to 158 mV (ff_hot) and the tail device keeps 182 mV (ss_cold). X now sees the pair's gate-to-well capacitance, which lengthened the fast pole by about 6 %, so CP went from four 2.63 pF units to four 2.44 pF units (fast pole 21.9 to 31.6 ns). The amplifier's phase margin fell from 57.3 to 54.4 deg at ff_hot.

**Noise at the decision of 0.83 to 1.16 mV at 3 sigma, against 0.3 mV** (clean-clone CI run of commit 53fe141). It rose from 0.70 to 0.89 mV with the follower output and the 440 uA tail. A per-device `.noise` breakdown at the decision bench's auto-zero operating point (scratch runs of the tree of commit e9b1a93, extracted pzc and amp, noise at the comparator outputs from 1 Hz to 10 GHz) puts most of it in the amplifier's tail current: the 10 uA tail diode takes 27 % (ss_cold) to 34 % (ff_hot) of the noise power and the bench mirror that feeds it 5.8 to 6.9 %, both copied 44 times into the tail, and the tail device itself about 8 %. The input pair gives 20 to 24 %, the mirror loads 11 to 13 %, the feedback resistors 6 % and the comparator's own pair 4 to 7 %. The per-device parts add up to 107 to 112 % of the total, so these shares are rough. The same breakdown before the pair moved to its VDD well (tree of commit 3346d28) gave much the same, 39 to 46 % in the tail bias. On that earlier amplifier, a 52 kOhm rppd and 2.85 pF cap_cmim filter on the tail gate, tried on the schematic at tt, took the estimate from 0.98 to 0.75 mV. That still misses the row, so it was not built. On the present amplifier, with its pair in the VDD well, the same filter gives 0.76 mV against 0.94 mV at tt, the filter with both comparator holds at 2 pF gives 0.80 mV (the input part rose from 0.24 to 0.26 mV while the auto-zero part, then printed as `ktc_mv_est` though it is the loop's amplifier noise frozen on the holds and not kT/C, fell from 0.078 to 0.062 mV), and a tail made an ideal noiseless source, as a bound, still gives 0.73 mV (`.noise` part of the decision bench on copies of the schematic, `signoff sim` at tt outside CI). The pair, the loads and the comparator alone are therefore 2.4 times over the row in the amplifier's bandwidth, and only a narrower noise bandwidth at the decision can meet it. The three attempts are recorded in `doc/attempts/`. The calibration still holds with the measured noise: on the model, with the noise and offset of four mismatch draws of the decision bench at each corner, 99.97 % (tt) to 100 % (ss_cold, ff_hot) of 3000 trials trim within 35 % (`model` bench of commit 7638d46 at the three corners, `signoff sim` outside CI, pzc and amp extracted). Fixed later with the decision filter in the comparator, below.

## Comparator

**Auxiliary tail in triode at ss_cold.** NMOS steering switches needed 0.6 V of gate drive at -20 C and 1.08 V, and the auxiliary gates sat too high for the tail. The steering switches became PMOS cascodes with their gates at a rail, which also holds the auxiliary drains at one level in both states, so the steering kicks nothing onto the holds. The hold reference became 5 uA through 64 kOhm of rppd, about 0.32 V at every corner.

**Several mV of systematic offset in the auto-zero stage.** Its output rested far from the level of its mirror diode. Fixed with a PMOS-input stage on an NMOS mirror, a reference near the mirror level, and the auxiliary polarity reversed so that hold A sits above the reference.

**Auto-zero loop gain of only 36 to 45 dB.** Single long NMOS devices have a poor output resistance at low drain voltage. Fixed with the raised hold level and a stacked NMOS mirror, now 47 to 52 dB.

**0.3 mV of systematic decision offset.** The second stage's gain of about 25 left the decision at the inverter's trip point, which is finding R1 of the design review again. Fixed with a third stage, copied from the mirror, that trips where both of its inputs are equal. The nominal offset is now 0.04 to 0.06 mV, at a cost of about 0.4 ns.

**Common-mode resonance of the first stage near 50 MHz.** With 47 kOhm common-mode sense resistors, the load gates looked inductive and the response peaked six times over its low-frequency gain. Fixed with sense resistors of about 10.3 kOhm (rppd, 0.5 by 20 um) and a wider cross-coupled pair to recover the gain.

**First-stage gain of 13 to 16 at ff_hot.** The auxiliary pair was in triode, and the main pair had little drain voltage with its bulk on its source. Fixed with the main pair's bulk on VDD and long, wide auxiliary devices.

**Count delay of 3 ns against the 2 ns budget.** The first stage rested at its gain times the 10 mV threshold difference and had to slew back before the second stage tripped. An ideal clamp of 80 mV on its outputs gave 1.97 ns, but any one-device clamp turns on by only an e-fold per 33 mV, so a clamp at 60 mV already conducts at balance and halves the gain. Fixed instead by cutting the capacitance on the first-stage outputs with PMOS cascodes (body on their own source, since with the body on VDD they pushed the main pair into triode), a shorter main pair of the same area for more gm, a 700 uA tail, and larger inverters. The shorter pair lowered the auto-zero loop gain to 38.6 dB at ff_hot, which a wider auxiliary pair on a 120 uA tail restored, and the auto-zero gain fell to 20.1 at ff_hot, which a stronger cross-coupled pair restored. The ramp delay is now 1.94 to 1.96 ns and the comparator draws 0.91 mA at tt. Nineteen variants were tried on the way.

**First stage in triode in auto-zero and CAL at every corner.** With the cascode gates at VSS, MD sits one cascode Vsg above ground while the NMOS loads hold D at their Vgs, and the 0.25 to 0.26 V between S and D is less than the vdsats of the stack. At ff_hot in auto-zero S sits at 0.61 V and the pair, cascode and load need at least 0.47 V of vdsat even when wide. A folded cascode was tried twice. With NMOS sinks on the common-mode loop, D rests at the sinks' Vgs and the sink and cascode missed their vdsat by 62 mV at ff_hot (sinks 100u/1u at 500 uA, F at 0.17 V). With PMOS loads on the loop, D follows VDD - Vsg, and that scratch deck reached a CAL gain of 41 with 188 fF on D, but its auxiliary path was 0.15 V short at ff_hot and its flipped second stage took 8.5 ns. Fixed by taking the cascodes out. Once the switched 2.6 kOhm sets the counting time constant, the pair's drain capacitance on D costs little, and the first-stage delay at ss_cold was 0.62 ns against 0.68 ns with the cascodes. With the later changes for the crossings, the least margin over vdsat in the `headroom` bench is 57 to 92 mV over the sign-off corners (clean-clone CI run of commit 53fe141).

**CAL gain of 12 at ff_hot without the cascodes.** The 0.25 um pair's own output resistance loads D once its drain is no longer shielded, and the residual offset after auto-zero grew from about 0.14 to 0.25 mV sigma at ff_hot. The always-on cross-coupled pair had made the counting stage 0.3 ns slower. Fixed with a 5u/1u cross-coupled pair switched on with the auxiliary pair (auto-zero and CAL only), which gives a CAL gain of 23 (ff_hot), 32 (tt) and 39 (ss_cold) and a counting gain of 7 to 10. With the wider loads that came later for the crossings, the CAL gain is 22 (ff_hot) and 33 (ss_cold).

**Auxiliary pair at the edge of triode.** Without the cascodes the auxiliary drains reach D through the steering switches, and xmb had -23 mV of margin at ff_hot. Note that one 32 um finger of sg13_lv_pmos at 0.13 um gave a 50 mV higher Vsg than four 8 um fingers, which made it worse. Fixed with four 8 um fingers per steering switch and a hold reference of 0.31 V (61 kOhm), for at least 59 mV on the auxiliary tail and pair at every corner.

**Headroom lost at the crossings of the ranges.** At ff_hot with wcs passives, the hold reference rose to 0.36 V, the auto-zero output Z sat at 0.43 V with ZS at 0.55 V, and xmz1 fell 1 mV short of its vdsat. At ff_hot and 1.08 V, the counting pair xm1 kept only 32 mV, because its body effect is smaller at the low supply and S sits 30 mV lower. Fixed with the auto-zero pair's body on VDD, which raises its Vsg most at high VDD, and 84 um loads for a lower D. The wider loads slowed the second stage by 0.06 ns, so it became three fingers wide. The least margin over the eight corners is then 54 mV (ff_hot_low, counting).

**VTH kicked by up to 2.8 mV before the crossing.** Without the cascodes, the pair's gate-drain capacitance couples D2 onto VTH while OUTA approaches it, and the ss_cold delay grew by 0.15 ns. Fixed with 5 pF of cap_cmim on VTH, which held the kick under 0.7 mV and gave 5.55 ns at ss_cold on the schematic.

**Auto-zero tail in triode at ss_cold** (vds 146 mV against a vdsat of 162 mV). The 4u/2u auto-zero pair needed 0.47 V of Vsg on top of D at 0.465 V. Fixed with a 16u/0.5u pair of the same area, which also raised the auto-zero loop gain to 56.9 dB. Without the cascodes the margin fell to 52 mV at ss_cold, and a 24u/0.5u pair in two fingers with a 4 um enable switch brought it to 75 mV. A 16u/0.25u pair was worse (47 mV), since the short PMOS has a higher threshold.

**Count delay of 2.4 ns in the comparator at ss_cold.** The high-gain first stage rested 119 mV from balance and slewed back before the second stage tripped. Fixed with 2.6 kOhm switched across D1 and D2 only while counting (gain about 9, open in auto-zero and CAL) and a second stage twice as wide, giving 1.7 to 2.1 ns.

**Decision mean moved by -0.13 mV with the wider second stage.** The third stage is a copy of one finger, and a single wider finger does not scale exactly with width. Fixed by building the second stage from fingers of the third stage's width.

**VTH decoupling gained less than expected.** A 2 pF cap_cmim on VTH cut the kick at the trip from 5.3 to 3.9 mV but gained only about 0.03 ns, not the 0.2 ns estimated.

**Decision filter let most of the noise through.** The first filter, 4 pF across D1 and D2 behind 2u/0.13u switches, took the decision part of the noise only from 0.107 to 0.100 mV at tt, and 10 pF did no better. The spectrum at the comparator outputs stayed flat at about 5 nV/rtHz (referred to OUTA) from 10 to 100 MHz, because the two switches' 2 kOhm in series with the capacitor set a floor at a fifth of the stage's gain. Fixed with 10u switches (about 0.2 kOhm), which gave 0.048 mV (`.noise` part of the `decision` bench at tt, scratch runs outside CI).

**Auto-zero noise over the row on its own.** With the decision part filtered, the noise that auto-zero freezes on the holds, 0.083 mV at 2 pF holds, was the larger part. Halving the auto-zero stage's current to 0.5 uA gave 0.060 mV but let the null at ff_hot grow from 0.12 to 0.76 mV (`az_range` bench), so the stage kept 1 uA and the holds went to 4 pF, which sets the same loop crossover (3.2 to 4.2 MHz) and also divides what a control line couples onto one hold.

**Decision budget lost at ff_hot.** With the decision filter and the 1 fF estimate from CAL onto hold A, the residual after auto-zero at ff_hot moved by about -0.2 mV and reached -0.49 mV at 3 sigma, against the project's 0.35 mV (`decision` bench, 20 samples). A nominal run without the filter moved it by +0.12 mV and one without the coupling by +0.08 mV. The filter lags OUTA by some 60 ns, and the bench's network at code 8 leaves a steep tail at ff_hot, whose slope over the lag reads as offset. A 4 pF filter with 4 pF holds gave -0.44 mV but 0.29 mV of noise at ff_hot. 8 pF holds gave a mean of 0.00 mV at ff_hot but +0.28 mV at ss_cold, where the stage's 1 uA slews them too slowly to follow the bench's 10 mV step in 500 ns, and on a 2 uA stage they gave -0.10 mV at ff_hot again with 0.29 mV of noise. The comparator keeps the 10 pF filter and 4 pF holds, which meet the noise row with most margin, and the budget row stands on the pending list. Not fixed.

**Headroom lost with the larger auxiliary tail.** Doubling the auxiliary tail to 240 uA on the same pair lifted SA, and xmatail kept only 43.8 mV at ss_cold. A pair of twice the width then left xmb 28 mV at ff_hot, because the steering switches' Vsg rose with the current, and with those doubled too the auto-zero stage's tail kept 47.6 mV at ss_cold, since the extra current lifts D in auto-zero. Fixed with 180 uA on a pair and switches scaled by 1.5, which keeps 52 mV at ss_cold (xmzt, auto-zero) and still nulls with VTH 5 mV either way (`headroom` and `az_range` benches, scratch runs outside CI).

**Neutralising the VTH kick gained little delay.** The pair's gate-drain capacitance pulled VTH up by up to 2.5 mV during the worst avalanche at ss_cold. Cross-coupled 175 fF capacitors from each drain to the opposite gate, with VTH's 5 pF returned to VCM, cut that to about 1 mV and brought the crossing 1.2 ns earlier, but the comparator then spent most of it, because OUTA pauses about 1 mV past VTH. The delay went from 5.60 to 5.46 ns. Neutralising only the VTH side, or 15 pF on VTH instead, gave 5.58 ns. The three runs are recorded in `doc/attempts/`. Not fixed.


**First decision after reset wrong at ff_hot.** In an earlier clean-clone CI run, before this fix (its commit is not in the history), four of the five `calibrate` samples at ff_hot and RQ CD 0.7 ended at code 16, 22.6 to 23.4 % off the pad pole, against 3.6 % for the fifth and code 11 from the model. The first decision kept the MSB with OUTA 1.0 mV below its stored level. A rerun of sample 1 with waveforms showed why: the logic held AZ low in reset, so the holds started at their floating operating point, both at 0.52 V, while the null needs hold A about 65 mV above hold B at the reference. The 4 pF holds on the auto-zero stage's 1 uA slewed only to 111 mV in the 200 ns reset auto-zero and to 65 mV by the end of the 500 ns one before the first decision, where D1 - D2 still sat 25 mV from balance, about 1.1 mV at OUTA. Fixed in the logic: `pzcal` holds AZ high all through reset, so the holds settle while reset is held, and the reset auto-zero still ends two cycles after the sequencer starts. The same five samples then gave 1.4 to 3.6 % (`signoff sim ... calibrate --corner ff_hot --samples 5 --at rqcd=0.7`, pzc and amp extracted, outside CI), and in the clean-clone CI run of commit a9d8d07 all ten ff_hot samples gave 0.7 to 5.0 %. The holds slewed at about 0.13 mV/ns, so the datasheet asks for reset to be held at least 10 us after the supply and bias are up, enough to reach the null from either rail.

**OUT toggles at the end of auto-zero at ff_hot.** In the `frontend` bench of the clean-clone CI run of commit a9d8d07 (pzc and amp extracted), OUT rose 11 to 20 times, each within 30 ns of the one before, in five bursts of 130 to 220 ns during the calibration at ff_hot, ending at 6.0, 9.1, 12.0, 15.0 and 18.0 us (rising edges read from the bench's waveform table; an earlier run of the same design placed them at the ends of the auto-zeros), and not at tt or ss_cold. In auto-zero the loop balances D1 and D2, so the second stage and the inverters rest on their trip point, and hysteresis is held off there (E13). The path that sustains it is the output's own switching through the bond wires. Two `signoff sim` runs of the `frontend` bench at ff_hot (pzc and amp extracted, comparator on its schematic), stopped at 7 us, on the tree of commit ec335fc with the comparator's internal nodes saved and nothing else changed, show it: with the bench's 1 nH and 0.2 Ohm bond wires OUT rose 12 times from 5.886 to 6.045 us, inside the auto-zero from 5.551 to 6.051 us, and each edge moved D1 - D2 by about 1 mV while the loop held it within 1 mV of balance; with the bond wires set to 1 pH and 1 mOhm, OUT did not rise in that auto-zero at all (rising edges at 0.115, 3.304, 5.574, 6.304 and 6.580 us only). The holds' difference at the end of that auto-zero was 55.663 mV against 55.668 mV on the ideal supply, so the toggling moves the stored null by 5 uV on the holds. The `decision` bench runs on an ideal supply, so its offsets leave that out. The logic keeps its capture flop cleared until a cycle after auto-zero ends, so no pulse is counted and the decisions are unaffected (trimmed code 19 in that run, calibrate row met). Not fixed: the datasheet's pin table describes it. A counted output gated off while AZ or CAL is high (E12), or a supply of its own for the output driver, would take the output's current out of the loop; neither is built.

**Decision budget over by 2 uV at ss_cold after the step cap.** The `decision` bench's upper 3-sigma bound at ss_cold was 0.349 mV against the project's 0.35 mV (clean-clone CI run of commit a9d8d07), met by a hair. With the transient step capped at 2 ns instead of 1 ns (`doc/step_caps.md`), which moves single draws by a few uV within the search's 19.5 uV resolution, the clean-clone CI run of commit bc5e74e gave 0.352 mV (20 samples, pzc and amp extracted, comparator on its schematic). The cause is the budget itself, not the cap: the mean there is +0.10 mV and the sigma 0.085 mV, the auto-zero stage's offset against the second stage's over the CAL gain. Not fixed: the row was already on the pending list for ff_hot, and its reason now names ss_cold too. The search centred on a prediction of the flip (commit 9ff0366), whose final brackets lie elsewhere within the same resolution, gave 0.351 mV there in the clean-clone CI run of commit 9ff0366.

**Auto-zero range lost with a 1 mA first stage.** A threshold attempt raised the comparator's first-stage tail from 700 uA to 1 mA, with loads of four times the area, so that the offsets behind the pair are divided by more gm. The auto-zero loop then left D1 - D2 at 12.4 mV with VTH 5 mV off its level at ss_cold (`az_range`, limit 1 mV): the 180 uA auxiliary tail covers a smaller input-referred offset against the larger first stage. The threshold bounds did not move beyond their sampling error either, so the change was not kept (`doc/attempts/threshold_3.md`). A larger first stage needs the auxiliary tail scaled with it, and the present 180 uA tail already leaves the auto-zero stage only 52.1 mV over its vdsat at ss_cold (`headroom_margin`); a larger one was not run.

## Compensation network

**The fast pole moved 12 % with code.** Off bits' bottom plates went to VSS, so X lost up to 1.4 pF between code 31 and code 0, and the pole spanned 20.7 to 33.9 ns. Fixed with a twin capacitor per bit from its bottom plate to X, shorted when the bit is on. The extracted pole now moves by 0.3 to 0.5 % over code.

**C0 as seven units raised the code-0 zero ratio at ss_cold to 0.635.** The cap_cmim perimeter term makes a 5.43 um unit 45.9 fF, not 45.0 fF, so seven units gave 0.32 pF against 0.30 pF for the old single plate. Absorbed by the smaller unit below.

**Extraction raised every zero ratio by about 4 %.** The TopMetal1 sheet over the array couples each unit's top plate to its bottom plate by about 1.8 fF, 61 fF from PAD to the bottom plates and 15 fF from PAD to X. Fixed with a 5.32 um unit, so that the extracted codes 0 and 31 sit at 0.63 and 1.47 of the pad pole at their worst corners.

**Bits left their plate parasitics on X when on.** Extracted, an on bit 4 put about 52 fF on X against 10 fF from its twin when off, so code 31 was 1 % slower than code 0. The twins are drawn 6 % larger than their units.

**LVS found 7 capacitor groups against 12.** The first drawing left out the twins. They were drawn as a column beside the array, fed from the channel tracks.

**DRC found M1.d, V1.c and V1.c1.** Gate pads of 0.29 um Metal1 had 0.084 um2 against the 0.09 um2 minimum, and a 0.2 um Metal1 strap to the n-well tap did not enclose its Via1. Fixed with 0.29 by 0.32 um pads and a 0.3 um strap.

## Amplifier layout

**Layout rows overlapped.** The script stepped each row by the previous row's height, so the rows overlapped and LVS found tail and pg shorted to VDD. Fixed by placing each row from its own height.

**DRC found LU.a, LU.b, Cnt.g, M3.d and M4.d.** One substrate tap a row left devices more than 20 um from a tap, a gate contact is wider than a 0.13 um gate, and single-via stacks broke the minimum area on Metal3 and Metal4. Fixed with taps every four units, a poly strap 0.1 um longer at each end and 2 by 2 via stacks. LU.a came back when the tail grew to 44 fingers in one unit, and the tail is now drawn as two units of 22 fingers with a tap between them.

## Whole circuit

**The DC operating point failed at ss_cold for some SPAD biases.** With AZ low, the two hold nodes of the comparator are tied only to gates and to off switches, and gmin and source stepping failed for about one excess bias in three, in every bench that starts in counting mode. A shunt of 1 TOhm on every node (`rshunt=1e12`) cured the nominal runs, but under mismatch 9 of 60 threshold runs and 1 of 30 calibration runs at ss_cold still failed. The threshold and power benches now auto-zero the comparator for the first 50 ns, as at power-up, so that the holds start defined, and the sign-off options carry `rshunt=1e10`, which the failing samples all passed. A 10 GOhm shunt droops a 1 pF hold at 0.32 V by about 32 uV/us, equally on both holds, which the auxiliary pair rejects as common mode.

**The counting threshold fell by 10 to 16 mV with the pair's well on VDD.** Without the input kick, OUTA rises further for the same pad step, so with VTH 11.3 mV above VCM the means at the pad fell to 88.8 (tt), 96.5 (ss_cold) and 80.5 mV (ff_hot), and ff_hot reached 53.2 mV at 3 sigma (threshold bench, 20 samples each, pzc and amp extracted). The spread over the three corners, 53.2 to 118.4 mV, was 65 mV wide against the row's 70 mV, where the kick had made it 73 mV. VTH now sits 13.1 mV above VCM, which centres it: 13.0 mV gave 77.8 to 128.0 (tt), 88.7 to 132.7 (ss_cold) and 65.8 to 122.3 mV (ff_hot), and each 0.1 mV of VTH moves the threshold by about 0.8 mV. With 13.1 mV the clean-clone CI run of commit 53fe141 gives 66.3 to 134.2 mV, met by 0.8 mV at the ss_cold upper end. The higher VTH costs delay: the worst avalanche, 1.0 us after the previous one, reaches it later, and the ss_cold delay went from 5.17 to 5.60 ns. Not fixed: the thin margin is on the pending list.

**Threshold spread wider with the amplifier extracted.** At ff_hot the same 20 mismatch seeds gave 74.2 to 118.9 mV at 3 sigma on the schematic (mean 96.5, sigma 7.5 mV) but 57.9 to 120.9 mV with pzc and the amplifier extracted (mean 89.4, sigma 10.5 mV). Most of the difference is the draw. ngspice draws the kit's mismatch device by device in netlist order, and the extracted pzc holds 104 devices against 72 (the dummy units) and amp_ota 148 against 14 (one a finger), so with the same seed every comparator, bias and buffer device after them in `core` gets another value. We ran both again from a copy of `core` that places the comparator, bias and buffers first, so that each seed gives them the same offsets:

| ff_hot, 20 samples, comparator drawn first | Schematic | Extracted |
|---|---|---|
| threshold, 3 sigma (mV) | 62.3 to 120.1 | 61.7 to 117.0 |
| mean, sigma (mV) | 91.2, 9.6 | 89.4, 9.2 |

The schematic misses the row as well, and the two agree sample by sample with a correlation of 0.63. From that covariance the comparator contributes about 7.4 mV of the pad-referred sigma. The extraction itself moves the threshold as follows (nominal devices unless samples are given):

| ff_hot | Schematic | Extracted |
|---|---|---|
| threshold (mV) | 93.5 | 90.4 |
| pad to OUTA peak, 87 mV avalanche at code 16 | 0.1263 | 0.1308 |
| X step over the pad step | 0.0677 | 0.0698 |
| attenuation at code 16 (`network`) | 12.19 | 11.84 |
| OUTA above VCM at rest (mV) | 0.293 | 0.293 |
| amplifier output offset, sigma of 200 samples (mV) | 0.683 | 0.525 |

The gain is 3.6 % higher extracted, which lowers the threshold by 3.1 mV. Of that, 3.1 % is in the network and 0.4 % in the amplifier. The drawn array couples PAD to X through the TopMetal1 sheet over the units and the bottom-plate tracks of the bits that are on, which raises the zero at code 16 from 0.871 to 0.913 us. The 5.32 um unit was sized for that coupling, so the schematic network is the one that is off. The drawn amplifier has no offset of its own, and its offset spreads less than the schematic's. The kit draws w and l once per device with a fixed sigma of 4 and 2 nm, which does not scale with area, so a schematic device of 30 fingers puts one length error on all of them, while the drawn fingers each have their own. A diode-connected 300u/1.5u PMOS of 30 fingers spreads by 0.156 mV in Vgs (100 copies at ff_hot), 30 separate fingers by 0.098 mV, and the single device by 0.108 mV with the w and l mismatch set to zero, near the 0.104 mV of delvto alone. The amplifier's mismatch figures from its schematic are therefore about 30 % high. Nothing in pzc or the amplifier needs fixing for this. At ff_hot the row then needed a smaller comparator offset or a mean nearer 100 mV, of which the replica drift in the amplifier cost about 6 mV. It was met once the amplifier lost its input kick and VTH was set again (the entry above).

**Comparator offset while counting is over its budget.** The comparator without cascodes trips 0.80 mV sigma from balance at ff_hot (20 samples of a deck that ramps INP by 25 mV in 2 us after auto-zero, comparator alone, schematic), against the 0.35 mV of the plan. Three sizings were tried on the same seeds:

| ff_hot, 20 samples | Trip sigma (mV) | Comparator delay at ss_cold (ns) |
|---|---|---|
| loads 84u/1u, second stage 0.5 um long | 0.80 | 1.67 |
| second and third stages 1 um long | 0.75 | not run |
| loads 168u/2u | 0.68 | 1.86 |

From these, the loads give about 0.6 mV, the second stage about 0.4 mV (divided by a counting gain of only 7) and the pair about 0.36 mV. Larger loads put their drain and gate capacitance on D and cost 0.19 ns, which the timing row could not spare at 5.81 ns (ss_cold, pzc and amp extracted). Not fixed: with the amplifier's kick gone the delay is 5.17 ns and the threshold row is met, and the larger loads would take 0.19 ns of the 0.96 ns left on the schematic for the comparator's own extraction and mismatch for about 1.5 mV of threshold margin.

**The second avalanche of a 200 ns pair is lost at ss_cold under mismatch.** At the code that calibration finds at ss_cold, nominal devices count both avalanches of the pair, but some mismatch samples give one pulse. The trimmed code there attenuates the edge about 26 times (`doc/attempts/timing_3.md`), so the second avalanche peaks only 1.48 mV over VTH at OUTA on nominal devices (`frontend`, clean-clone CI run of commit 9ff0366), less than two sigmas of the offset at OUTA while counting (about 0.8 mV from the comparator, the entry above, and 0.5 mV from the amplifier, the extracted figure in the threshold spread entry). The `frontend` bench runs the pair on nominal devices only, so it passes, and the datasheet and README had given two pulses with no condition. They now give the pair row for nominal devices and state the loss. Not fixed: the fix is a threshold that follows the code, not built yet, and `pair_margin` is on the pending list.

**One threshold sample stopped with a time step too small** at ff_hot, 11 ns after the avalanche, when the bench's step was allowed to grow to 1 ns. The bench keeps its 0.1 ns step.

## Benches

**One threshold run lost its operating point.** In the sign-off run of the working tree before commit e35b077, ss_cold sample 13 stopped with 'Transient op failed, timestep too small' at two excess biases: Newton, gmin and source stepping failed, and ngspice's pseudo-transient fallback, 100 ns steps to 10 us by default, went to NaN node voltages. A plain `op` of the same circuit converged by source stepping, and removing the SPAD's hold feedback, an `off` start for its switch or an `op` before the transient each cured some biases and not others. A longer pseudo-transient, `optran 1 1 1 1n 1u 0`, converged there but left another sample (ss_cold, sample 4) with its pad at 6.3 V, since CD discharges through RQ with a time constant near 1 us, and that run printed no threshold. Fixed at the cause instead: the SPAD model gives the operating point a start, the cathode at VA and the pad at 0 V (`.nodeset` in `bench/spad.spice`), which spares Newton the 60 V step through CD. With it, every threshold run converges without any fallback (threshold bench, 60 runs, and the clean-clone CI run of commit e9b1a93, in which no operating point of any bench needed more than Newton and gmin stepping). The pseudo-transient setting was then taken out again, so a failure stays loud.

**Network bench gave an attenuation of 8e-4.** All four test circuits of the deck shared one VCM node behind 50 Ohm, and the 1 A test current into the pad of one circuit drove the shared VCM by volts. Fixed by giving every circuit its own VCM resistor and scaling the test sources to realistic levels.

**Calibrate bench lost its transient figures.** After the AC run that follows the trim search, ngspice makes the AC plot current, so the vectors measured in the transient were no longer found. Fixed by printing the transient figures before the AC run and reading the done flag as `tran1.finished`.

**The calibrate bench was refused by the sign-off tool** because the parameter of the reset-phase row appeared only deep inside a ternary expression, where the tool does not see it used. The deck now takes `reset_after={reset_after_us}` in a line of its own.

**A behavioural comparator stopped the frontend transient with 'timestep too small'.** Its tanh gain of 1e4 switched faster than the solver could follow. It served only to try the system before the comparator existed, and was replaced there by a softer gain and an output RC.

**The drawn amplifier leaves were simulated from their schematics.** With `ip/amp.spice` given through `[spice] include`, the sign-off tool did not see that the benches use amp_ota and amp_feedback, and the network bench stopped on an unknown subcircuit. Fixed by splitting the amplifier into `ip/amp.spice` (the level above) and one file for each leaf, with every bench including `ip/amp.spice` itself.

**The decision bench's step bracket was too narrow for the tails.** At code 8 the avalanche's own tail at the sample is -1.3 mV (ss_cold) to +2.2 mV (ff_hot), so a +-3 mV bracket of the step left too little room for the mismatch samples. The bracket is +-5 mV, bisected in 9 steps to 20 uV. That bisection is now the fallback of a search centred on a prediction of the flip from the first run (`benches/decision.sp`), which took 5.9 runs a draw against 7.1 on the 63 flips of the clean-clone CI run of commit a1a52fa.

**An operating point that depended on the draw.** On other seeds than the project's, one ss_cold draw in 20 and one in 60 of the `threshold` bench needed source stepping, and one lost its value with 'Timestep too small; trouble with node vcm' (design review E13). The bench auto-zeroed with HYST high, and with OUT high the hysteresis source closed a positive loop through the auto-zero stage, so draws whose offset fell inside the hysteresis window had two operating points. Nodesets for the comparator and amplifier did not help. Fixed at the cause: the bench holds HYST low during its start-up auto-zero as the logic does, and the comparator holds hysteresis off while its auxiliary pair is steered in. The runs are in `doc/operating_point.md`, and `make op-seeds` repeats the seed that failed.

**The first stop for quiet threshold runs changed the figures and did not stop.** It read OUTA against VTH through a B source, and resumed any run that ended early and had OUT high at any time. The B source added a node, which moved the timestep grid, so one ff_hot draw's threshold moved by 0.08 mV (60 draws against the clean-clone CI run of commit a1a52fa). OUT is high at the start of the run, before auto-zero ends, so every quiet run was resumed 20 ns. Fixed: the stop compares the two nodes directly (`stop when v(xcore.outa) < v(vth)`), and the bench resumes only a run whose last OUT is high. All 60 thresholds then matched that run.

**The digital bench clock first ran half a period late.** With `init_phase=180` the d_osc rose at 100 ns, not 50 ns, and a calibrate run ended 49 ns later than with the analog clock. In d_osc, phase 0 rises half a period after time zero. Fixed: `init_phase=-1.836`, the 0.51 ns at which the analog clock crossed the bridge's threshold.

## Model

**The comparator ramp in the model bench read a false trip at ff_hot**, a rising trip below VTH. Large amplifier steps kicked the shared VTH through the gates of the load comparator. The ramp comparator got references of its own.

**The model's amplifier deck failed its operating point at ss_cold.** With AZ low the comparator holds have no DC path. Both comparators in the model's decks are auto-zeroed for the first 50 ns.

**The amplifier pole from AC depended on the comparator state.** With the load comparator in auto-zero the pole was 2.16 ns at tt, against 0.89 ns with AZ low. The model takes the pole from a step response with the comparator counting instead.

**Model parameters silently kept their defaults in Icarus**, which cannot take a `case` on a string. The parameter reader uses an if chain and reports unknown names.

**An unknown code from pzcal before reset put NaN into the model's network state.** The model keeps its last known code while CODE is unknown.

**The calibration testbench counted pzcal's first CAL transition at reset as a decision.** Checks run only between reset release and `done`.

**Parameters fell back to defaults.** A parameter file with `gian 5.0` printed a warning and ran on the default gain, and a missing line kept its default, so a renamed key in the model bench would have given a model that no longer comes from block simulations. The calibration testbench also counted edges against a default 15 mV threshold. Fixed: an unknown, repeated or missing parameter is an error and the model exits non-zero, every testbench sets the threshold from the threshold shot, and `tests/test_model.py` holds the three cases.

**The counting rows moved the comparator's threshold with the code.** The model took the pad threshold measured at the compensating code and derived the comparator threshold from it at each trimmed code, through that code's fast-path gain. The comparator trips on VTH at OUTA, which does not depend on the code, so at ss_cold the model's threshold ran from 9.7 mV at code 0 to 19.5 mV at code 7 against the 15.2 mV measured, and the counting rows and their worst RQ CD were wrong (design review E7). Fixed: the model holds the OUTA threshold of the block run at every code, and the README's account of the 2 Mcps stretch miss was written again from the new runs.

**The yield took its sigmas from four draws.** A sigma from four samples lies between 0.60 and 2.87 times the true one at 95 % confidence, so the yield could not tell a pass from a miss (design review E8). Fixed: the `yield` bench draws the decision bench 20 times at its corner, the decision row's own count. Those draws take most of its time, so the model bench was split into `model` (block runs, counting, decay and residue) and `yield`, and the counting fault is aimed at `model`.

## Logic

**Capture flop released after the next avalanche.** The first plan held the capture flop clear until the comparator had been low for two cycles, which on paper released it 0.1 to 0.2 us after the next avalanche, so that edge was lost. Fixed before simulation: the flop is freed one cycle after AZ falls, and the two comparator samples before each edge are tested instead.

**`let x = (a > b)` in an ngspice control block wrote a file.** ngspice reads `>` there as an output redirect. Comparisons in control blocks use `gt`.

**Avalanches on the clock edge were dropped.** The captured edge and the comparator level went through separate synchronisers. When CMP rose inside the capture flop's clock-to-output time, its level reached the history a cycle before the edge reached its own synchroniser, so the edge seemed to follow a high sample and was dropped. With every avalanche on the rising clock edge, calibration never finished. Fixed: both go through one synchroniser (D6 in `doc/design_review.rst`).

**A stale capture survived the watchdog auto-zero.** Without the clear on the watchdog path the flop kept a pulse from that auto-zero, and the avalanche after it was lost. No logic bench noticed it. The sequence bench now has that case, and the slip is kept as a planted fault.

**Icarus 13 returns 1 for `$isunknown` of any concatenation.** The benches test the outputs gathered in a vector instead.
