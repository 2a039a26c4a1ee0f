Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
requirements and the plan. Findings R1 to R9 came from that review, and C1 to C3 from a
second reading of the plan. Each finding below names the failing case, its severity, the fix
that the design carries and the bench or row that covers it in ``signoff/quench.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Offset storage held the preamplifier output at the 0.15 V baseline while the decision
       is taken at the first inverter's trip point, about VDD/2. With a first-stage gain of 100
       that leaves 3.9 to 5.1 mV at OUTA, always of one sign, so every decision reads low and
       the code ends at 00000.
     - serious
     - The correction is stored where the decision is made: main pair on VTH, auxiliary pair
       on two hold capacitors, a loop around the first stage during AZ, and a second stage
       whose trip point is zero differential input by current ratios.
     - ``decision`` bench, 3 corners x 20 samples; the AZ loop in the ``stability`` bench
   * - R2
     - Edges detected against the auto-zeroed level. At ss_cold with RQ CD -30 % the start
       code leaves an undershooting tail that crosses the hold plus hysteresis about 1 us
       after reset, which gives false reference and decision edges and a code of 11111.
     - serious
     - Every avalanche edge is detected with CAL=0 against VTH. CAL=1 only for the sample.
       An edge counts only after two low cycles, and the first edge is only a time reference.
     - ``calibrate`` bench: reset phase drawn per sample, and the ``calibration_reset_phase``
       row at 0.1, 0.45 and 0.48 us after an avalanche; ``logic_sequence`` row
   * - R3
     - Switching a preamplifier gate between VTH and a hold shares the gate charge and moves
       the hold by about 3 mV.
     - serious
     - No gate is switched onto a hold node. CAL steers the auxiliary pair's drain currents.
     - ``decision`` bench, which runs the logic's own AZ and CAL timing
   * - R4
     - The threshold budget used the tt gain. At ff_hot the mean is 107 mV and the bound 136
       to 142 mV. A hysteresis on the rising trip point and a single-ended trip point both
       move the threshold with corner and supply.
     - serious
     - Sigma at OUTA held under 0.60 mV (large input pairs), VTH set so that the corners
       straddle 100 mV, hysteresis on the falling trip point only, trip point differential.
     - ``threshold`` bench, 3 corners x 20 samples
   * - R5
     - The decision residual did not close. A late sample and small holds leave 0.54 mV,
       a 25 % dead zone, and with the LSB 37 % against the 35 % row. The transient is
       noiseless, so CI cannot see the kT/C part.
     - serious
     - Edge capture by a flop clocked by the comparator, sample 3 cycles after the
       synchronised edge (400 to 500 ns), holds of at least 1 pF with half-size dummies,
       the noise at the decision printed from ``.noise`` as an estimate (see E3).
     - ``decision`` bench; the sequence bench checks the sample time
   * - R6
     - Calibration time ignored synchroniser latency and lost avalanches, about 22 us.
     - moderate
     - Asynchronous edge capture with CAL=0 detection. Worst case 19.2 us, and 19.4 us
       once reset gained its synchroniser (D6).
     - ``calibration_time`` and ``calibration_time_reset_phase`` rows; the sequence bench
       reports the worst time over its reset phases
   * - R7
     - At ss_cold, code 31, 0.6 pF of parasitics on X takes the fast pole past 35 ns.
     - moderate
     - Amplifier pair in its own well tied to its source. CP sized with the real amplifier
       on X.
     - ``network`` bench at codes 0 and 31, every corner, with the amplifier loading X
   * - R8
     - The attenuation row runs at code 16, which the network bench did not run.
     - moderate
     - The network bench prints every figure at any code.
     - ``attenuation`` row
   * - R9
     - A 50 mV test-charge step sits at about the count threshold of an avalanche edge.
     - moderate
     - Injector units of about 0.25 pF, a 25 mV step.
     - ``frontend`` bench: a pulse during a test charge counts as an error
   * - C1
     - The calibration budget counted only kT/C on the holds. Wideband noise of the amplifier,
       its feedback resistors and the comparator at the decision adds about 0.18 mV rms, so
       the dead zone and LSB reach 39 % at ss_cold.
     - serious
     - The ``decision`` bench prints the total noise at the decision from ``.noise``, as an
       estimate, beside its auto-zero part (see E3).
     - ``decision`` bench; the ``decision_noise`` row
   * - C2
     - With a first-stage gain of 20 in the AZ loop, about 0.6 mV of the standing VTH
       difference remains after auto-zero, always of one sign.
     - serious
     - A separate gain stage in the AZ loop, active only during AZ, for a loop gain of at
       least 100.
     - ``decision`` bench and the ``decision_budget`` row; the AZ loop in ``stability``
   * - C3
     - The threshold budget assumed a full 12 ns exponential avalanche. A real avalanche
       stops at the 100 uA hold current, so a pad step well under 65 mV can trip the
       comparator, while a bench driven by the budget's waveform reports 97 mV.
     - serious
     - The threshold bench drives the pad with the SPAD model at reduced excess bias, and
       the threshold is the pad step. VTH was set from that bench.
     - ``threshold`` bench

