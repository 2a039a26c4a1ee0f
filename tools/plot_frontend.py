"""Draws doc/frontend_tt.png from the table that the frontend bench writes.

Usage: python3 tools/plot_frontend.py build/sim_frontend_tt/spec/frontend/tt/frontend.dat doc/frontend_tt.png
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402


def main(arguments):
    if len(arguments) != 3:
        sys.exit("usage: plot_frontend.py TABLE PNG")
    try:
        table = waves.read_table(arguments[1])
    except waves.WaveError as error:
        sys.exit(f"plot_frontend.py: {error}")
    time = [moment * 1e6 for moment in waves.column(table, "time")]
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(8, 5.5))
    top.plot(time, waves.column(table, "v(trigger)"), linewidth=0.8)
    top.set_ylabel("trigger (V)")
    middle.plot(time, [1000 * (value - 0.15) for value in waves.column(table, "v(xcore.outa)")], linewidth=0.6)
    middle.set_ylabel("OUTA - VCM (mV)")
    bottom.plot(time, waves.column(table, "v(out)"), linewidth=0.6, label="OUT")
    bottom.plot(time, waves.column(table, "v(done)"), linewidth=0.8, label="done")
    bottom.set_ylabel("logic (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=8)
    top.set_title("Calibration from reset, then a burst (extracted pzc and amp, tt)", fontsize=10)
    figure.tight_layout()
    figure.savefig(arguments[2], dpi=90)


if __name__ == "__main__":
    main(sys.argv)
