"""Known-answer checks of the model bench's parsing, fits and counts."""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_fit  # noqa: E402
import waves  # noqa: E402

STEP = 0.5e-9
START = 100e-9


def network_text(zero_of_code, pad_pole=1.0e-6):
    lines = ["Circuit: model network sweep"]
    for code in range(32):
        lines.append(f"network {code} 2.5E-08 {zero_of_code(code):.6E} {pad_pole:.6E} 0.00146 "
                     f"{0.7 * pad_pole:.6E} {1.3 * pad_pole:.6E}")
    return "\n".join(lines)


def decaying_pulse(tau, height=0.12, base=0.15, rise=2e-9, stop=1.2e-6):
    """Baseline, a linear rise from START, then an exponential return with time constant tau."""
    time = [index * STEP for index in range(int(stop / STEP))]
    values = []
    for moment in time:
        if moment < START:
            values.append(base)
        elif moment < START + rise:
            values.append(base + height * (moment - START) / rise)
        else:
            values.append(base + height * math.exp(-(moment - START - rise) / tau))
    return time, values


def pad_edge(tau, asymptote=2.0, end=1.9, rest=0.01, stop=300e-9):
    time = [index * STEP for index in range(int(stop / STEP))]
    pad = []
    for moment in time:
        if moment < START:
            pad.append(rest)
        else:
            pad.append(min(end, asymptote - (asymptote - rest) * math.exp(-(moment - START) / tau)))
    return time, pad


# network sweep

def test_network_table_reads_every_code():
    table = model_fit.network_table(network_text(lambda code: 0.4e-6 + code * 0.07e-6))
    assert len(table) == 32
    assert table[9]["tau_z"] == pytest.approx(1.03e-6)
    assert table[0]["division"] == pytest.approx(0.00146)
    assert table[5]["tau_r_short"] == pytest.approx(0.7e-6)
    assert table[5]["tau_r_long"] == pytest.approx(1.3e-6)


def test_network_table_fails_on_a_missing_code():
    text = "\n".join(line for line in network_text(lambda code: 1e-6).splitlines()
                     if not line.startswith("network 17 "))
    with pytest.raises(model_fit.FitError, match="17"):
        model_fit.network_table(text)


def test_network_table_fails_on_garbled_lines():
    text = network_text(lambda code: 1e-6)
    with pytest.raises(model_fit.FitError):
        model_fit.network_table(text.replace("network 3 2.5E-08", "network 3 abc"))
    with pytest.raises(model_fit.FitError):
        model_fit.network_table(text.replace("network 4 2.5E-08", "network 4 -2.5E-08"))
    with pytest.raises(model_fit.FitError):
        model_fit.network_table("\n".join(line.rsplit(" ", 1)[0] for line in text.splitlines()))
    with pytest.raises(model_fit.FitError):
        model_fit.network_table("")


def test_compensating_code_is_nearest_the_pad_pole():
    # zero 0.40, 0.47, ... us: 1.0 us lies between codes 8 (0.96) and 9 (1.03), nearer 9
    table = model_fit.network_table(network_text(lambda code: 0.4e-6 + code * 0.07e-6))
    assert model_fit.compensating_code(table) == 9


def test_compensating_code_does_not_depend_on_order():
    rising = model_fit.network_table(network_text(lambda code: 0.4e-6 + code * 0.07e-6, 1.2e-6))
    falling = model_fit.network_table(network_text(lambda code: 2.57e-6 - code * 0.07e-6, 1.2e-6))
    # 1.2 us: rising code 11 (1.17), falling code 20 (1.17)
    assert model_fit.compensating_code(rising) == 11
    assert model_fit.compensating_code(falling) == 20


# printed figures

def test_named_figures_and_missing_ones():
    text = "amplifier gain 1.98\namplifier tau 1.0E-09\ncomparator rise_trip 0.1654\n"
    found = model_fit.named_figures(text, "amplifier", ["gain", "tau"])
    assert found == {"gain": 1.98, "tau": 1e-9}
    with pytest.raises(model_fit.FitError, match="slew"):
        model_fit.named_figures(text, "amplifier", ["gain", "slew"])
    with pytest.raises(model_fit.FitError):
        model_fit.named_figures("amplifier gain nan\n", "amplifier", ["gain"])


