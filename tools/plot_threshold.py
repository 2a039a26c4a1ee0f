"""Draws the threshold bench's mismatch samples per corner against the threshold row's limits.

Usage: python3 tools/plot_threshold.py OUT PNG [--signoff], where OUT is the folder of a
`signoff run` (build/signoff/quench) or of a `signoff sim ... threshold --samples N`.
"""

import argparse
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_runs  # noqa: E402

LOW, HIGH = 65.0, 135.0
# The logs print six digits, so the bounds that we recompute may differ from signoff's by this much.
AGREEMENT_MV = 0.01


def samples(out):
    """{corner: [threshold in mV, by sample]} from each sample's run.log, and the netlist used."""
    found, sources = {}, set()
    for name, folder in plot_runs.run_folders(out, "threshold").items():
        corner, sample = plot_runs.split_point(name, "sample")
        found.setdefault(corner, {})[sample] = plot_runs.printed(folder / "run.log", "threshold_mv")
        sources.add(plot_runs.netlist_of(folder))
    if len(sources) != 1:
        raise plot_runs.RunError(f"the samples were simulated from different netlists: {sorted(sources)}")
    ordered = sorted(found.items(), key=lambda item: plot_runs.corner_order(item[0]))
    return {corner: [values[sample] for sample in sorted(values)] for corner, values in ordered}, sources.pop()


def bounds(values):
    """Mean less and plus three standard deviations, as the row's 3sigma statistic."""
    if len(values) < 2:
        raise plot_runs.RunError(f"a spread needs two samples or more, not {len(values)}")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return mean - 3 * sigma, mean + 3 * sigma


def worst(spread):
    """(bound, corner) with the least margin to either limit, from {corner: (low, high)}."""
    candidates = [(value, corner) for corner, pair in spread.items() for value in pair]
    return min(candidates, key=lambda item: min(item[0] - LOW, HIGH - item[0]))


def check_table(out, spread, counts):
    """The 3sigma bounds of spec/values.csv must be the ones that the logs give."""
    listed = {}
    for where, value in plot_runs.table_values(out, "threshold"):
        match = re.fullmatch(r"(\w+), 3sigma of (\d+) samples", where)
        if not match:
            raise plot_runs.RunError(f"values.csv: threshold at '{where}' is not a 3sigma bound")
        corner, count = match[1], int(match[2])
        if counts.get(corner) != count:
            raise plot_runs.RunError(f"values.csv has {count} samples at {corner}, the run folders {counts.get(corner, 0)}")
        listed.setdefault(corner, []).append(value)
    if sorted(listed) != sorted(spread):
        raise plot_runs.RunError(f"values.csv covers {sorted(listed)}, the run folders {sorted(spread)}")
    for corner, pair in spread.items():
        table = sorted(listed[corner])
        if len(table) != 2 or any(abs(mine - theirs) > AGREEMENT_MV for mine, theirs in zip(pair, table)):
            raise plot_runs.RunError(f"at {corner} the logs give {pair[0]:.3f} to {pair[1]:.3f} mV, values.csv {table}")


def check_report(out, spread):
    value, corner = worst(spread)
    reported = plot_runs.report_figure(plot_runs.report(out), "spec.threshold")
    if abs(reported - value) > AGREEMENT_MV:
        raise plot_runs.RunError(f"the report's threshold is {reported:.3f} mV, the logs' worst {value:.3f} mV at {corner}")


def draw(found, spread, source, png, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4))
    for position, (corner, values) in enumerate(found.items()):
        axes.plot([position] * len(values), values, marker="o", markersize=4, linestyle="none", alpha=0.7, color="tab:blue")
        low, high = spread[corner]
        for bound in (low, high):
            axes.plot([position - 0.2, position + 0.2], [bound, bound], color="tab:green", linewidth=1.2,
                      label="mean plus and minus 3 sigma" if position == 0 and bound == low else None)
        axes.text(position + 0.24, statistics.fmean(values), f"{low:.1f} to {high:.1f}", fontsize=8, va="center")
    axes.axhline(LOW, color="red", linewidth=0.8, linestyle="--", label=f"limits {LOW:g} and {HIGH:g} mV")
    axes.axhline(HIGH, color="red", linewidth=0.8, linestyle="--")
    axes.legend(fontsize=8, loc="upper right")
    labels = [f"{corner}\n{len(values)} samples" for corner, values in found.items()]
    axes.set_xticks(range(len(found)), labels)
    axes.set_xlim(-0.6, len(found) - 0.1)
    axes.set_ylim(LOW - 15, HIGH + 15)
    axes.set_ylabel("threshold at the pad (mV)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.set_title(f"Threshold at mid code, mismatch samples ({source}, threshold bench)", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    plot_runs.save(figure, png, "tools/plot_threshold.py", [out])


def main(arguments):
    parser = argparse.ArgumentParser(prog="plot_threshold.py")
    parser.add_argument("out")
    parser.add_argument("png")
    parser.add_argument("--signoff", action="store_true", help="OUT is a signoff run, whose report.json must agree")
    options = parser.parse_args(arguments[1:])
    try:
        found, source = samples(options.out)
        spread = {corner: bounds(values) for corner, values in found.items()}
        check_table(options.out, spread, {corner: len(values) for corner, values in found.items()})
        if options.signoff:
            check_report(options.out, spread)
    except plot_runs.RunError as error:
        sys.exit(f"plot_threshold.py: {error}")
    draw(found, spread, source, options.png, options.out)


if __name__ == "__main__":
    main(sys.argv)
