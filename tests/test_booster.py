# ---------------------------------------------------------------------------
# test_booster.py    Figures of the booster bench from known loops
# ---------------------------------------------------------------------------

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import make_cases                                # noqa: E402
from posting import post                         # noqa: E402
from test_loop import analytic                   # noqa: E402

REGIONS = ("low", "mid", "high")

# gain, first and second pole in Hz; one slow second pole marks the worst loop
STEADY = (300.0, 1e5, 400e6)
WORST  = (100.0, 3e5, 60e6)


def write_loops(folder, parameters):
    for (cascode, region), values in parameters.items():
        make_cases.write_table(str(folder / f"booster_{cascode}_{region}.txt"),
                               ["frequency", "t", "t"], make_cases.loop_rows(*values))


def loops(worst_at):
    return {(cascode, region): WORST if (cascode, region) == worst_at else STEADY
            for cascode in ("p", "n") for region in REGIONS}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_figures_of_each_loop(tmp_path):
    write_loops(tmp_path, loops(("n", "mid")))
    code, figures, errors = post("booster", tmp_path)
    assert code == 0, errors
    steady_ugf, steady_margin = analytic(*STEADY)
    worst_ugf, worst_margin = analytic(*WORST)
    assert worst_margin < steady_margin - 10
    assert figures["pm_n_mid_deg"] == pytest.approx(worst_margin, abs=0.1)
    assert figures["ugf_n_mid_mhz"] == pytest.approx(worst_ugf * 1e-6, rel=2e-3)
    assert figures["gain_n_mid_db"] == pytest.approx(40.0, abs=1e-3)
    assert figures["pm_p_high_deg"] == pytest.approx(steady_margin, abs=0.1)
    assert figures["gain_p_high_db"] == pytest.approx(49.542, abs=1e-3)
    assert figures["pm_deg"] == pytest.approx(worst_margin, abs=0.1)
    assert figures["ugf_mhz"] == pytest.approx(worst_ugf * 1e-6, rel=2e-3)


@pytest.mark.parametrize("worst_at", [("p", "low"), ("n", "high")])
def test_worst_margin_from_either_booster(tmp_path, worst_at):
    write_loops(tmp_path, loops(worst_at))
    code, figures, errors = post("booster", tmp_path)
    assert code == 0, errors
    _, worst_margin = analytic(*WORST)
    _, steady_margin = analytic(*STEADY)
    cascode, region = worst_at
    other = "n" if cascode == "p" else "p"
    assert figures[f"pm_{cascode}_{region}_deg"] == pytest.approx(worst_margin, abs=0.1)
    assert figures[f"pm_{other}_{region}_deg"] == pytest.approx(steady_margin, abs=0.1)
    assert figures["pm_deg"] == pytest.approx(worst_margin, abs=0.1)


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------

def test_missing_record_fails(tmp_path):
    write_loops(tmp_path, loops(("p", "mid")))
    os.remove(tmp_path / "booster_n_high.txt")
    code, figures, errors = post("booster", tmp_path)
    assert code == 1 and figures == {}
    assert "booster_n_high.txt: file missing" in errors


def test_garbled_record_fails(tmp_path):
    write_loops(tmp_path, loops(("p", "mid")))
    path = tmp_path / "booster_p_low.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, errors = post("booster", tmp_path)
    assert code == 1 and figures == {}
    assert "is not a number" in errors


def test_loop_of_wrong_sign_fails(tmp_path):
    write_loops(tmp_path, loops(("p", "mid")))
    make_cases.write_table(str(tmp_path / "booster_n_low.txt"), ["frequency", "t", "t"],
                           make_cases.loop_rows(*STEADY, sign=-1.0))
    code, figures, errors = post("booster", tmp_path)
    assert code == 1 and figures == {}
    assert "positive real" in errors
