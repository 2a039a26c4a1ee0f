"""Counts the frontend bench's output pulses against its avalanche triggers.

Reads the table that benches/frontend.sp writes and prints errors, the pair counts, the
test-charge peak difference, the trigger-to-output delay, the trimmed code and the chip's
supply bounce as name = number lines.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

PAIR_TOLERANCE = 5e-9
ISOLATED = 1e-6
PEAK_WINDOW = 150e-9
BEFORE = 1e-9
CODE_BITS = [f"v(code{bit})" for bit in range(5)]


def pulses(table, name, level):
    return waves.crossings(waves.column(table, "time"), waves.column(table, name), level)


def trim_code(table, vdd, moment):
    """The code on the five code bits at one moment; a bit between 30 and 70 % of VDD is an error."""
    time = waves.column(table, "time")
    code = 0
    for bit, name in enumerate(CODE_BITS):
        level = waves.value_at(time, waves.column(table, name), moment) / vdd
        if 0.3 < level < 0.7:
            raise waves.WaveError(f"code bit {bit} sits at {level:.0%} of VDD at {moment:g} s")
        code += (level >= 0.7) << bit
    return code


def largest_excursion(time, values, reference, start, stop):
    """The deviation from reference of largest size with start <= time <= stop, with its sign."""
    inside = [value - reference for moment, value in zip(time, values) if start <= moment <= stop]
    if not inside:
        raise waves.WaveError(f"no samples between {start:g} and {stop:g} s")
    return max(inside, key=abs)


def measure(table, vdd):
    time = waves.column(table, "time")
    triggers = pulses(table, "v(trigger)", 0.5)
    outputs = pulses(table, "v(out)", vdd / 2)
    done = pulses(table, "v(done)", vdd / 2)
    charges = sorted(pulses(table, "v(t0)", vdd / 2) + pulses(table, "v(t1)", vdd / 2))
    if not triggers:
        raise waves.WaveError("the bench fired no avalanche")
    figures = {}
    burst = [moment for moment in triggers if done and moment > done[0]]
    if not done or not burst:
        figures["errors"] = len(triggers) + 1
        return figures
    figures["trim_code"] = trim_code(table, vdd, burst[0])
    outa = waves.column(table, "v(xcore.outa)")
    vth = waves.column(table, "v(vth)")
    above = [amplifier - threshold for amplifier, threshold in zip(outa, vth)]

    # Pairs by their spacing, with the margin of the second avalanche: OUTA over VTH at
    # its peak, up to the next avalanche or PEAK_WINDOW after it, whichever comes first.
    def pair(spacing):
        for first, second, following in zip(burst, burst[1:], burst[2:] + [time[-1]]):
            if abs(second - first - spacing) < PAIR_TOLERANCE:
                count = sum(first <= moment < second + spacing for moment in outputs)
                stop = min(following, second + PEAK_WINDOW)
                return count, 1000 * waves.peak(time, above, second, stop)
        raise waves.WaveError(f"the burst holds no pair {spacing * 1e9:g} ns apart")

    for spacing in (200, 100):
        count, margin = pair(spacing * 1e-9)
        figures[f"avalanche_{spacing}_counts"] = count
        figures[f"avalanche_{spacing}_second_over_vth_mv"] = margin

    # one pulse per avalanche, none elsewhere; the 100 ns pair is a stretch figure
    stretch = set()
    for first, second in zip(burst, burst[1:]):
        if abs(second - first - 100e-9) < PAIR_TOLERANCE:
            stretch.update((first, second))
    ends = burst[1:] + [time[-1]]
    errors = 0
    for start, stop in zip(burst, ends):
        if start not in stretch:
            errors += abs(sum(start <= moment < stop for moment in outputs) - 1)
    errors += sum(done[0] < moment < burst[0] for moment in outputs)
    figures["errors"] = errors

    # Trigger to output edge on every avalanche with a recovered pad, split where OUTA
    # crosses VTH. A late output is measured however late it is, and a missing one is
    # already an error above.
    trips = waves.crossings(time, above, 0.0)
    worst = None
    for start, stop in zip(burst, ends):
        position = triggers.index(start)
        spacing = start - triggers[position - 1] if position else None
        if spacing is not None and spacing < ISOLATED - PAIR_TOLERANCE:
            continue
        following = [moment for moment in outputs if start <= moment < stop]
        if not following:
            continue
        delay = following[0] - start
        if worst is None or delay > worst[0]:
            crossing = [moment for moment in trips if start <= moment <= following[0]]
            if not crossing:
                raise waves.WaveError(f"OUT rose at {following[0]:g} s with OUTA below VTH")
            worst = (delay, crossing[0] - start, spacing, start, following[0])
    if worst:
        delay, amplifier, spacing, start, edge = worst
        figures["delay_ns"] = delay * 1e9
        figures["delay_amplifier_ns"] = amplifier * 1e9
        figures["delay_comparator_ns"] = (delay - amplifier) * 1e9
        if spacing is not None:
            figures["delay_worst_spacing_us"] = spacing * 1e6

        # VTH kicked by the comparator's pair during the worst avalanche
        rest = waves.value_at(time, vth, start - BEFORE)
        figures["vth_kick_mv"] = 1000 * largest_excursion(time, vth, rest, start, edge)

    # Chip supply at every avalanche of the burst, from just before its trigger up to the
    # next one or ISOLATED after it, against its level just before the trigger: the span
    # between the chip's rails, and the chip's ground against the board's. The test
    # charges fall outside these windows.
    chip_vdd = waves.column(table, "v(chip_vdd)")
    chip_vss = waves.column(table, "v(chip_vss)")
    span = [high - low for high, low in zip(chip_vdd, chip_vss)]
    for name, values in (("supply_bounce_mv", span), ("ground_bounce_mv", chip_vss)):
        bounces = []
        for start, stop in zip(burst, ends):
            rest = waves.value_at(time, values, start - BEFORE)
            bounces.append(largest_excursion(time, values, rest, start - BEFORE, min(stop, start + ISOLATED)))
        figures[name] = 1000 * max(bounces, key=abs)

    # test-charge pairs: second amplifier peak against the first
    for spacing, name in ((200e-9, "charge_200_pct"), (100e-9, "charge_100_pct")):
        for first, second in zip(charges, charges[1:]):
            if abs(second - first - spacing) < PAIR_TOLERANCE:
                baseline = waves.value_at(time, outa, first - 10e-9)
                peak_first = waves.peak(time, outa, first, min(first + PEAK_WINDOW, second)) - baseline
                peak_second = waves.peak(time, outa, second, second + PEAK_WINDOW) - baseline
                if peak_first <= 0:
                    raise waves.WaveError(f"the test charge at {first:g} s gave no peak")
                figures[name] = 100 * abs(peak_second - peak_first) / peak_first
                break
    return figures


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: frontend.py TABLE VDD")
    try:
        figures = measure(waves.read_table(arguments[1]), float(arguments[2]))
    except (waves.WaveError, ValueError) as error:
        sys.exit(f"frontend.py: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
