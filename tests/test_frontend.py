"""Known-answer checks of the waveform measurements used by the benches."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import frontend  # noqa: E402
import waves  # noqa: E402

VDD = 1.2
VTH = 0.1613
STEP = 1e-9


def pulse(times, start, width, high):
    return [high if any(begin <= moment < begin + width for begin in start) else 0.0 for moment in times]


def table(triggers, outputs, done_at=1e-6, charges=(), peaks=(), stop=10e-6, trip=2e-9, heights=None, code=19):
    """OUTA steps past VTH trip seconds after each trigger and falls back 60 ns later.

    heights gives OUTA's level after chosen triggers (0.45 V otherwise). The code bits
    hold code from the start, and the chip's rails sit at VDD and ground.
    """
    heights = heights or {}
    times = [index * STEP for index in range(int(stop / STEP))]
    outa = [0.15] * len(times)
    for begin in triggers:
        for index, moment in enumerate(times):
            if begin + trip <= moment < begin + 60e-9:
                outa[index] = heights.get(begin, 0.45)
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
        "v(vth)": [VTH] * len(times),
        **{f"v(code{bit})": [VDD * ((code >> bit) & 1)] * len(times) for bit in range(5)},
        "v(chip_vdd)": [VDD] * len(times),
        "v(chip_vss)": [0.0] * len(times),
    }


def bump(data, name, start, width, height):
    """Adds height to one column for start <= time < start + width."""
    for index, moment in enumerate(data["time"]):
        if start <= moment < start + width:
            data[name][index] += height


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


# trimmed code

def test_trim_code_reads_the_bits_lowest_first():
    figures = frontend.measure(table(TRIGGERS, [moment + 4e-9 for moment in TRIGGERS], code=19), VDD)
    assert figures["trim_code"] == 19


def test_trim_code_is_the_code_after_calibration():
    data = table(TRIGGERS, [moment + 4e-9 for moment in TRIGGERS], code=16)
    bump(data, "v(code0)", 1e-6, 10e-6, VDD)
    bump(data, "v(code3)", 1e-6, 10e-6, VDD)
    assert frontend.measure(data, VDD)["trim_code"] == 25


def test_undecided_code_bit_fails():
    data = table(TRIGGERS, [moment + 4e-9 for moment in TRIGGERS], code=19)
    data["v(code2)"] = [VDD / 2] * len(data["time"])
    with pytest.raises(waves.WaveError):
        frontend.measure(data, VDD)


def test_missing_code_bit_fails():
    data = table(TRIGGERS, [moment + 4e-9 for moment in TRIGGERS])
    del data["v(code4)"]
    with pytest.raises(waves.WaveError):
        frontend.measure(data, VDD)


# second avalanche of a pair against VTH

def test_second_avalanche_over_vth_keeps_its_sign():
    heights = {2.2e-6: VTH + 2.0e-3, 4.1e-6: VTH - 1.5e-3}
    figures = frontend.measure(table(TRIGGERS, [moment + 4e-9 for moment in TRIGGERS], heights=heights), VDD)
    assert figures["avalanche_200_second_over_vth_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["avalanche_100_second_over_vth_mv"] == pytest.approx(-1.5, abs=0.01)


def test_second_avalanche_peak_stops_at_the_next_avalanche():
    triggers = [2.0e-6, 2.2e-6, 2.32e-6, 4.0e-6, 4.1e-6, 6.0e-6]
    heights = {2.2e-6: VTH + 3.0e-3}
    figures = frontend.measure(table(triggers, [moment + 4e-9 for moment in triggers], heights=heights), VDD)
    assert figures["avalanche_200_second_over_vth_mv"] == pytest.approx(3.0, abs=0.01)


def test_second_avalanche_peak_stops_after_its_window():
    data = table(TRIGGERS, [moment + 4e-9 for moment in TRIGGERS], heights={2.2e-6: VTH + 3.0e-3})
    bump(data, "v(xcore.outa)", 2.2e-6 + frontend.PEAK_WINDOW + 10e-9, 20e-9, 0.3)
    assert frontend.measure(data, VDD)["avalanche_200_second_over_vth_mv"] == pytest.approx(3.0, abs=0.01)


def test_second_avalanche_takes_the_larger_of_the_pair_in_either_order():
    for first, second in ((VTH + 1e-3, VTH + 4e-3), (VTH + 4e-3, VTH + 1e-3)):
        heights = {2.0e-6: first, 2.2e-6: second}
        figures = frontend.measure(table(TRIGGERS, [moment + 4e-9 for moment in TRIGGERS], heights=heights), VDD)
        assert figures["avalanche_200_second_over_vth_mv"] == pytest.approx(1000 * (second - VTH), abs=0.01)


# VTH kick during the worst avalanche

KICK_TRIGGERS = [2.0e-6, 2.2e-6, 4.0e-6, 4.1e-6, 6.0e-6, 8.0e-6]


def kick_table(delays, kicks):
    """Isolated avalanches at 6 and 8 us with their own delays and VTH kicks."""
    outputs = [moment + 4e-9 for moment in KICK_TRIGGERS[:4]] + [6.0e-6 + delays[0], 8.0e-6 + delays[1]]
    data = table(KICK_TRIGGERS, outputs)
    for start, kick in zip((6.0e-6, 8.0e-6), kicks):
        bump(data, "v(vth)", start + 1e-9, 2e-9, kick)
    return data


@pytest.mark.parametrize("delays", [(4e-9, 6e-9), (6e-9, 4e-9)])
def test_vth_kick_belongs_to_the_worst_avalanche(delays):
    kicks = (1.75e-3, 0.6e-3) if delays[0] > delays[1] else (0.6e-3, 1.75e-3)
    figures = frontend.measure(kick_table(delays, kicks), VDD)
    assert figures["vth_kick_mv"] == pytest.approx(1.75, abs=0.01)


def test_vth_kick_keeps_its_sign():
    figures = frontend.measure(kick_table((4e-9, 6e-9), (0.0, -1.2e-3)), VDD)
    assert figures["vth_kick_mv"] == pytest.approx(-1.2, abs=0.01)


def test_vth_kick_is_taken_against_vth_before_the_trigger():
    data = kick_table((4e-9, 6e-9), (0.0, 1.75e-3))
    bump(data, "v(vth)", 7.0e-6, 3e-6, 2e-3)
    assert frontend.measure(data, VDD)["vth_kick_mv"] == pytest.approx(1.75, abs=0.01)


def test_vth_kick_stops_at_the_output_edge():
    data = kick_table((4e-9, 6e-9), (0.0, 1.75e-3))
    bump(data, "v(vth)", 8.0e-6 + 8e-9, 5e-9, 5e-3)
    assert frontend.measure(data, VDD)["vth_kick_mv"] == pytest.approx(1.75, abs=0.01)


# chip supply

@pytest.mark.parametrize("sizes", [(30e-3, 12e-3), (12e-3, 30e-3)])
def test_supply_and_ground_bounce_in_either_order(sizes):
    droop, lift = sizes
    data = table(TRIGGERS, [moment + 4e-9 for moment in TRIGGERS])
    data["v(chip_vdd)"] = [VDD - 0.5e-3] * len(data["time"])
    data["v(chip_vss)"] = [0.5e-3] * len(data["time"])
    bump(data, "v(chip_vdd)", 4.5e-6, 2e-9, -droop)
    bump(data, "v(chip_vss)", 6.5e-6, 2e-9, lift)
    bump(data, "v(chip_vss)", 0.5e-6, 2e-9, 0.1)
    bump(data, "v(chip_vss)", 7.5e-6, 2e-9, 0.1)
    figures = frontend.measure(data, VDD)
    assert figures["supply_bounce_mv"] == pytest.approx(-1000 * max(droop, lift), abs=0.01)
    assert figures["ground_bounce_mv"] == pytest.approx(1000 * lift, abs=0.01)


def test_supply_bounce_is_taken_against_the_rails_before_each_avalanche():
    data = table(TRIGGERS, [moment + 4e-9 for moment in TRIGGERS])
    bump(data, "v(chip_vdd)", 3.5e-6, 7e-6, -5e-3)
    bump(data, "v(chip_vdd)", 6.2e-6, 2e-9, -3e-3)
    assert frontend.measure(data, VDD)["supply_bounce_mv"] == pytest.approx(-3.0, abs=0.01)


def test_missing_chip_rail_fails():
    data = table(TRIGGERS, [moment + 4e-9 for moment in TRIGGERS])
    del data["v(chip_vss)"]
    with pytest.raises(waves.WaveError):
        frontend.measure(data, VDD)