Findings D1 to D5 and D9 came from a review of the first cut's netlists and benches, after it
met every row on the schematic. The figures in the failing cases are from schematic runs of
that cut, nominal devices.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The comparator's first stage ran in triode. With the cascode gates at VSS, xm1 had
       72 mV of vds against 121 mV of vdsat at ss_cold in AZ or CAL, and at ff_hot the pair
       and the cascodes were all in triode. Counting at rest, D2 - D1 sat at -238 mV. The
       first-stage gain was only 21 to 30, which is why ``decision_budget`` was missed.
     - serious
     - The cascodes are gone. The stack of pair, cascode and load needed about 0.47 V of vdsat
       at ff_hot, where the tail node sits at 0.61 V, and both folded cascodes that were tried
       left devices short of vdsat (see ``doc/failures.md``). Without cascodes the pair drives
       D1 and D2, and the switched 2.6 kOhm across them sets the counting time constant, so
       the extra drain capacitance costs little. A cross-coupled pair, switched on with the
       auxiliary pair, gives a gain of 22 to 33 in auto-zero and CAL. Loads of 84 um and the
       auto-zero pair's body on VDD keep the margin at the crossings of the ranges too. The
       least margin over vdsat is 92 mV (tt), 57 mV (ss_cold) and 73 mV (ff_hot), and the
       decision residual at ff_hot is -0.28 to +0.35 mV at 3 sigma (clean-clone CI run of
       commit 53fe141, pzc and amp extracted). At the crossing of fast, hot and 1.08 V the
       counting pair keeps only 48 mV, since VTH rose from 11.3 to 13.1 mV above VCM
       (``signoff sim`` runs of commit e35b077 outside CI, nominal); that is on the pending
       list.
       The load mismatch was not taken down with it. Counting, the comparator's offset is
       0.80 mV sigma at ff_hot (20 samples of a trip-point deck), of which the loads give about
       0.6 mV, and loads of four times the area cut it to 0.68 mV but cost 0.19 ns of delay.
     - ``headroom`` row (at least 50 mV at every corner, counting, AZ and CAL); ``decision``
       and ``decision_budget`` rows
   * - D2
     - The amplifier's output device was in triode at ff_hot (vds 149 mV, vdsat 176 mV at
       530 uA), the replica node sat at 0.119 to 0.186 V, and the DC loop gain of 37.6 dB left
       the gain of 2 about 1.3 % low.
     - serious
     - No NMOS with its drain on the 0.15 V output keeps 50 mV over vdsat (its vdss is 92 to
       135 mV even in weak inversion), so the second stage now drives an inner node one Vgs
       higher and an NMOS follower with a 330 Ohm rppd pull-down drives OUT. The pair is
       300u/1.5u in an n-well on VDD, whose body effect lifts the tail and gives the pair
       158 mV over vdsat at ff_hot, and the loads are 156u/4.2u for matching. The DC loop gain
       is 44.8 to 48.3 dB (schematic, nominal, a scratch run while designing). The
       amplifier's devices are probed on the schematic, because the extracted netlist numbers
       them anew.
     - ``stability`` row; schematic runs of a copy of the ``headroom`` bench that lists the
       amplifier's devices, outside CI (least 90 mV at rest, README)
   * - D3
     - An avalanche 1.0 us after the previous one took 6.02 ns at ss_cold, against the 6 ns
       row, with extraction still to come. VTH had no decoupling and was kicked by 2.5 to
       3.8 mV at the trip.
     - serious
     - VTH decoupled on chip, now by 5 pF, since without the first-stage cascodes the pair
       couples D2 onto VTH. The comparator's first stage rests nearer balance while counting
       (switched 2.6 kOhm across its outputs) and its second stage is three fingers wide. The
       amplifier's pair moved into an n-well on VDD, which removed the kick of the avalanche
       step onto n2 and took the worst delay at ss_cold from 5.81 to 5.17 ns with VTH 11.3 mV
       above VCM. VTH then had to rise to 13.1 mV to centre the threshold, and the worst delay
       is 5.60 ns at ss_cold (3.81 ns to OUTA crossing VTH, 1.79 ns in the comparator;
       clean-clone CI run of commit 53fe141, extracted pzc and amp). The 5.0 ns aim on the
       schematic is not reached: 5.31 ns there (see the README).
     - ``timing`` row; the ``frontend`` bench prints the split at OUTA crossing VTH and the
       spacing of the worst case
   * - D4
     - The delay figure kept only outputs within 100 ns of their trigger, so one output
       150 ns late among six isolated avalanches still gave 4.0 ns and no error.
     - serious
     - Every isolated avalanche is measured to its first output edge before the next
       avalanche, with no cut-off. One without an output is an error.
     - ``tests/test_frontend.py`` (a 150 ns late output sets the delay, a missing one is an
       error); ``timing`` and ``function`` rows
   * - D5
     - The decision bench raised CAL 100 ns after AZ with nothing between them, so kickback
       onto the holds, hold droop and recovery from an avalanche's overdrive were outside
       the figure.
     - moderate
     - The bench follows pzcal's counts. Auto-zero ends 0.35 us before an avalanche through
       the pad, network and amplifier (OUTA swings by about 0.3 V), CAL rises 200 ns and the
       sample is read 400 ns after the comparator's edge, the earliest that the logic allows.
       The figure is the residue that OUTA carries at the sample over its level at the end
       of auto-zero, bisected to 20 uV. Note that pzcal ends auto-zero 2.6 to 2.7 us after
       the previous avalanche, which is 0.3 to 0.4 us before the next one.
     - ``decision`` and ``decision_budget`` rows
   * - D9
     - Comments disagreed with the kit and the netlist: CP units are 2.85 pF, the sense
       resistors about 10.3 kOhm, and xm3 sat at 0.365 to 0.465 V.
     - minor
     - Comments and failure notes corrected.
     - reading ``ip/pzc.spice``, ``ip/comp.spice`` and ``doc/failures.md``

