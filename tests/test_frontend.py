"""Known-answer checks of the waveform measurements used by the benches."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import frontend  # noqa: E402
import waves  # noqa: E402

VDD = 1.2
STEP = 1e-9


def pulse(times, start, width, high):
    return [high if any(begin <= moment < begin + width for begin in start) else 0.0 for moment in times]


def table(triggers, outputs, done_at=1e-6, charges=(), peaks=(), stop=10e-6, trip=2e-9):
    """OUTA steps past VTH trip seconds after each trigger and falls back 60 ns later."""
    times = [index * STEP for index in range(int(stop / STEP))]
    outa = [0.15] * len(times)
    for begin in triggers:
        for index, moment in enumerate(times):
            if begin + trip <= moment < begin + 60e-9:
                outa[index] = 0.45
    for begin, height in zip(charges, peaks):
        for index, moment in enumerate(times):
            if begin <= moment < begin + 60e-9:
                outa[index] = 0.15 + height * min(1.0, (moment - begin) / 20e-9)
    return {
        "time": times,
        "v(trigger)": pulse(times, triggers, 2e-9, 1.0),
        "v(out)": pulse(times, outputs, 40e-9, VDD),
        "v(done)": [VDD if done_at is not None and moment >= done_at else 0.0 for moment in times],
        "v(t0)": pulse(times, charges[:1], 1e-6, VDD),
        "v(t1)": pulse(times, charges[1:2], 1e-6, VDD),
        "v(xcore.outa)": outa,
        "v(vth)": [0.1613] * len(times),
    }


TRIGGERS = [2.0e-6, 2.2e-6, 4.0e-6, 4.1e-6, 6.0e-6]


def test_one_pulse_each_counts_no_error():
    figures = frontend.measure(table(TRIGGERS, [moment + 4e-9 for moment in TRIGGERS]), VDD)
    assert figures["errors"] == 0
    assert figures["avalanche_200_counts"] == 2
    assert figures["avalanche_100_counts"] == 2
    assert figures["delay_ns"] == pytest.approx(4.0, abs=0.6)


def test_missed_avalanche_is_an_error():
    outputs = [moment + 4e-9 for moment in TRIGGERS if moment != 2.2e-6]
    figures = frontend.measure(table(TRIGGERS, outputs), VDD)
    assert figures["errors"] == 1
    assert figures["avalanche_200_counts"] == 1


def test_stretch_pair_miss_is_not_an_error():
    outputs = [moment + 4e-9 for moment in TRIGGERS if moment != 4.1e-6]
    figures = frontend.measure(table(TRIGGERS, outputs), VDD)
    assert figures["errors"] == 0
    assert figures["avalanche_100_counts"] == 1


def test_pulse_on_a_test_charge_is_an_error():
    outputs = [moment + 4e-9 for moment in TRIGGERS] + [7.0e-6]
    figures = frontend.measure(table(TRIGGERS, outputs, charges=(7.0e-6, 7.2e-6), peaks=(0.05, 0.05)), VDD)
    assert figures["errors"] == 1


def test_no_done_counts_every_trigger():
    figures = frontend.measure(table(TRIGGERS, TRIGGERS, done_at=None), VDD)
    assert figures == {"errors": len(TRIGGERS) + 1}


@pytest.mark.parametrize("delays", [(4e-9, 6e-9), (6e-9, 4e-9)])
def test_delay_is_the_worst_of_isolated_avalanches(delays):
    triggers = [2.0e-6, 2.2e-6, 4.0e-6, 4.1e-6, 6.0e-6, 8.0e-6]
    outputs = [moment + 4e-9 for moment in triggers[:4]] + [6.0e-6 + delays[0], 8.0e-6 + delays[1]]
    figures = frontend.measure(table(triggers, outputs), VDD)
    assert figures["delay_ns"] == pytest.approx(6.0, abs=0.6)


@pytest.mark.parametrize("peaks", [(0.050, 0.060), (0.060, 0.050)])
def test_charge_pair_difference_either_order(peaks):
    charges = (7.0e-6, 7.2e-6)
    figures = frontend.measure(table(TRIGGERS, [moment + 4e-9 for moment in TRIGGERS], charges=charges, peaks=peaks), VDD)
    assert figures["charge_200_pct"] == pytest.approx(100 * 0.010 / peaks[0], rel=0.02)


def test_falling_edges_are_not_rising():
    times = [0.0, 1.0, 2.0, 3.0]
    assert waves.crossings(times, [0.0, 1.0, 1.0, 0.0], 0.5) == [0.5]
    assert waves.crossings(times, [0.0, 1.0, 1.0, 0.0], 0.5, rising=False) == [2.5]


def test_crossing_is_interpolated():
    assert waves.crossings([0.0, 1.0], [0.0, 2.0], 0.5) == [0.25]


def test_missing_table_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_table(tmp_path / "absent.dat")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time v(out)\n0 0\n1e-9 x\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.dat"
    path.write_text("time v(out)\n0 0\n1e-9\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(path)


def test_table_without_triggers_fails():
    with pytest.raises(waves.WaveError):
        frontend.measure(table([], []), VDD)


def test_main_fails_on_missing_file(tmp_path):
    with pytest.raises(SystemExit) as stop:
        frontend.main(["frontend.py", str(tmp_path / "absent.dat"), "1.2"])
    assert stop.value.code != 0


def test_first_charge_peak_stops_at_the_second():
    charges = (7.0e-6, 7.1e-6)
    figures = frontend.measure(table(TRIGGERS, [moment + 4e-9 for moment in TRIGGERS], charges=charges, peaks=(0.050, 0.060)), VDD)
    assert figures["charge_100_pct"] == pytest.approx(20.0, rel=0.02)


def test_late_output_sets_the_delay():
    triggers = [2.0e-6, 2.2e-6, 4.0e-6, 4.1e-6, 6.0e-6, 8.0e-6]
    outputs = [moment + 4e-9 for moment in triggers[:5]] + [8.0e-6 + 150e-9]
    figures = frontend.measure(table(triggers, outputs), VDD)
    assert figures["errors"] == 0
    assert figures["delay_ns"] == pytest.approx(150.0, abs=1.0)


def test_isolated_avalanche_without_output_is_an_error():
    triggers = [2.0e-6, 2.2e-6, 4.0e-6, 4.1e-6, 6.0e-6, 8.0e-6]
    outputs = [moment + 4e-9 for moment in triggers[:5]]
    figures = frontend.measure(table(triggers, outputs), VDD)
    assert figures["errors"] == 1
    assert figures["delay_ns"] == pytest.approx(4.0, abs=0.6)


@pytest.mark.parametrize("trips", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_delay_split_belongs_to_the_worst_avalanche(trips):
    triggers = [2.0e-6, 2.2e-6, 4.0e-6, 4.1e-6, 6.0e-6, 7.5e-6]
    slow = 6.0e-6 if trips[0] > trips[1] else 7.5e-6
    outputs = [moment + (7e-9 if moment == slow else 4e-9) for moment in triggers]
    data = table(triggers, outputs, trip=min(trips))
    time, outa = data["time"], data["v(xcore.outa)"]
    for index, moment in enumerate(time):
        if slow + min(trips) <= moment < slow + max(trips):
            outa[index] = 0.15
    figures = frontend.measure(data, VDD)
    assert figures["delay_ns"] == pytest.approx(7.0, abs=0.6)
    assert figures["delay_amplifier_ns"] == pytest.approx(max(trips) * 1e9, abs=0.6)
    assert figures["delay_comparator_ns"] == pytest.approx(7.0 - max(trips) * 1e9, abs=0.6)
    assert figures["delay_worst_spacing_us"] == pytest.approx(1.9 if slow == 6.0e-6 else 1.5, abs=0.01)


def test_output_without_amplifier_crossing_fails():
    data = table(TRIGGERS, [moment + 4e-9 for moment in TRIGGERS])
    data["v(vth)"] = [1.0] * len(data["time"])
    with pytest.raises(waves.WaveError):
        frontend.measure(data, VDD)
