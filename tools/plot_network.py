"""Draws the network's |X/PAD| against frequency from the network bench's AC tables.

Usage: python3 tools/plot_network.py OUT PNG [CORNER], where OUT is the folder of a
`signoff sim signoff/quench.toml network` run (default corner tt).
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_runs  # noqa: E402
import waves  # noqa: E402


def transfers(out, corner):
    """{code: (frequency, |X/PAD|, zero in us)} at one corner, and the netlist that made them."""
    curves, sources = {}, set()
    for name, folder in plot_runs.run_folders(out, "network").items():
        where, code = plot_runs.split_point(name, "code")
        if where != corner:
            continue
        try:
            table = waves.read_table(folder / "network.dat")
            frequency = waves.column(table, "frequency")
            magnitude = waves.column(table, "transfer")
        except waves.WaveError as error:
            raise plot_runs.RunError(str(error)) from None
        if min(frequency) <= 0 or min(magnitude) <= 0:
            raise plot_runs.RunError(f"{folder}/network.dat holds a value at or below zero")
        zero = plot_runs.printed(folder / "run.log", "tau_z_us")
        curves[code] = (frequency, magnitude, zero)
        sources.add(plot_runs.netlist_of(folder))
    if not curves:
        raise plot_runs.RunError(f"{out} has no network run at {corner}")
    if len(sources) != 1:
        raise plot_runs.RunError(f"the codes were simulated from different netlists: {sorted(sources)}")
    return curves, sources.pop()


def draw(curves, source, corner, png, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4))
    for code in sorted(curves):
        frequency, magnitude, zero = curves[code]
        axes.loglog(frequency, magnitude, linewidth=1.2, label=f"code {code}, zero {zero:.2f} us")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|X / PAD|")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    axes.set_title(f"Compensation network, pad to X ({source}, {corner}, network bench)", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    plot_runs.save(figure, png, "tools/plot_network.py", [out])


def main(arguments):
    if len(arguments) not in (3, 4):
        sys.exit("usage: plot_network.py OUT PNG [CORNER]")
    corner = arguments[3] if len(arguments) == 4 else "tt"
    try:
        curves, source = transfers(arguments[1], corner)
    except plot_runs.RunError as error:
        sys.exit(f"plot_network.py: {error}")
    draw(curves, source, corner, arguments[2], arguments[1])


if __name__ == "__main__":
    main(sys.argv)
