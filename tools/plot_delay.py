"""Draws the frontend bench's worst trigger-to-OUT delay per corner, split where OUTA crosses VTH.

Usage: python3 tools/plot_delay.py PNG OUT... [--signoff], where OUT is the folder of a
`signoff run` (build/signoff/quench) or of a `signoff sim ... frontend`. Corners may come
from several sim folders, but a signoff run is read alone.
"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_runs  # noqa: E402

LIMIT_NS = 6.0
# frontend.py prints six digits
AGREEMENT_NS = 0.001


def splits(out):
    """{corner: (amplifier, comparator, total) in ns} from each run's post.log, and the netlist used."""
    found, sources = {}, set()
    for corner, folder in plot_runs.run_folders(out, "frontend").items():
        if not re.fullmatch(r"[A-Za-z]\w*", corner) or "_sample_" in corner:
            raise plot_runs.RunError(f"run folder {corner} is not a corner")
        log = folder / "post.log"
        total = plot_runs.printed(log, "delay_ns")
        amplifier = plot_runs.printed(log, "delay_amplifier_ns")
        comparator = plot_runs.printed(log, "delay_comparator_ns")
        if amplifier <= 0 or comparator <= 0:
            raise plot_runs.RunError(f"{log}: a part of the delay is not positive")
        if abs(amplifier + comparator - total) > AGREEMENT_NS:
            raise plot_runs.RunError(f"{log}: {amplifier:g} + {comparator:g} ns is not the delay {total:g} ns")
        found[corner] = (amplifier, comparator, total)
        sources.add(plot_runs.netlist_of(folder))
    if len(sources) != 1:
        raise plot_runs.RunError(f"the corners were simulated from different netlists: {sorted(sources)}")
    return dict(sorted(found.items(), key=lambda item: plot_runs.corner_order(item[0]))), sources.pop()


def worst(found):
    """(delay, corner) of the slowest corner."""
    return max((parts[2], corner) for corner, parts in found.items())


def check_table(out, found):
    listed = {}
    for where, value in plot_runs.table_values(out, "timing"):
        if where in listed:
            raise plot_runs.RunError(f"values.csv lists timing at {where} twice")
        listed[where] = value
    if sorted(listed) != sorted(found):
        raise plot_runs.RunError(f"values.csv has timing at {sorted(listed)}, the run folders {sorted(found)}")
    for corner, parts in found.items():
        if abs(listed[corner] - parts[2]) > AGREEMENT_NS:
            raise plot_runs.RunError(f"at {corner} post.log gives {parts[2]:g} ns, values.csv {listed[corner]:g} ns")


def check_report(out, found):
    value, corner = worst(found)
    reported = plot_runs.report_figure(plot_runs.report(out), "spec.timing")
    if abs(reported - value) > AGREEMENT_NS:
        raise plot_runs.RunError(f"the report's timing is {reported:g} ns, the logs' worst {value:g} ns at {corner}")


def draw(found, source, png, outs):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = list(found)
    amplifier = [found[corner][0] for corner in corners]
    comparator = [found[corner][1] for corner in corners]
    figure, axes = plt.subplots(figsize=(8.5, 1.2 + 0.7 * len(corners)))
    axes.barh(corners, amplifier, color="tab:blue", label="trigger to OUTA at VTH")
    axes.barh(corners, comparator, left=amplifier, color="tab:orange", label="OUTA at VTH to OUT")
    for position, corner in enumerate(corners):
        axes.text(found[corner][2] + 0.05, position, f"{found[corner][2]:.2f} ns", va="center", fontsize=8)
    axes.axvline(LIMIT_NS, color="red", linestyle="--", linewidth=0.8, label=f"limit {LIMIT_NS:g} ns")
    axes.invert_yaxis()
    axes.set_xlim(0, LIMIT_NS + 1)
    axes.set_xlabel("worst delay of a recovered avalanche (ns)")
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1))
    axes.set_title(f"Avalanche to output edge ({source}, frontend bench)", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    plot_runs.save(figure, png, "tools/plot_delay.py", outs)


def main(arguments):
    parser = argparse.ArgumentParser(prog="plot_delay.py")
    parser.add_argument("png")
    parser.add_argument("out", nargs="+")
    parser.add_argument("--signoff", action="store_true", help="OUT is a signoff run, whose report.json must agree")
    options = parser.parse_args(arguments[1:])
    try:
        if options.signoff and len(options.out) != 1:
            raise plot_runs.RunError("a signoff run is read alone")
        found, sources = {}, set()
        for out in options.out:
            corners, source = splits(out)
            check_table(out, corners)
            if options.signoff:
                check_report(out, corners)
            if set(corners) & set(found):
                raise plot_runs.RunError(f"{out} repeats the corners {sorted(set(corners) & set(found))}")
            found.update(corners)
            sources.add(source)
        if len(sources) != 1:
            raise plot_runs.RunError(f"the folders were simulated from different netlists: {sorted(sources)}")
        found = dict(sorted(found.items(), key=lambda item: plot_runs.corner_order(item[0])))
    except plot_runs.RunError as error:
        sys.exit(f"plot_delay.py: {error}")
    draw(found, sources.pop(), options.png, options.out)


if __name__ == "__main__":
    main(sys.argv)