def test_pad_threshold_takes_the_middle_and_rejects_failed_searches():
    assert model_fit.pad_threshold("threshold 0.206 0.204\n") == pytest.approx(0.205)
    with pytest.raises(model_fit.FitError):
        model_fit.pad_threshold("threshold 0 0.204\n")
    with pytest.raises(model_fit.FitError):
        model_fit.pad_threshold("threshold 0.204 0.206\n")
    with pytest.raises(model_fit.FitError):
        model_fit.pad_threshold("no result\n")


def test_outa_threshold_reads_its_own_line():
    text = (CASES / "core_threshold.txt").read_text()
    assert model_fit.pad_threshold(text) == pytest.approx(0.2062)
    assert model_fit.outa_threshold(text) == pytest.approx(0.01525)
    with pytest.raises(model_fit.FitError, match="threshold_outa"):
        model_fit.outa_threshold(text.replace("threshold_outa 0.0154 0.0151", "threshold_outa 0"))
    with pytest.raises(model_fit.FitError, match="threshold_outa"):
        model_fit.outa_threshold(text.replace("threshold_outa 0.0154 0.0151",
                                              "threshold_outa 0.0151 0.0154"))
    with pytest.raises(model_fit.FitError, match="threshold_outa"):
        model_fit.outa_threshold(text + "threshold_outa 0.0154 0.0151\n")


# fits

@pytest.mark.parametrize("tau", [12e-9, 27e-9, 60e-9])
def test_decay_tau_known_answer(tau):
    time, values = decaying_pulse(tau)
    assert model_fit.decay_tau(time, values, START) == pytest.approx(tau, rel=0.02)


def test_decay_tau_ignores_the_baseline_level():
    time, values = decaying_pulse(27e-9, base=0.40)
    assert model_fit.decay_tau(time, values, START) == pytest.approx(27e-9, rel=0.02)


def test_decay_tau_fails_without_a_pulse_or_a_return():
    time, values = decaying_pulse(27e-9, height=0.0)
    with pytest.raises(model_fit.FitError):
        model_fit.decay_tau(time, values, START)
    time, values = decaying_pulse(27e-6)
    with pytest.raises(model_fit.FitError, match="never falls"):
        model_fit.decay_tau(time, values, START)
    # a negative pulse is not a decay above the baseline
    time, values = decaying_pulse(27e-9, height=-0.1)
    with pytest.raises(model_fit.FitError):
        model_fit.decay_tau(time, values, START)


def test_rise_tau_known_answer():
    time, pad = pad_edge(12e-9)
    assert model_fit.rise_tau(time, pad, START, 2.0) == pytest.approx(12e-9, rel=0.03)
    time, pad = pad_edge(6e-9)
    assert model_fit.rise_tau(time, pad, START, 2.0) == pytest.approx(6e-9, rel=0.03)


