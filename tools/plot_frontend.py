"""Draws doc/frontend_tt.png from the table that the frontend bench writes.

Usage: python3 tools/plot_frontend.py build/sim_frontend_tt/spec/frontend/tt/frontend.dat doc/frontend_tt.png
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_runs  # noqa: E402
import waves  # noqa: E402

VCM = 0.15
CODE_BITS = [f"v(code{bit})" for bit in range(5)]


def trim_code(table, vdd):
    """The trim code at every time step, from the code bits against half the supply."""
    bits = [waves.column(table, name) for name in CODE_BITS]
    return [sum((level > vdd / 2) << bit for bit, level in enumerate(levels)) for levels in zip(*bits)]


def has_code(table):
    return all(name in table for name in CODE_BITS)


def draw(table, table_path, png, title, code):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = [moment * 1e6 for moment in waves.column(table, "time")]
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 7.6))
    trigger, amplifier, logic = axes[0], axes[1], axes[-1]
    trigger.plot(time, waves.column(table, "v(trigger)"), linewidth=0.8)
    trigger.set_ylabel("trigger (V)")
    amplifier.plot(time, [1000 * (value - VCM) for value in waves.column(table, "v(xcore.outa)")], linewidth=0.6, label="OUTA")
    amplifier.plot(time, [1000 * (value - VCM) for value in waves.column(table, "v(vth)")], linewidth=0.8, label="VTH")
    amplifier.set_ylabel("above VCM (mV)")
    amplifier.legend(loc="upper right", fontsize=8)
    axes[2].step(time, code, where="post", linewidth=0.9)
    axes[2].set_ylabel("trim code")
    axes[2].set_ylim(-1, 32)
    logic.plot(time, waves.column(table, "v(out)"), linewidth=0.6, label="OUT")
    logic.plot(time, waves.column(table, "v(done)"), linewidth=0.8, label="done")
    logic.set_ylabel("logic (V)")
    logic.set_xlabel("time (us)")
    logic.legend(loc="upper left", fontsize=8)
    trigger.set_title(title, fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    plot_runs.save(figure, png, "tools/plot_frontend.py", [table_path])


def main(arguments):
    parser = argparse.ArgumentParser(prog="plot_frontend.py")
    parser.add_argument("table")
    parser.add_argument("png")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply of the run, for the code bits")
    options = parser.parse_args(arguments[1:])
    try:
        table = waves.read_table(options.table)
        source = plot_runs.netlist_of(Path(options.table).parent)
        if has_code(table):
            code = trim_code(table, options.vdd)
        else:
            raise waves.WaveError(f"{options.table} holds no code bits ({', '.join(CODE_BITS)})")
    except (waves.WaveError, plot_runs.RunError) as error:
        sys.exit(f"plot_frontend.py: {error}")
    corner = Path(options.table).parent.name
    title = f"Calibration from reset, then a burst ({source}, {corner}, frontend bench)"
    draw(table, options.table, options.png, title, code)


if __name__ == "__main__":
    main(sys.argv)
