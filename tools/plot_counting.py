"""Draws the counted share of Poisson arrivals against mean rate from the model bench's model.log.

Usage: python3 tools/plot_counting.py PNG FOLDER..., one run folder of the model bench per
corner (build/sim_model_tt/spec/model/tt); the folder's name is taken as the corner.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_runs  # noqa: E402

# counting rows of the specification: (rate in Mcps, least share in %, stretch)
ROWS = [(1.0, 75.0, False), (2.0, 70.0, True)]


def shares(path):
    """{rate in Mcps: counted share in %} from the "count RATE ARRIVALS PULSES" lines of a model log."""
    found = {}
    for number, line in enumerate(plot_runs.read_text(path).splitlines(), 1):
        fields = line.split()
        if fields[:1] != ["count"]:
            continue
        try:
            if len(fields) != 4:
                raise ValueError
            rate, arrivals, pulses = float(fields[1]), int(fields[2]), int(fields[3])
        except ValueError:
            raise plot_runs.RunError(f"{path} line {number} is not 'count RATE ARRIVALS PULSES': {line.strip()}") from None
        if not rate > 0 or arrivals < 1 or pulses < 0:
            raise plot_runs.RunError(f"{path} line {number} holds an impossible count: {line.strip()}")
        if rate in found:
            raise plot_runs.RunError(f"{path} counts {rate:g} Mcps twice")
        found[rate] = 100.0 * pulses / arrivals
    if not found:
        raise plot_runs.RunError(f"{path} holds no count line")
    return dict(sorted(found.items()))


def curves(folders):
    found = {}
    for folder in folders:
        corner = Path(folder).name
        if corner in found:
            raise plot_runs.RunError(f"corner {corner} is given twice")
        found[corner] = shares(Path(folder) / "model.log")
    return dict(sorted(found.items(), key=lambda item: plot_runs.corner_order(item[0])))


def draw(found, png, folders):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FixedLocator, NullFormatter

    figure, axes = plt.subplots(figsize=(7, 4))
    for corner, share in found.items():
        axes.semilogx(list(share), list(share.values()), marker="o", linewidth=1.2, label=f"{corner} parameters")
    for rate, least, stretch in ROWS:
        axes.plot([rate], [least], marker="v", color="red" if not stretch else "orange", linestyle="none",
                  label=f"least at {rate:g} Mcps" + " (stretch)" * stretch)
    ticks = [0.1, 0.2, 0.5, 1, 2, 5]
    axes.xaxis.set_major_locator(FixedLocator(ticks))
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xticklabels([f"{tick:g}" for tick in ticks])
    axes.set_xlim(0.08, 6)
    axes.set_ylim(0, 105)
    axes.set_xlabel("mean arrival rate (Mcps)")
    axes.set_ylabel("counted (%)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title("Poisson arrivals counted (model, model bench)", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    plot_runs.save(figure, png, "tools/plot_counting.py", folders)


def main(arguments):
    if len(arguments) < 3:
        sys.exit("usage: plot_counting.py PNG FOLDER...")
    try:
        found = curves(arguments[2:])
    except plot_runs.RunError as error:
        sys.exit(f"plot_counting.py: {error}")
    draw(found, arguments[1], arguments[2:])


if __name__ == "__main__":
    main(sys.argv)
