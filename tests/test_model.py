"""Known-answer checks of the model bench's parsing, fits and counts."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import model_fit  # noqa: E402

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
    with pytest.raises(model_fit.FitError):
        model_fit.network_table(network_text(lambda code: 1e-6).replace("network 3 2.5E-08", "network 3 abc"))
    with pytest.raises(model_fit.FitError):
        model_fit.network_table(network_text(lambda code: 1e-6).replace("network 4 2.5E-08", "network 4 -2.5E-08"))
    with pytest.raises(model_fit.FitError):
        short = "\n".join(line.rsplit(" ", 1)[0] for line in network_text(lambda code: 1e-6).splitlines())
        model_fit.network_table(short)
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
    assert model_fit.named_figures(text, "amplifier", ["gain", "tau"]) == {"gain": 1.98, "tau": 1e-9}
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