def test_rise_tau_fails_above_the_asymptote():
    time, pad = pad_edge(12e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.rise_tau(time, pad, START, 1.5)


def test_comparator_delay_known_answer_and_order():
    time = [index * STEP for index in range(600)]
    outa = [0.15 + max(0.0, moment - START) * 1e7 for moment in time]   # 10 mV/ns from 100 ns
    out = [1.2 if moment >= START + 6e-9 else 0.0 for moment in time]
    # the trip at 0.165 is reached 1.5 ns after START, OUT 6 ns after it
    delay = model_fit.comparator_delay(time, outa, out, 0.165, 1.2, START)
    assert delay == pytest.approx(4.5e-9, abs=0.3e-9)
    early = [1.2 if moment >= START else 0.0 for moment in time]
    with pytest.raises(model_fit.FitError):
        model_fit.comparator_delay(time, outa, early, 0.165, 1.2, START + 0.1e-9)
    with pytest.raises(model_fit.FitError):
        model_fit.comparator_delay(time, outa, [0.0] * len(time), 0.165, 1.2, START)


# counts and agreement

def test_counts_per_rate():
    shares = model_fit.counts("threshold_outa 0.0177\ncount 1 5000 4435\ncount 2 5000 3910\n")
    assert shares[1.0] == pytest.approx(88.7)
    assert shares[2.0] == pytest.approx(78.2)


def test_counts_fail_on_nothing_or_garbage():
    with pytest.raises(model_fit.FitError):
        model_fit.counts("threshold_outa 0.0177\n")
    with pytest.raises(model_fit.FitError):
        model_fit.counts("count 1 5000\n")
    with pytest.raises(model_fit.FitError):
        model_fit.counts("count 1 0 0\n")
    with pytest.raises(model_fit.FitError):
        model_fit.counts("count 1 5000 44x5\n")
    with pytest.raises(model_fit.FitError, match="twice"):
        model_fit.counts("count 1 5000 4435\ncount 1 5000 4400\n")


def test_counts_reject_more_pulses_than_arrivals():
    assert model_fit.counts("count 2 5000 5000\n")[2.0] == pytest.approx(100)
    with pytest.raises(model_fit.FitError, match="more pulses"):
        model_fit.counts("count 2 5000 5001\n")


def count_shares(*logs):
    return {rqcd: model_fit.counts((CASES / "model_counts" / "picks" / log).read_text())
            for rqcd, log in zip((0.7, 1.0, 1.3), logs)}


def test_lowest_share_picks_the_worst_rqcd_in_either_order():
    # count_rqcd logs: 1 Mcps 4115, 4380, 4250 of 5000; 2 Mcps 3360, 3905, 3620
    shares = count_shares("low.log", "high.log", "middle.log")
    assert model_fit.lowest_share(shares, 1.0) == (pytest.approx(82.3), 0.7)
    assert model_fit.lowest_share(shares, 2.0) == (pytest.approx(67.2), 0.7)
    shares = count_shares("high.log", "middle.log", "low.log")
    assert model_fit.lowest_share(shares, 1.0) == (pytest.approx(82.3), 1.3)
    assert model_fit.lowest_share(shares, 2.0) == (pytest.approx(67.2), 1.3)


def test_lowest_share_needs_the_rate_everywhere():
    shares = count_shares("low.log", "high.log", "middle.log")
    del shares[1.0][2.0]
    with pytest.raises(model_fit.FitError, match="1.0"):
        model_fit.lowest_share(shares, 2.0)
    with pytest.raises(model_fit.FitError):
        model_fit.lowest_share({}, 1.0)
    with pytest.raises(model_fit.FitError):
        count_shares("garbled.log", "high.log", "middle.log")


def test_error_pct_is_against_the_transistors():
    assert model_fit.error_pct(30e-9, 25e-9) == pytest.approx(20.0)
    assert model_fit.error_pct(25e-9, 30e-9) == pytest.approx(100 * 5 / 30)
    with pytest.raises(model_fit.FitError):
        model_fit.error_pct(25e-9, 0.0)


def test_calibration_results_need_every_case():
    text = "cases = 60\nzero_error_worst_pct = 5.68\ndone_time_worst_us = 18.973\nfailures = 2\n"
    results = model_fit.calibration_results(text, 60)
    assert results["failures"] == 2
    assert results["done_time_worst_us"] == pytest.approx(18.973)
    with pytest.raises(model_fit.FitError, match="cases"):
        model_fit.calibration_results(text, 30)
    with pytest.raises(model_fit.FitError, match="failures"):
        model_fit.calibration_results(text.replace("failures = 2\n", ""), 60)
    with pytest.raises(model_fit.FitError):
        model_fit.calibration_results(text.replace("failures = 2", "failures = x"), 60)


# the model itself, in Icarus

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = Path(__file__).parent / "cases"


PARAMETERS = {"excess_v": 2, "hold_drop_v": 0.1, "pad_rest_v": 0, "tau_rise_ns": 12,
              "tau_r_ns": 1000, "vcm_v": 0.15, "gain": 2, "tau_amp_ns": 1.7,
              "slew_v_per_ns": 0.3, "clip_high_v": 1.18, "clip_low_v": 0.02,
              "hysteresis_v": 0.003, "delay_ns": 3, "offset_sigma_v": 0, "noise_sigma_v": 0,
              "threshold_v": 0.015}


def write_parameters(path, table, **changes):
    """A whole parameter file, with some values changed, and a name set to None left out."""
    values = dict(PARAMETERS, **changes)
    lines = [f"{name} {value}" for name, value in values.items() if value is not None]
    lines += [f"code {code} {pole} {zero} {ratio}" for code, (pole, zero, ratio) in enumerate(table)]
    path.write_text("\n".join(lines) + "\n")
    return path


def build_model(tmp_path):
    image = tmp_path / "model.vvp"
    sources = [os.path.join(ROOT, "model", name) for name in ("quench.sv", "quench_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], check=True)
    return image


def run_model(tmp_path, zero_over_pad_pole, arrivals=20):
    """Pad edge and amplifier made fast, so OUTA after an avalanche is the network alone."""
    parameters = write_parameters(
        tmp_path / "parameters.txt", [(25, 1000 * zero_over_pad_pole, 0.0015)] * 32,
        tau_rise_ns=0.01, tau_amp_ns=0.01, slew_v_per_ns=100, clip_high_v=5, clip_low_v=-5,
        delay_ns=2)
    waveform = tmp_path / "outa.dat"
    result = subprocess.run(["vvp", "-n", str(build_model(tmp_path)), f"+parameters={parameters}",
                             f"+waveform={waveform}", "+code=16", f"+arrivals={arrivals}"], capture_output=True, text=True, check=True)
    return result.stdout, waves.read_table(waveform)


def test_model_compensated_decay_is_the_fast_pole(tmp_path):
    # With the zero on the pad pole, X/PAD for an exponential tail is one pole at tau_p.
    text, table = run_model(tmp_path, 1.0)
    tau = model_fit.decay_tau(table["time"], table["v(outa)"], START)
    assert tau == pytest.approx(25e-9, rel=0.03)
    shares = model_fit.counts(text)
    assert set(shares) == {1.0, 2.0}
    assert all(0 < share <= 100 for share in shares.values())


def test_model_slow_zero_leaves_a_tail_below_the_baseline(tmp_path):
    # A zero slower than the pad pole overshoots: OUTA crosses under its baseline.
    _, table = run_model(tmp_path, 1.5)
    after = [value for moment, value in zip(table["time"], table["v(outa)"]) if moment > 400e-9]
    assert min(after) < 0.15 - 0.002
    _, table = run_model(tmp_path, 0.6)
    after = [value for moment, value in zip(table["time"], table["v(outa)"]) if moment > 400e-9]
    assert min(after) > 0.15


def test_model_holds_the_threshold_at_every_code(tmp_path):
    # zeros from 0.6 to 1.6 us: the OUTA peak of one pad step moves with the code, the
    # threshold must not
    table = [(25, 600 + 1000 * code / 31, 0.0015) for code in range(32)]
    parameters = write_parameters(tmp_path / "parameters.txt", table, threshold_v=0.0123)
    image = build_model(tmp_path)
    for code in (0, 31):
        result = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters}",
                                 f"+code={code}", "+no_counts"], capture_output=True, text=True,
                                check=True)
        assert "threshold_outa 0.0123" in result.stdout


