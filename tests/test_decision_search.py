"""Known-answer checks of the decision bench's search, run by ngspice on a stub comparator."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "decision_search_stub.sp"
BENCH = ROOT / "benches" / "decision.sp"


def search_block():
    text = BENCH.read_text()
    start = text.index("* search for the step at which the decision flips")
    return text[start:text.index(".endc", start)]


def run_search(tmp_path, flip, tail, sense=1, resolution=None):
    """The printed figures in mV, or None where the search gave none, and the number of runs."""
    search = search_block()
    if resolution is not None:
        search, found = re.subn(r"^set resolution = \S+$", f"set resolution = {resolution}",
                                search, flags=re.M)
        assert found == 1
    deck = STUB.read_text().replace("* SEARCH\n", search)
    deck = re.sub(r"^\.param .*$", f".param flip={flip}m tail={tail}m sense={sense}", deck,
                  count=1, flags=re.M)
    path = tmp_path / "search.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            timeout=300, check=True)
    figures = dict(re.findall(r"^(offset_mv|step_mv) = (\S+)$", result.stdout, flags=re.M))
    runs = result.stdout.count("Doing analysis")
    if not figures:
        assert "no figure" in result.stdout
        return None, runs
    return {name: float(value) for name, value in figures.items()}, runs


def test_a_flip_near_the_prediction_takes_few_runs(tmp_path):
    # tail -0.3 mV predicts the flip at 0.33 mV; it lies at 0.40 mV, inside the 0.5 mV
    figures, runs = run_search(tmp_path, 0.4, -0.3)
    assert figures["step_mv"] == pytest.approx(0.4, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(0.1, abs=0.01)
    assert runs <= 8


def test_a_flip_far_from_the_prediction_is_found_by_bisection(tmp_path):
    figures, runs = run_search(tmp_path, 1.5, -0.3)
    assert figures["step_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(1.2, abs=0.01)
    assert runs > 12


def test_the_offset_keeps_its_sign_below_the_prediction(tmp_path):
    figures, _ = run_search(tmp_path, -2.0, 1.0)
    assert figures["step_mv"] == pytest.approx(-2.0, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(-1.0, abs=0.01)


def test_a_flip_beyond_5_mv_gives_no_figure(tmp_path):
    figures, _ = run_search(tmp_path, 7.0, 0.0)
    assert figures is None


def test_a_decision_of_the_wrong_sense_gives_no_figure(tmp_path):
    figures, _ = run_search(tmp_path, 0.4, -0.3, sense=-1)
    assert figures is None


def test_the_yield_resolution_ends_sooner_on_a_wider_bracket(tmp_path):
    fine, fine_runs = run_search(tmp_path, 0.4, -0.3)
    coarse, coarse_runs = run_search(tmp_path, 0.4, -0.3, resolution="78.2u")
    assert coarse["step_mv"] == pytest.approx(0.4, abs=0.04)
    assert coarse_runs < fine_runs
