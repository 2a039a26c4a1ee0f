# Operating point of the transistor benches

Every transistor bench starts from a DC operating point. In most of them the comparator is
auto-zeroed at that point (AZ high), as at power-up: the auto-zero stage drives hold A until
the first-stage outputs D1 and D2 balance, hold B sits at the reference VR, and the auxiliary
pair and the cross-coupled pair are switched onto D1 and D2. That loop has a gain of several
hundred, and its nodes (D1, D2, CM, Z, P, ZS, HA) are high-impedance, so ngspice does not reach
the point by plain Newton iteration from zero. Every operating point of the `threshold` bench
at ss_cold is found by dynamic gmin stepping, and a few mismatch draws used to need source
stepping or failed.

## Cause

The `threshold` bench auto-zeroed for its first 50 ns with HYST already high. In auto-zero the
loop balances D1 and D2 to within the auto-zero stage's own offset, so the second stage and the
inverters rest on their trip point and OUT is set by the mismatch draw (in 19 of 59 draws of
seed 1 OUT started high). With HYST high, OUT high turns on the 10 uA hysteresis source into D2.
The auto-zero loop cancels it through hold A, which moves by up to 30 mV, and OUT stays high.
The path from OUT through HYSTB into D2 is positive feedback around a stage with a gain of
thousands, so a draw whose offset falls inside the hysteresis window has two operating points.
Sample 10007 of seed 1 is such a draw. It has one point with OUT high and HA at 0.441 V, and one
with OUT low, N3 at 0.50 V and HA at 0.473 V. Gmin stepping failed on exactly these draws.

The comparator now also holds hysteresis off while its auxiliary pair is steered in (auto-zero
and CAL), so the loop cannot close in any bench, whatever drives HYST. The first four runs below were
made on the comparator before that change and before its decision filter; the last is `make
op-seeds` on the present comparator.

The calibration logic never drives that state. It holds HYST low from reset and through every
auto-zero, and raises it only once the search is done (`rtl/pzcal.sv`). The bench now does the
same: HYST is low while AZ is high and rises with the end of auto-zero at 51 ns. Each draw then
has one operating point.

## Reproduction and result

`make op-seeds` runs the `threshold` bench at ss_cold with seed 1 and 60 samples (the sign-off
run uses the default seed and 20 samples). The per-sample logs are under
`build/op-seeds/spec/threshold/`. Each sample solves 5 to 7 operating points, one for every
bisection step that is simulated.

| Run | Samples with a value | Gmin stepping failed | Rescued by source stepping | Rescued by the transient ramp | Row at 3 sigma | Time |
|---|---|---|---|---|---|---|
| seed 1, 60 samples, HYST high in auto-zero | 60 of 60 | 8 operating points, in samples 10007, 10008 and 10016 | 7 | 1 (10007) | 95.3 to 132.0 mV | 34.0 min |
| seed 1, first 20 samples, HYST low in auto-zero | 20 of 20 | none of 111 | none | none | 92.4 to 134.3 mV | 11.1 min |
| default seed, 20 samples, HYST high in auto-zero | 20 of 20 | none of 109 | none | none | 89.2 to 134.2 mV | 11.1 min |
| default seed, 20 samples, HYST low in auto-zero | 20 of 20 | none of 109 | none | none | 89.1 to 134.2 mV | 11.4 min |
| seed 1, 60 samples, present comparator (`make op-seeds` on commit 9ff3f20, whose threshold bench caps the step at 0.25 ns) | 60 of 60 | none of 344 | none | none | 89.9 to 127.1 mV | 22.2 min, beside two other bench runs |

Both seed 1 runs give the same threshold in 18 of the 20 samples that both ran, to the printed
digit, including the seven draws whose OUT started high. The two that moved are the troubled
draws: 10007 went from 122.716 to 123.721 mV and 10016 from 119.665 to 119.714 mV. In the old
run their bisection steps had landed on different operating points, so those values were not
consistent. On the default seed 18 of 20 samples are unchanged. Sample 18 moved by 1 uV and
sample 19 from 110.978 to 109.999 mV, one step of the final bisection, so the row's lower end
went from 89.17 to 89.10 mV. The tt and ff_hot corners have not been rerun with the change.

On seed 1 no sample lost its value, but sample 10007 was saved only by the transient ramp that
ngspice tries after source stepping fails. A scan of the same seed that solved only the operating
point, at four pad steps per sample (0.325, 0.239, 0.230 and 0.222 V of excess), lost sample
10007 at 0.239 V with 'Timestep too small; initial timepoint: trouble with node "vcm"', the
failure that leaves a row without a value. Seed 2 gave two more draws that needed source
stepping (20017 and 20026). With HYST low, all four troubled draws converge by gmin stepping.

## Nodesets

Nodesets for the comparator and amplifier nodes were tried first, on the operating point alone,
for the troubled draws and for draws at tt and ff_hot and in the counting, CAL and reset states.
Values copied from the converged point of one ss_cold draw, covering the first stage, the
auto-zero stage, the holds, the amplifier, the bias, the auto-zero logic and the output stage,
let that draw converge without any stepping, but only at its own values to every digit. Rounded
to 1 mV, or taken at tt, the same set left three of five troubled draws still needing source
stepping, and a start in the middle of the output stage did not help either. They changed the
solution of no draw that converged without them. They are not kept, because the point that they
would have to give depends on the draw while HYST is high in auto-zero.

## Other decks

The `power` bench and the model's `core_circuit.spice` and `amplifier.sp` also auto-zero with
HYST high. They have not been changed or rerun here.

## 'Too many iterations without convergence' at the first stop

Every `calibrate` and `threshold` log prints `doAnalyses: Too many iterations without
convergence` where the transient first stops on its own `stop when` condition, followed by `tran
simulation interrupted`; a later stop in the same log prints `doAnalyses: pause requested`
instead. In the clean-clone CI run of commit 9ff0366 it is in all 33 `calibrate` and all 60
`threshold` logs, and in none of the `decision`, `frontend`, `az_range` or `headroom` logs, whose
transients run to their end. All 165 of those logs show the operating point found by dynamic
gmin stepping, none by source stepping.

It is a message left over from the operating point, not a failure of the transient. When plain
Newton iteration does not converge at the operating point, ngspice's `NIiter` stores 'Too many
iterations without convergence' as its pending error message (it does so outside a transient
only) and gmin stepping then finds the point. Nothing reads that message until the first pause,
where it is printed in place of 'pause requested', and the second pause prints 'pause requested'
again. Where the message is stored was read in ngspice's `niiter.c`; that the pause prints it
is what the logs above show, and the code that prints it was not read. Each of those runs goes
on past the stop, and its figures are read after it.