def run_calibration(tmp_path, tau_r_low, tau_r_high, phases=2):
    # array from 0.6 to 1.6 us against a 1 us pad pole, with a tt-like amplifier
    table = [(25 + 0.1 * code, 600 + 1000 * code / 31, 0.00146) for code in range(32)]
    parameters = write_parameters(tmp_path / "parameters.txt", table, pad_rest_v=0.0094)
    image = tmp_path / "calibration.vvp"
    sources = [os.path.join(ROOT, "rtl", "pzcal.sv")]
    sources += [os.path.join(ROOT, "model", name) for name in ("quench.sv", "calibration_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters}",
                             f"+tau_r_low={tau_r_low}", f"+tau_r_high={tau_r_high}",
                             f"+phases={phases}"], capture_output=True,
                            text=True, check=True)
    return model_fit.calibration_results(result.stdout, 2 * phases)


def test_calibration_trims_inside_the_array(tmp_path):
    results = run_calibration(tmp_path, 700, 1300)
    assert results["failures"] == 0
    assert results["zero_error_worst_pct"] < 10
    assert 15 < results["done_time_worst_us"] < 20


def test_calibration_flags_a_pad_pole_outside_the_array(tmp_path):
    # 3 us lies beyond code 31 (1.6 us) by far more than 35 %
    results = run_calibration(tmp_path, 700, 3000)
    assert results["failures"] >= 2
    assert results["zero_error_worst_pct"] > 35


@pytest.mark.parametrize("mode", [[], ["--yield"], ["--logic"]])
def test_bench_fails_and_prints_nothing_outside_the_tool(monkeypatch, capsys, mode):
    import model_bench
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.chdir(ROOT)
    assert model_bench.main(["model_bench.py", *mode]) == 1
    assert capsys.readouterr().out == ""


