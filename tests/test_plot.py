"""Known-answer checks of the datasheet plots' readers."""

import json
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import plot_counting  # noqa: E402
import plot_delay  # noqa: E402
import plot_frontend  # noqa: E402
import plot_network  # noqa: E402
import plot_runs  # noqa: E402
import plot_threshold  # noqa: E402

CASES = Path(__file__).parent / "cases"
EXTRACTED = "* The cells of bench x\n* pzc, extracted by Magic\n* amp_ota, extracted by Magic\n* amp_feedback, extracted by Magic\n"


def run_folder(out, bench, name, files):
    folder = out / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    for file, text in files.items():
        (folder / file).write_text(text)
    return folder


def values_csv(out, lines):
    (out / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))


def report_json(out, figures):
    (out / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": figures, "checks": {}}))


# run folders and logs

def test_split_point_keeps_the_corner_whole():
    assert plot_runs.split_point("ss_cold_sample_12", "sample") == ("ss_cold", 12)
    assert plot_runs.split_point("tt_code_16", "code") == ("tt", 16)
    with pytest.raises(plot_runs.RunError):
        plot_runs.split_point("tt", "sample")
    with pytest.raises(plot_runs.RunError):
        plot_runs.split_point("tt_code_16", "sample")


def test_printed_value_must_appear_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("delay_ns = 4.5\nother = 1\n")
    assert plot_runs.printed(log, "delay_ns") == 4.5
    log.write_text("delay_ns = 4.5\ndelay_ns = 4.6\n")
    with pytest.raises(plot_runs.RunError):
        plot_runs.printed(log, "delay_ns")
    log.write_text("delay_ns = fast\n")
    with pytest.raises(plot_runs.RunError):
        plot_runs.printed(log, "delay_ns")
    log.write_text("delay_ns = nan\n")
    with pytest.raises(plot_runs.RunError):
        plot_runs.printed(log, "delay_ns")
    with pytest.raises(plot_runs.RunError):
        plot_runs.printed(tmp_path / "absent.log", "delay_ns")


def test_netlist_names_the_extracted_blocks(tmp_path):
    folder = run_folder(tmp_path, "network", "tt_code_0", {})
    assert plot_runs.netlist_of(folder) == "extracted pzc and amp"
    (folder / "cells.spice").write_text("* pzc\n* amp_ota\n* amp_feedback\n")
    assert plot_runs.netlist_of(folder) == "schematic"
    (folder / "cells.spice").write_text("* pzc, extracted by Magic\n* amp_ota\n")
    assert plot_runs.netlist_of(folder) == "extracted pzc"
    (folder / "cells.spice").unlink()
    with pytest.raises(plot_runs.RunError):
        plot_runs.netlist_of(folder)


def test_missing_bench_and_garbled_report_fail(tmp_path):
    with pytest.raises(plot_runs.RunError):
        plot_runs.run_folders(tmp_path, "network")
    with pytest.raises(plot_runs.RunError):
        plot_runs.report(tmp_path)
    (tmp_path / "report.json").write_text("{not json")
    with pytest.raises(plot_runs.RunError):
        plot_runs.report(tmp_path)
    report_json(tmp_path, {"spec.timing": "slow"})
    with pytest.raises(plot_runs.RunError):
        plot_runs.report_figure(plot_runs.report(tmp_path), "spec.timing")


# network

def network_table(magnitudes):
    rows = [f" {10.0 ** index:.6e}  {value:.6e}" for index, value in enumerate(magnitudes)]
    return " frequency  transfer\n" + "\n".join(rows) + "\n"


def test_network_curves_are_read_unscaled(tmp_path):
    run_folder(tmp_path, "network", "tt_code_16", {"network.dat": network_table([1.5e-3, 1.5e-3, 0.08]),
                                                   "run.log": "tau_z_us = 1.5386\n"})
    run_folder(tmp_path, "network", "ss_cold_code_0", {"network.dat": network_table([1e-3, 1e-3]),
                                                       "run.log": "tau_z_us = 0.4\n"})
    curves, source = plot_network.transfers(tmp_path, "tt")
    assert list(curves) == [16]
    frequency, magnitude, zero = curves[16]
    assert frequency == [1.0, 10.0, 100.0]
    assert magnitude == pytest.approx([1.5e-3, 1.5e-3, 0.08])
    assert zero == pytest.approx(1.5386)
    assert source == "extracted pzc and amp"
    plot_network.main(["plot_network.py", str(tmp_path), str(tmp_path / "network.png")])
    assert (tmp_path / "network.png").stat().st_size > 0


@pytest.mark.parametrize("table", [
    " frequency  transfer\n 1 1e-3\n 10 x\n",
    " frequency  vm(x_div)\n 1 1e-3\n",
    " frequency  transfer\n 1 1e-3\n 10 0\n",
])
def test_network_garbled_table_fails(tmp_path, table):
    run_folder(tmp_path, "network", "tt_code_0", {"network.dat": table, "run.log": "tau_z_us = 0.46\n"})
    with pytest.raises(plot_runs.RunError):
        plot_network.transfers(tmp_path, "tt")


def test_network_without_the_corner_fails(tmp_path):
    run_folder(tmp_path, "network", "ff_hot_code_0", {"network.dat": network_table([1e-3]), "run.log": "tau_z_us = 0.4\n"})
    with pytest.raises(plot_runs.RunError):
        plot_network.transfers(tmp_path, "tt")


# frontend

def test_trim_code_weights_the_bits():
    high, low = 1.2, 0.0
    table = {"v(code0)": [low, high, high], "v(code1)": [low, low, low], "v(code2)": [low, low, low],
             "v(code3)": [low, low, high], "v(code4)": [high, low, low]}
    assert plot_frontend.trim_code(table, 1.2) == [16, 1, 9]
    table["v(code3)"] = [0.5, 0.5, 0.7]
    assert plot_frontend.trim_code(table, 1.2) == [16, 1, 9]


def test_frontend_table_without_code_bits_fails(tmp_path):
    folder = run_folder(tmp_path, "frontend", "tt", {
        "frontend.dat": "time v(trigger) v(out) v(done) v(xcore.outa) v(vth)\n0 0 0 0 0.15 0.163\n1e-9 1 0 0 0.2 0.163\n"})
    with pytest.raises(SystemExit) as stop:
        plot_frontend.main(["plot_frontend.py", str(folder / "frontend.dat"), str(tmp_path / "frontend.png")])
    assert stop.value.code != 0


def test_frontend_table_with_code_bits_draws(tmp_path):
    header = "time v(trigger) v(out) v(done) v(xcore.outa) v(vth) v(code0) v(code1) v(code2) v(code3) v(code4)"
    rows = ["0 0 0 0 0.15 0.163 0 0 0 0 1.2", "1e-6 1 1.2 1.2 0.2 0.163 1.2 0 0 1.2 0"]
    folder = run_folder(tmp_path, "frontend", "tt", {"frontend.dat": header + "\n" + "\n".join(rows) + "\n"})
    plot_frontend.main(["plot_frontend.py", str(folder / "frontend.dat"), str(tmp_path / "frontend.png")])
    assert (tmp_path / "frontend.png").stat().st_size > 0


# counting

def test_counted_share_from_the_hand_made_log():
    shares = plot_counting.shares(CASES / "model_counts" / "tt" / "model.log")
    assert shares == pytest.approx({0.1: 99.0, 0.2: 98.0, 0.5: 95.0, 1.0: 90.0, 2.0: 80.0, 5.0: 60.0})


def test_counting_corners_keep_their_order_and_rates_sort(tmp_path):
    found = plot_counting.curves([CASES / "model_counts" / "ss_cold", CASES / "model_counts" / "tt"])
    assert list(found) == ["tt", "ss_cold"]
    assert list(found["ss_cold"]) == [0.1, 1.0, 5.0]
    assert found["ss_cold"][5.0] == pytest.approx(50.0)
    plot_counting.main(["plot_counting.py", str(tmp_path / "counting.png"), str(CASES / "model_counts" / "tt")])
    assert (tmp_path / "counting.png").stat().st_size > 0


@pytest.mark.parametrize("text", [
    "count 1 5000\n",
    "count 1 5000 4500 12\n",
    "count 1 5000 many\n",
    "count 1 0 0\n",
    "count -1 5000 4500\n",
    "count 1 5000 4500\ncount 1 5000 4400\n",
    "no counts here\n",
    "",
])
def test_garbled_model_log_fails(tmp_path, text):
    (tmp_path / "model.log").write_text(text)
    with pytest.raises(plot_runs.RunError):
        plot_counting.shares(tmp_path / "model.log")


def test_missing_model_log_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plot_counting.main(["plot_counting.py", str(tmp_path / "counting.png"), str(tmp_path / "tt")])
    assert stop.value.code != 0


# threshold

def threshold_run(out, values_by_corner):
    for corner, values in values_by_corner.items():
        for sample, value in enumerate(values, 1):
            run_folder(out, "threshold", f"{corner}_sample_{sample}", {"run.log": f"pad_peak = 0.1\nthreshold_mv = {value}\n"})
    lines = []
    for corner, values in values_by_corner.items():
        low, high = plot_threshold.bounds(values)
        lines += [f'threshold,"{corner}, 3sigma of {len(values)} samples",{low},mV,schematic',
                  f'threshold,"{corner}, 3sigma of {len(values)} samples",{high},mV,schematic']
    values_csv(out, lines)


def test_threshold_bounds_are_three_sigma():
    assert plot_threshold.bounds([90.0, 100.0, 110.0]) == pytest.approx((70.0, 130.0))
    with pytest.raises(plot_runs.RunError):
        plot_threshold.bounds([100.0])


@pytest.mark.parametrize("spread, answer", [
    ({"tt": (70.0, 130.0), "ff_hot": (66.0, 120.0)}, (66.0, "ff_hot")),
    ({"tt": (66.0, 120.0), "ff_hot": (70.0, 130.0)}, (66.0, "tt")),
    ({"ss_cold": (80.0, 134.0), "ff_hot": (68.0, 120.0)}, (134.0, "ss_cold")),
    ({"ss_cold": (68.0, 120.0), "ff_hot": (80.0, 134.0)}, (134.0, "ff_hot")),
])
def test_threshold_worst_is_the_least_margin(spread, answer):
    assert plot_threshold.worst(spread) == answer


def test_threshold_run_is_read_per_corner(tmp_path):
    threshold_run(tmp_path, {"ss_cold": [95.0, 105.0, 100.0], "tt": [90.0, 110.0, 100.0, 100.0]})
    found, source = plot_threshold.samples(tmp_path)
    assert list(found) == ["tt", "ss_cold"]
    assert found["tt"] == [90.0, 110.0, 100.0, 100.0]
    report_json(tmp_path, {"spec.threshold": plot_threshold.worst({corner: plot_threshold.bounds(values) for corner, values in found.items()})[0]})
    plot_threshold.main(["plot_threshold.py", str(tmp_path), str(tmp_path / "threshold.png"), "--signoff"])
    assert (tmp_path / "threshold.png").stat().st_size > 0


def test_threshold_table_that_disagrees_fails(tmp_path):
    threshold_run(tmp_path, {"tt": [90.0, 110.0, 100.0]})
    values_csv(tmp_path, ['threshold,"tt, 3sigma of 3 samples",70.0,mV,schematic',
                          'threshold,"tt, 3sigma of 3 samples",115.0,mV,schematic'])
    with pytest.raises(SystemExit):
        plot_threshold.main(["plot_threshold.py", str(tmp_path), str(tmp_path / "threshold.png")])
    values_csv(tmp_path, ['threshold,"tt, 3sigma of 4 samples",70.0,mV,schematic',
                          'threshold,"tt, 3sigma of 4 samples",130.0,mV,schematic'])
    with pytest.raises(SystemExit):
        plot_threshold.main(["plot_threshold.py", str(tmp_path), str(tmp_path / "threshold.png")])


def test_threshold_report_that_disagrees_or_is_missing_fails(tmp_path):
    threshold_run(tmp_path, {"tt": [90.0, 110.0, 100.0]})
    with pytest.raises(SystemExit):
        plot_threshold.main(["plot_threshold.py", str(tmp_path), str(tmp_path / "threshold.png"), "--signoff"])
    report_json(tmp_path, {"spec.threshold": 130.0})
    with pytest.raises(SystemExit):
        plot_threshold.main(["plot_threshold.py", str(tmp_path), str(tmp_path / "threshold.png"), "--signoff"])
    report_json(tmp_path, {"spec.threshold": 70.0})
    plot_threshold.main(["plot_threshold.py", str(tmp_path), str(tmp_path / "threshold.png"), "--signoff"])


@pytest.mark.parametrize("log", ["pad_peak = 0.1\n", "threshold_mv = low\n", "threshold_mv = 99\nthreshold_mv = 101\n"])
def test_threshold_sample_without_one_value_fails(tmp_path, log):
    threshold_run(tmp_path, {"tt": [90.0, 110.0, 100.0]})
    (tmp_path / "spec/threshold/tt_sample_2/run.log").write_text(log)
    with pytest.raises(plot_runs.RunError):
        plot_threshold.samples(tmp_path)


def test_threshold_folder_that_is_no_sample_fails(tmp_path):
    threshold_run(tmp_path, {"tt": [90.0, 110.0]})
    run_folder(tmp_path, "threshold", "tt", {"run.log": "threshold_mv = 100\n"})
    with pytest.raises(plot_runs.RunError):
        plot_threshold.samples(tmp_path)


# delay

def frontend_run(out, delays):
    for corner, (amplifier, comparator) in delays.items():
        log = f"errors = 0\ndelay_ns = {amplifier + comparator:.6g}\ndelay_amplifier_ns = {amplifier}\ndelay_comparator_ns = {comparator}\n"
        run_folder(out, "frontend", corner, {"post.log": log})
    values_csv(out, [f"timing,{corner},{sum(parts):.6g},ns,schematic" for corner, parts in delays.items()])


def test_delay_split_is_read_per_corner(tmp_path):
    frontend_run(tmp_path, {"ff_hot": (2.3, 1.5), "tt": (2.5, 1.9)})
    found, source = plot_delay.splits(tmp_path)
    assert list(found) == ["tt", "ff_hot"]
    assert found["tt"] == pytest.approx((2.5, 1.9, 4.4))
    assert source == "extracted pzc and amp"


@pytest.mark.parametrize("delays, answer", [
    ({"tt": (2.5, 1.9), "ss_cold": (3.8, 1.8)}, (5.6, "ss_cold")),
    ({"tt": (3.8, 1.8), "ss_cold": (2.5, 1.9)}, (5.6, "tt")),
])
def test_delay_worst_is_the_slowest(tmp_path, delays, answer):
    frontend_run(tmp_path, delays)
    found, _ = plot_delay.splits(tmp_path)
    value, corner = plot_delay.worst(found)
    assert (round(value, 6), corner) == answer


def test_delay_parts_that_miss_the_total_fail(tmp_path):
    frontend_run(tmp_path, {"tt": (2.5, 1.9)})
    (tmp_path / "spec/frontend/tt/post.log").write_text("delay_ns = 4.4\ndelay_amplifier_ns = 1.9\ndelay_comparator_ns = 1.9\n")
    with pytest.raises(plot_runs.RunError):
        plot_delay.splits(tmp_path)
    (tmp_path / "spec/frontend/tt/post.log").write_text("delay_ns = 4.4\ndelay_amplifier_ns = 6.3\ndelay_comparator_ns = -1.9\n")
    with pytest.raises(plot_runs.RunError):
        plot_delay.splits(tmp_path)
    (tmp_path / "spec/frontend/tt/post.log").write_text("errors = 3\n")
    with pytest.raises(plot_runs.RunError):
        plot_delay.splits(tmp_path)


def test_delay_report_and_table_are_checked(tmp_path):
    frontend_run(tmp_path, {"tt": (2.5, 1.9), "ss_cold": (3.8, 1.8)})
    png = str(tmp_path / "delay.png")
    with pytest.raises(SystemExit):
        plot_delay.main(["plot_delay.py", png, str(tmp_path), "--signoff"])
    report_json(tmp_path, {"spec.timing": 4.4})
    with pytest.raises(SystemExit):
        plot_delay.main(["plot_delay.py", png, str(tmp_path), "--signoff"])
    report_json(tmp_path, {"spec.timing": 5.6})
    plot_delay.main(["plot_delay.py", png, str(tmp_path), "--signoff"])
    assert Path(png).stat().st_size > 0
    values_csv(tmp_path, ["timing,tt,4.4,ns,schematic", "timing,ss_cold,5.0,ns,schematic"])
    with pytest.raises(SystemExit):
        plot_delay.main(["plot_delay.py", png, str(tmp_path)])


def test_delay_corner_given_twice_fails(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    frontend_run(first, {"tt": (2.5, 1.9)})
    frontend_run(second, {"tt": (2.5, 1.9)})
    with pytest.raises(SystemExit):
        plot_delay.main(["plot_delay.py", str(tmp_path / "delay.png"), str(first), str(second)])
