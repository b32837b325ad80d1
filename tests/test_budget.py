# ---------------------------------------------------------------------------
# test_budget.py    Second-order settling factor of the budget
# ---------------------------------------------------------------------------

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import budget                                    # noqa: E402


def simulated_factor(phase_margin, error_ratio=0.01, step=1e-3, stop=40.0):
    """Last exit from the band of a simulated unity-feedback step, w0 = 1."""
    ratio = math.tan(math.radians(90 - phase_margin))
    pole = 1 / math.sqrt(1 + ratio * ratio) / ratio

    # y'' / pole + y' + y = 1, integrated by RK4
    def slope(state):
        y, velocity = state
        return velocity, pole * (1 - y - velocity)

    state, time, last = (0.0, 0.0), 0.0, 0.0
    while time < stop:
        k1 = slope(state)
        k2 = slope([s + 0.5 * step * k for s, k in zip(state, k1)])
        k3 = slope([s + 0.5 * step * k for s, k in zip(state, k2)])
        k4 = slope([s + step * k for s, k in zip(state, k3)])
        state = tuple(s + step / 6 * (a + 2 * b + 2 * c + d)
                      for s, a, b, c, d in zip(state, k1, k2, k3, k4))
        time += step
        if abs(1 - state[0]) > error_ratio:
            last = time
    return last / math.log(1 / error_ratio)


@pytest.mark.parametrize("phase_margin, planned", [(62, 1.3), (55, 1.8)])
def test_factor_near_plan(phase_margin, planned):
    assert budget.settling_factor(phase_margin) == pytest.approx(planned, abs=0.05)


@pytest.mark.parametrize("phase_margin", [45, 50, 55, 60, 62, 65, 70])
def test_factor_bounds_simulated_step(phase_margin):
    bound = budget.settling_factor(phase_margin)
    simulated = simulated_factor(phase_margin)
    assert simulated <= bound * 1.001
    assert simulated >= 0.6 * bound


@pytest.mark.parametrize("phase_margin", [78, 85, 89.5])
def test_overdamped_factor_is_exact(phase_margin):
    assert budget.settling_factor(phase_margin) == pytest.approx(
        simulated_factor(phase_margin), rel=2e-3)


def test_single_pole_limit():
    assert budget.settling_factor(89.99) == pytest.approx(1.0, rel=1e-3)


def test_factor_falls_with_margin():
    factors = [budget.settling_factor(margin) for margin in range(40, 76, 5)]
    assert factors == sorted(factors, reverse=True)


def test_factor_rejects_margins_out_of_range():
    for margin in (0, -10, 90, 120):
        with pytest.raises(ValueError):
            budget.settling_factor(margin)


def test_radians_slip_is_visible():
    assert budget.settling_factor(math.radians(62)) > 5 * budget.settling_factor(62)


def test_tt_budget():
    tt = budget.corner_budget("tt")
    capacitance = budget.CC_P + budget.CC_N
    slew_rate = 2 * budget.I_T / capacitance
    ugf = budget.GM / (2 * math.pi * capacitance)
    assert tt["slew_rate"] == pytest.approx(slew_rate, rel=1e-9)
    assert tt["slewing"] == pytest.approx(0.9 / slew_rate, rel=1e-9)
    assert tt["ugf"] == pytest.approx(ugf, rel=1e-9)
    linear = math.log(100) * budget.settling_factor(62) / (2 * math.pi * ugf)
    assert tt["linear"][62] == pytest.approx(linear, rel=1e-6)


def test_plan_figures():
    # Plan's first cut: 60 uA tails, 1.2 pF each side, 1.2 mS
    saved = budget.CC_P, budget.CC_N, budget.GM
    try:
        budget.CC_P = budget.CC_N = 1.2e-12
        budget.GM = 1.2e-3
        tt = budget.corner_budget("tt")
    finally:
        budget.CC_P, budget.CC_N, budget.GM = saved
    assert tt["slew_rate"] == pytest.approx(50e6, rel=1e-9)
    assert tt["slewing"] == pytest.approx(18e-9, rel=1e-9)
    assert tt["linear"][62] == pytest.approx(11.7e-9, abs=0.2e-9)


def test_binding_corner_is_ss_cold():
    assert "binding corner   ss_cold" in budget.report()