Findings D6 to D8 came from a reading of the logic, its benches and the model on commit
028f5a0. Each came with a bench case that failed before the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D6
     - The edge flag and the quiet history came from separate synchronisers. A CMP rise
       inside the capture flop's clock-to-output time reached the history a cycle before the
       captured edge, so the edge seemed to follow a high sample and the avalanche was
       dropped, 3 us each. With every avalanche on the rising clock edge the old logic never
       finished calibrating (39 failed checks in six new cases of the sequence bench).
       ``rst_n`` had no synchroniser.
     - serious
     - The capture flag and CMP are ORed ahead of one synchroniser, and an edge is a high
       sample after two low ones. Reset asserts at once and releases on the second clock
       edge, which moves the designed worst case from 19.2 to 19.4 us.
     - ``logic_sequence`` row (six cases with the avalanche on the clock edge, worst time
       19.29 us over 422 cases); ``logic_bench`` row (19.17 us worst over 60 reset phases)
   * - D7
     - Deleting ``edge_clear <= 1'b1`` on the watchdog path passed all three logic benches.
       ``calibration_tb`` ignored unknown outputs and assumed the sample time, so a logic
       that sampled one stage earlier (500 to 600 ns) still passed.
     - moderate
     - The sequence bench has three cases with one CMP pulse in or just after a watchdog
       auto-zero and an avalanche 150 ns after it. Both benches check for unknown outputs on
       every clock after reset. In ``calibration_tb`` the comparator answers wrongly outside
       400 to 500 ns after the edge that started the decision, so the early sample ends at
       code 31 (60 failed cases).
     - ``logic_sequence`` and ``logic_bench`` rows; planted fault
       ``logic_watchdog_edge_clear``
   * - D8
     - The model kept its defaults for unknown or missing parameters. A file with
       ``gian 5.0`` printed a warning and ran on the default gain with exit 0, and the
       calibration testbench counted edges against a default 15 mV threshold.
     - moderate
     - Every parameter is required exactly once, and an unknown, repeated or missing one
       stops the model with an error. Every testbench sets the threshold from the
       threshold shot.
     - ``tests/test_model.py`` (unknown, missing and repeated parameters); every model row