def test_bench_refuses_an_unknown_argument(monkeypatch, capsys):
    import model_bench
    monkeypatch.chdir(ROOT)
    assert model_bench.main(["model_bench.py", "--counting"]) != 0
    assert model_bench.main(["model_bench.py", "--yield", "--logic"]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("changes", [{"gian": 5.0}, {"gain": None}, {"noise_sigma_v": None},
                                     {"threshold_v": None}, {"threshold_v": 0}])
def test_model_refuses_an_unknown_or_missing_parameter(tmp_path, changes):
    table = [(25, 1000, 0.0015)] * 32
    parameters = write_parameters(tmp_path / "parameters.txt", table, **changes)
    result = subprocess.run(["vvp", "-n", str(build_model(tmp_path)), f"+parameters={parameters}",
                             "+code=16", "+no_counts"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "count" not in result.stdout.split()
    assert "threshold_outa" not in result.stdout


def test_model_refuses_a_repeated_parameter(tmp_path):
    parameters = write_parameters(tmp_path / "parameters.txt", [(25, 1000, 0.0015)] * 32)
    parameters.write_text(parameters.read_text() + "gain 3\n")
    result = subprocess.run(["vvp", "-n", str(build_model(tmp_path)), f"+parameters={parameters}",
                             "+code=16", "+no_counts"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "given twice" in result.stdout
    assert "threshold_outa" not in result.stdout


# decision draws, residues and the yield run

def test_printed_figures_need_each_name_once():
    text = "noise_mv_est = 3.1e-01\noffset_mv = -2.7e-02\nother = 1\n"
    found = model_fit.printed_figures(text, ["offset_mv", "noise_mv_est"])
    assert found == {"offset_mv": pytest.approx(-0.027), "noise_mv_est": pytest.approx(0.31)}
    with pytest.raises(model_fit.FitError, match="offset_mv"):
        model_fit.printed_figures("noise_mv_est = 0.3\n", ["offset_mv", "noise_mv_est"])
    with pytest.raises(model_fit.FitError, match="twice"):
        model_fit.printed_figures(text + "offset_mv = 1\n", ["offset_mv"])
    with pytest.raises(model_fit.FitError):
        model_fit.printed_figures("offset_mv = nan\n", ["offset_mv"])


def test_rms_counts_the_mean_and_the_sign():
    assert model_fit.rms([0.3, -0.3, 0.3, -0.3]) == pytest.approx(0.3)
    assert model_fit.rms([0.1, 0.1]) == pytest.approx(0.1)
    with pytest.raises(model_fit.FitError):
        model_fit.rms([])


def test_residue_known_answer_and_sign():
    time, values = decaying_pulse(200e-9, height=0.1)
    expected = 0.1 * math.exp(-(400e-9 - 2e-9) / 200e-9)
    assert model_fit.residue(time, values, START, 400e-9) == pytest.approx(expected, rel=1e-3)
    below = [0.3 - value for value in values]
    assert model_fit.residue(time, below, START, 400e-9) == pytest.approx(-expected, rel=1e-3)
    with pytest.raises(model_fit.FitError, match="no sample"):
        model_fit.residue(time, values, START, 2e-6)


def test_largest_residue_error_in_either_order():
    # code 3: 10 % off, code 19: 50 % off
    assert model_fit.largest_residue_error({3: (2.2e-3, 2.0e-3), 19: (-3.0e-3, -2.0e-3)}) == (
        pytest.approx(50), 19)
    assert model_fit.largest_residue_error({3: (-3.0e-3, -2.0e-3), 19: (2.2e-3, 2.0e-3)}) == (
        pytest.approx(50), 3)


def test_largest_residue_error_sees_a_swapped_sign():
    # the right size with the wrong sign is 200 % off, more than a residue 10 % off
    assert model_fit.largest_residue_error({3: (2.2e-3, 2.0e-3), 19: (2.0e-3, -2.0e-3)}) == (
        pytest.approx(200), 19)
    with pytest.raises(model_fit.FitError):
        model_fit.largest_residue_error({})
    with pytest.raises(model_fit.FitError):
        model_fit.largest_residue_error({3: (2.2e-3, 2.0e-3), 19: (1e-3, 0.0)})


def test_residue_error_is_against_the_transistors_in_both_orders():
    assert model_fit.residue_error_pct(2.2e-3, 2.0e-3) == pytest.approx(10)
    assert model_fit.residue_error_pct(2.0e-3, 2.2e-3) == pytest.approx(100 * 0.2 / 2.2)
    assert model_fit.residue_error_pct(-1.8e-3, -2.0e-3) == pytest.approx(10)
    with pytest.raises(model_fit.FitError):
        model_fit.residue_error_pct(1e-3, 0.0)


YIELD_TEXT = """found 0.7 4 -0.46 18.2
found 1.0 9 -1.29 18.2
found 1.3 13 -1.74 18.2
sigmas 0.000105 0.000312
yield 0.7 10 10 12.0
yield 1.0 10 9 38.4
yield 1.3 10 10 16.6
trials = 30
yield_pct = 96.6667
zero_error_worst_pct = 38.4
cal_time_worst_us = 19.0
failures = 1
offset_rms_mv = 0.1012
"""


def test_yield_results_read_every_rqcd():
    results = model_fit.yield_results(YIELD_TEXT, 10)
    assert results["found"] == {0.7: 4, 1.0: 9, 1.3: 13}
    assert results["shares"][1.0] == pytest.approx(90)
    assert results["summary"]["yield_pct"] == pytest.approx(96.6667)
    assert results["sigmas"] == (pytest.approx(0.105e-3), pytest.approx(0.312e-3))
    with pytest.raises(model_fit.FitError, match="trial"):
        model_fit.yield_results(YIELD_TEXT, 20)
    with pytest.raises(model_fit.FitError, match="0.7, 1.0 and 1.3"):
        model_fit.yield_results(YIELD_TEXT.replace("found 1.3 13", "found 1.2 13"), 10)
    with pytest.raises(model_fit.FitError, match="yield_pct"):
        model_fit.yield_results(YIELD_TEXT.replace("yield_pct", "yield_share"), 10)
    with pytest.raises(model_fit.FitError, match="sigmas"):
        model_fit.yield_results(YIELD_TEXT.replace("sigmas 0.000105 0.000312\n", ""), 10)
    with pytest.raises(model_fit.FitError):
        model_fit.yield_results(YIELD_TEXT.replace("sigmas 0.000105", "sigmas -0.000105"), 10)


def test_found_codes_alone_and_twice():
    found = model_fit.found_codes("\n".join(YIELD_TEXT.splitlines()[:3]))
    assert found == {0.7: 4, 1.0: 9, 1.3: 13}
    with pytest.raises(model_fit.FitError, match="twice"):
        model_fit.found_codes(YIELD_TEXT + "found 1.0 10 0.5 18.2\n")
    with pytest.raises(model_fit.FitError):
        model_fit.found_codes(YIELD_TEXT.replace("found 1.0 9 ", "found 1.0 32 "))


def decision_texts(folder):
    return [path.read_text() for path in sorted((CASES / "decision_draws" / folder).glob("*.log"))]


def test_decision_sigmas_are_the_rms_in_volts():
    # 20 draws: offsets +-0.1 mV, ten of each sign, and noises of 0.3 mV and 0.4 mV, ten of each
    offset, noise = model_fit.decision_sigmas(decision_texts("twenty"), 20)
    assert offset == pytest.approx(0.1e-3, rel=1e-6)
    assert noise == pytest.approx(math.sqrt((0.3 ** 2 + 0.4 ** 2) / 2) * 1e-3, rel=1e-6)


def test_decision_sigmas_need_every_draw_and_every_figure():
    texts = decision_texts("twenty")
    with pytest.raises(model_fit.FitError, match="19 decision draws"):
        model_fit.decision_sigmas(texts[:19], 20)
    with pytest.raises(model_fit.FitError, match="noise_mv_est"):
        model_fit.decision_sigmas(texts[:19] + decision_texts("garbled")[:1], 20)
    with pytest.raises(model_fit.FitError):
        model_fit.decision_sigmas(texts[:19] + decision_texts("garbled")[1:], 20)


def test_mismatch_header_takes_the_mismatch_sections(tmp_path):
    import model_bench
    folder = "/kit/models"
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in
             (("MOSlv", "mos_ss"), ("MOShv", "mos_ss"), ("RES", "res_wcs"), ("CAP", "cap_wcs"),
              ("HBT", "hbt_wcs"), ("DIO", "dio_ss"))]
    header = tmp_path / "header.spice"
    header.write_text("\n".join(lines + [".option seed=1 method=gear", ".temp -20"]) + "\n")
    text = model_bench.mismatch_header(header, tmp_path, 3).read_text()
    assert f".lib {folder}/cornerMOSlv.lib mos_ss_mismatch" in text
    assert f".lib {folder}/cornerRES.lib res_wcs_mismatch" in text
    assert f".lib {folder}/cornerDIO.lib dio_ss\n" in text
    assert ".option seed=3 method=gear" in text
    header.write_text("\n".join(lines[1:] + [".option seed=1"]) + "\n")
    with pytest.raises(model_bench.BenchError, match="4 of the 5"):
        model_bench.mismatch_header(header, tmp_path, 3)


def test_write_deck_sets_the_resolution_once(tmp_path):
    import model_bench
    template = tmp_path / "benches" / "search.sp"
    template.parent.mkdir()
    template.write_text("title\n.control\nset resolution = 19.54u\n.endc\n.end\n")
    deck = model_bench.write_deck(template, tmp_path / "run", [tmp_path / "header.spice"],
                                  resolution="78.2u")
    text = deck.read_text()
    assert text.startswith(f"title\n.include {tmp_path / 'header.spice'}\n")
    assert "set resolution = 78.2u\n" in text and "19.54u" not in text
    assert "set resolution = 19.54u\n" in model_bench.write_deck(
        template, tmp_path / "plain", []).read_text()
    template.write_text("title\n.control\n.endc\n.end\n")
    with pytest.raises(model_bench.BenchError, match="resolution 0 times"):
        model_bench.write_deck(template, tmp_path / "run", [], resolution="78.2u")
    template.write_text("title\nset resolution = 1u\nset resolution = 2u\n.end\n")
    with pytest.raises(model_bench.BenchError, match="resolution 2 times"):
        model_bench.write_deck(template, tmp_path / "run", [], resolution="78.2u")


def run_yield(tmp_path, noise_sigma_v, trials=2, offset_sigma_v=0.0):
    table = [(25 + 0.1 * code, 600 + 1000 * code / 31, 0.00146) for code in range(32)]
    parameters = write_parameters(tmp_path / "parameters.txt", table, pad_rest_v=0.0094,
                                  noise_sigma_v=noise_sigma_v, offset_sigma_v=offset_sigma_v)
    image = tmp_path / "yield.vvp"
    sources = [os.path.join(ROOT, "rtl", "pzcal.sv")]
    sources += [os.path.join(ROOT, "model", name) for name in ("quench.sv", "yield_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters}",
                             "+tau_r_low=700", "+tau_r_nominal=1000",
                             "+tau_r_high=1300", f"+trials={trials}"], capture_output=True,
                            text=True, check=True)
    return model_fit.yield_results(result.stdout, trials)


def test_yield_without_noise_finds_the_pad_pole(tmp_path):
    results = run_yield(tmp_path, 0.0)
    assert results["summary"]["yield_pct"] == 100
    # zeros 600 + 1000 code / 31 ns nearest 700, 1000 and 1300 ns
    assert results["found"] == {0.7: 3, 1.0: 12, 1.3: 21}


def test_yield_falls_with_a_large_decision_noise(tmp_path):
    # 20 mV sigma swamps a residue of a few mV, so the decisions are coin tosses.
    results = run_yield(tmp_path, 0.02, trials=4)
    assert results["summary"]["yield_pct"] < 75
    assert results["summary"]["zero_error_worst_pct"] > 35


def test_yield_draws_the_offset_from_its_sigma(tmp_path):
    # 30 draws of 2 mV sigma: the rms lies within 30 % of it unless a factor of 2 is lost
    results = run_yield(tmp_path, 0.0, trials=10, offset_sigma_v=2e-3)
    assert results["sigmas"] == (pytest.approx(2e-3), 0.0)
    assert results["summary"]["offset_rms_mv"] == pytest.approx(2.0, rel=0.3)


def test_yield_falls_with_a_large_decision_offset(tmp_path):
    # 20 mV of offset and no noise: every decision of a trial leans the same way
    results = run_yield(tmp_path, 0.0, trials=4, offset_sigma_v=0.02)
    assert results["summary"]["yield_pct"] < 75
    assert results["summary"]["zero_error_worst_pct"] > 35