Findings E1 to E13 came from a review of the comparator on commit c9b6abf: its netlists, the
frontend waveforms of a clean-clone CI run, and short single-corner runs of the comparator.
E14 came from an earlier clean-clone CI run, before its fix (that commit is not in the history), and the CI row from the same review's look at the time of CI. The comparator is still on its schematic, so each fix is shown with the wire estimates that
its layout is expected to add. Figures of the present design come from the clean-clone CI run
that the README's results table names; figures of earlier states come from the review or from
scratch runs outside CI, which ``doc/failures.md`` names.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The comparator kicked its own threshold. At ss_cold, on the worst avalanche, the
       pair's gate-drain capacitance pulled VTH up by 1.7 to 1.8 mV into the 5 pF behind
       the bench's 1 kOhm, so OUTA stayed under VTH for about 1.2 ns and the delay was
       5.60 ns.
     - serious
     - Each gate of the pair sees the opposite drain through 175 fF, so a differential
       swing of D1 and D2 puts no charge on VTH or OUTA, and the 5 pF on VTH returns to
       VCM. With the bench's bond wires the largest VTH move during the worst avalanche
       is 1.6 mV at ss_cold (``frontend.vth_kick_mv``). The crossing came 1.2 ns earlier but the delay
       only 0.14 ns sooner, because OUTA pauses just past VTH at ss_cold, and with VTH
       raised to 13.6 mV for the threshold row the delay is 5.78 ns there. The 4.8 ns aim
       is missed after three recorded attempts (``doc/attempts/timing_*.md``).
     - ``timing`` row; ``frontend.vth_kick_mv``; ``timing_margin`` on the pending list
   * - E2
     - Auto-zero ran out of range near 2.5 sigma: at ss_cold the loop held VTH 2 mV above
       its level and collapsed at 3 mV, with the auxiliary pair fully steered.
     - serious
     - Auxiliary tail from 120 to 180 uA, its pair and steering switches 1.5 times wider
       at the same density, so that SA and the tail keep their headroom.
     - ``az_range`` bench and row (VTH 5 mV either way, null within 1 mV); ``headroom``
   * - E3
     - The noise at the decision was not out of reach: the noise bandwidth there was 170 to
       297 MHz. ``ktc_mv_est`` was the loop's noise frozen on the holds, not kT/C.
     - serious
     - 10 pF across D1 and D2 while CAL is high, parked on CM while CAL is low, behind
       switches wide enough for ss_cold, and 4 pF holds. The bench estimates the decision
       part with the holds frozen in small signal, prints the auto-zero part as
       ``az_noise_mv_est``, and counts both from 200 kHz. 0.20 to 0.22 mV at 3 sigma.
     - ``decision_noise`` row, no longer out of reach
   * - E4
     - The threshold row was met by 0.8 mV at ss_cold and 1.3 mV at ff_hot, under the
       4 to 5 mV sampling error of a 20-sample 3-sigma bound. About half the spread of the
       means is the amplifier's replica drift.
     - serious
     - Not fixed. With VTH at 13.6 mV the bounds are 68.7 to 127.8 mV over the corners
       (clean-clone CI run of commit 9ff0366), a span of 59.1 mV against the 56 mV that the
       72 to 128 mV aim allows, so VTH alone
       cannot centre it. The replica is in the drawn ``amp_ota``. Three attempts on the
       comparator are recorded in ``doc/attempts/threshold_*.md`` (loads of four and of two
       times the area, a 1 mA first stage); none reached the aim or was kept.
     - ``threshold`` row; ``threshold_margin`` on the pending list
   * - E5
     - The decision budget was met by 3 uV at ff_hot, where the CAL gain is lowest.
     - moderate
     - Not fixed, and now missed at ff_hot (-0.49 mV) and by 1 uV at ss_cold (+0.351 mV,
       clean-clone CI run of commit 9ff0366): the decision filter's lag on the
       bench's steep tail and the 1 fF estimate from CAL onto one hold moved the mean by
       about -0.2 mV. The random part is the auto-zero stage's offset against the second
       stage's, over the CAL gain. Three configurations are recorded in
       ``doc/failures.md``.
     - ``decision_budget`` row, on the pending list
   * - E6
     - The second avalanche of the 200 ns pair at ss_cold peaked only 1.9 mV over VTH,
       because the trimmed code there attenuates the edge about 26 times.
     - serious
     - Printed as figures: the trimmed code and the second peak over VTH for the 200 and
       100 ns pairs. A threshold that follows the code is left for later. With VTH raised
       to 13.6 mV for the threshold row the margin at ss_cold fell to 1.48 mV, which is
       on the pending list. Under mismatch at ss_cold some samples lose the second
       avalanche at the trimmed code, so the pair row's 2 pulses hold for nominal devices
       only (``doc/failures.md``).
     - ``frontend.trim_code``, ``frontend.avalanche_200_second_over_vth_mv``,
       ``frontend.avalanche_100_second_over_vth_mv``; ``pair_margin`` on the pending list
   * - E7
     - The model re-derived the comparator threshold from the pad threshold at every code,
       9.7 mV at code 0 and 19.5 mV at code 7 at ss_cold.
     - serious
     - The threshold at OUTA is measured on the core and held at every code.
     - ``counting`` and ``counting_2m`` rows; ``tests/test_model.py``
   * - E8
     - The yield took its offset and noise sigmas from four draws.
     - moderate
     - 20 draws, in a bench of its own.
     - ``calibration_yield`` row (``yield`` bench)
   * - E9
     - No wire between the cells was estimated, and the comparator's own estimates were low.
     - moderate
     - 20 fF on X, 30 fF on PAD, 15 fF on INN, 10 fF on the amplifier output, 40 fF on D1
       and D2, and 1 fF from CAL onto one hold only. The holds are alike only by layout
       today, one hanging off Z and the other off VR. The layout will draw them as a
       mirrored pair under one shield with their switches and dummies alike, and route
       no control line over one and not the other.
     - every ``quench`` bench
   * - E10
     - VCM moved with every avalanche (9 mV at code 16) while VTH was decoupled to VSS, and
       the bench supply had no impedance.
     - moderate
     - VTH's 5 pF returns to VCM. The frontend bench runs the core behind 1 nH and 0.2 Ohm
       on VDD and VSS, and the core has a 48 pF decoupling block damped by 5 to 6 Ohm.
     - ``frontend`` bench, ``supply_bounce_mv`` and ``ground_bounce_mv``
   * - E11
     - Comments disagreed with the kit (the counting resistors, RZ, the hold reference), and
       the counting switch was 2.14 kOhm at ss_cold.
     - minor
     - Comments corrected, and the counting switch is 16 um wide.
     - reading ``ip/comp.spice`` and ``ip/pzc.spice``
   * - E12
     - OUT pulses at every auto-zero start and CAL decision during calibration.
     - minor
     - The datasheet's pin table says that OUT is valid only once done is high, and gives
       the pulses. At ff_hot OUT also toggles every 11 to 22 ns for the last 160 to 230 ns
       of four of the five auto-zeros, where the output stage rests on its trip point with
       hysteresis off and the output's own switching current through the bond wires moves
       D1 - D2 by about 1 mV (two ``frontend`` runs to 7 us, with and without the bond
       wires, in ``doc/failures.md``); the logic keeps its capture flop cleared then. A
       counted output that stays low while AZ or CAL is high is not built.
     - ``doc/datasheet.md``
   * - E13
     - An operating point that depends on the draw: one ss_cold sample in 20 of the
       threshold bench failed on another seed. The bench auto-zeroed with HYST high, so the
       hysteresis source closed a positive loop into D2 while the output sat on its trip
       point, and draws inside the hysteresis window had two operating points. Nodesets did
       not help, since the point they must give depends on the draw.
     - serious
     - The threshold bench raises HYST when auto-zero ends, as the logic does, and the
       comparator holds hysteresis off while the auxiliary pair is steered in, so no bench
       or logic can close that loop.
     - ``make op-seeds`` (seed 1, 60 samples at ss_cold, recorded in
       ``doc/operating_point.md``)
   * - E14
     - Found in an earlier clean-clone CI run, before the fix: at ff_hot the first decision after
       reset kept the MSB with OUTA 1 mV under its stored level, and four of five
       ``calibrate`` samples at RQ CD 0.7 ended 23 % off. The holds started at their
       floating level, and the 4 pF holds on 1 uA had not reached their null in the 700 ns
       of auto-zero before that decision.
     - serious
     - ``pzcal`` holds AZ high in reset, so the holds settle while reset is held; the
       datasheet asks for at least 10 us of reset after the supply and bias are up.
     - ``calibration`` row (ff_hot, RQ CD 0.7); the reset checks of
       ``tests/logic/pzcal_tb.sv``
   * - CI
     - A clean-clone CI run of commit c9b6abf on a machine under extra load took 88 minutes
       and ended SIGNOFF FAIL: the model bench passed its 15-minute limit at every corner,
       and the counting fault then had nothing to catch. CI aims at about 30 minutes.
     - serious
     - Fixed to about 30 minutes. The model bench was split into ``model`` and ``yield`` (the
       counting fault aims at ``model``), and each bench's limit was set from its time under
       load.
       Step caps (``doc/step_caps.md``), a decision search centred on a prediction of the
       flip, the yield's draws searched to 78.2 uV, quiet threshold runs stopped once OUTA
       is under VTH, and a digital bench clock brought the clean-clone CI run from 42.9
       minutes (commit a1a52fa) to 31.9 (commit 9ff0366) and 33.3 (commit f6d3d75, documents
       only), nothing dropped. In the run of commit f6d3d75 the spec check had 8 runs going
       at once through its first 26 of 27.8 minutes (read from the times of its run
       folders), so its time is its work: most of it is the specification's own samples
       (33 calibration runs, 60 decision draws, 60 threshold draws) and the yield's 60
       draws.
     - every clean-clone CI run (README, its time and the time of each bench)

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` that ``signoff run`` applies to a copy of the
project, and the row named must then fail. They are slips that a designer could make.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Slip and what it breaks
     - Caught by
   * - ``logic_watchdog_edge_clear``
     - The watchdog auto-zero leaves the edge-capture flop armed, so a pulse during that
       auto-zero is kept and the avalanche after it is lost (the case of D7).
     - ``logic_sequence`` row, 3 failed checks
   * - ``comp_hysteresis_source``
     - The comparator's hysteresis source is sized like the first-stage tail. The
       hysteresis the model bench extracts grows from about 2 mV to 15 mV (tt) and 27 mV
       (ff_hot), over the count threshold at OUTA, so OUT stays high once it has risen.
     - ``counting`` row on the model (tt and ff_hot)
   * - ``comp_hold_reference``
     - The hold reference resistor of the auto-zero stage has the digits of its length
       swapped (171 um for 117 um), which lifts the hold level from 0.32 to 0.46 V and takes
       the auto-zero stage out of saturation.
     - ``headroom`` row (ss_cold and ff_hot)
   * - ``layout_x_switch_via``
     - The X switch of every bit in ``pzc`` loses its Via1 to the X bus.
     - LVS in ``signoff/pzc.toml``

