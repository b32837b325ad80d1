# ---------------------------------------------------------------------------
# test_model.py    Model fit and model figures on known inputs
# ---------------------------------------------------------------------------

import cmath
import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "py"))

from burvane.errors import MeasurementError                  # noqa: E402
from burvane.model import (crossover_fit, distortion, gate_levels,  # noqa: E402
                           gm_table, input_capacitance, model_card,
                           output_rails, output_stage, settle_error,
                           slew_currents, small_signal, spectrum)

# ---------------------------------------------------------------------------
# Two-stage amplifier with known parameters
# ---------------------------------------------------------------------------

KNOWN = {"r1": 400e3, "c1": 1.5e-12, "cc": 2.6e-12, "rz": 800.0,
         "gmout": 8e-3, "rout": 5e3}
LOW_HZ, HIGH_HZ = 10.0, 1e6


def held_run(frequency, parameters, i1=1e-3, first_lag=0.0, output_lag=0.0):
    """Phasors with the output held at AC ground and the input driven."""
    omega = 2 * math.pi * frequency
    branch = 1j * omega * parameters["cc"] / (
        1 + 1j * omega * parameters["rz"] * parameters["cc"])
    load = 1 / parameters["r1"] + 1j * omega * parameters["c1"]
    gate = -i1 / (1 + 1j * omega * first_lag) / (load + branch)
    comp = gate / (1 + 1j * omega * parameters["rz"] * parameters["cc"])
    iout = (-parameters["gmout"] / (1 + 1j * omega * output_lag) * gate
            + branch * gate)
    return {"i1": i1, "vgp": gate, "vgn": gate, "vcp": comp, "vcn": comp,
            "iout": iout}


def driven_run(frequency, parameters):
    """Phasors with the input held and the output driven with 1 V."""
    omega = 2 * math.pi * frequency
    branch = 1j * omega * parameters["cc"] / (
        1 + 1j * omega * parameters["rz"] * parameters["cc"])
    load = 1 / parameters["r1"] + 1j * omega * parameters["c1"]
    gate = branch / (load + branch)
    iout = (-parameters["gmout"] * gate - branch * (1 - gate)
            - 1 / parameters["rout"])
    return {"vgp": gate, "vgn": gate, "iout": iout}


def fit_known(parameters):
    return small_signal(held_run(LOW_HZ, parameters),
                        held_run(HIGH_HZ, parameters),
                        driven_run(LOW_HZ, parameters),
                        driven_run(HIGH_HZ, parameters), LOW_HZ, HIGH_HZ)


def test_small_signal_recovers_known_parameters():
    fitted = fit_known(KNOWN)
    for key in ("r1", "cc", "rz", "gmout", "rout"):
        assert fitted[key] == pytest.approx(KNOWN[key], rel=0.01), key
    assert fitted["c1"] == pytest.approx(KNOWN["c1"], rel=0.02)


def test_small_signal_follows_a_doubled_capacitor():
    doubled = dict(KNOWN, cc=2 * KNOWN["cc"])
    fitted = fit_known(doubled)
    assert fitted["cc"] == pytest.approx(doubled["cc"], rel=0.01)
    assert fitted["c1"] == pytest.approx(KNOWN["c1"], rel=0.02)


def test_small_signal_refuses_a_swapped_current_sign():
    low = held_run(LOW_HZ, KNOWN)
    low["i1"] = -low["i1"]
    with pytest.raises(MeasurementError, match="sign of i1"):
        small_signal(low, held_run(HIGH_HZ, KNOWN), driven_run(LOW_HZ, KNOWN),
                     driven_run(HIGH_HZ, KNOWN), LOW_HZ, HIGH_HZ)


def test_small_signal_refuses_a_missing_phasor():
    high = held_run(HIGH_HZ, KNOWN)
    del high["vcn"]
    with pytest.raises(MeasurementError, match="vcn"):
        small_signal(held_run(LOW_HZ, KNOWN), high, driven_run(LOW_HZ, KNOWN),
                     driven_run(HIGH_HZ, KNOWN), LOW_HZ, HIGH_HZ)


def test_small_signal_refuses_swapped_frequencies():
    with pytest.raises(MeasurementError, match="not in order"):
        small_signal(held_run(LOW_HZ, KNOWN), held_run(HIGH_HZ, KNOWN),
                     driven_run(LOW_HZ, KNOWN), driven_run(HIGH_HZ, KNOWN),
                     HIGH_HZ, LOW_HZ)


LAG_LOAD = 1e-4 + 2j * math.pi * 60e6 * 6.5e-12


def lag_run(frequency, parameters, gm=1e-3, first_lag=0.0, output_phase=0.0):
    """Output current and input difference with the inverting input driven,
    and the output current with the output driven. output_phase turns the
    output-driven current, as a second output gate would."""
    omega = 2 * math.pi * frequency
    branch = 1j * omega * parameters["cc"] / (
        1 + 1j * omega * parameters["rz"] * parameters["cc"])
    gate = 1 / parameters["r1"] + 1j * omega * parameters["c1"] + branch
    vd = -1.0
    iout = (gm * vd / (1 + 1j * omega * first_lag)
            * (parameters["gmout"] - branch) / gate)
    driven = driven_run(frequency, parameters)["iout"] * cmath.exp(
        1j * math.radians(output_phase))
    return {"iout": iout, "vd": vd, "driven": driven}


def open_loop(run):
    return run["iout"] / run["vd"] / (LAG_LOAD - run["driven"])


def model_gain(parameters, fitted, gm=1e-3, frequency=60e6):
    """Open-loop gain of the model with the fitted Miller capacitance and
    lag, written out apart from the fit."""
    omega = 2 * math.pi * frequency
    miller = fitted["cc"]
    branch = 1j * omega * miller / (1 + 1j * omega * parameters["rz"] * miller)
    gate = 1 / parameters["r1"] + 1j * omega * parameters["c1"] + branch
    forward = gm * (parameters["gmout"] - branch) / gate
    output = (parameters["gmout"] * branch / gate + branch * (1 - branch / gate)
              + 1 / parameters["rout"])
    return forward / (LAG_LOAD + output) / (1 + 1j * omega * fitted["delay"])


def test_crossover_fit_of_a_known_pole():
    fitted = crossover_fit(lag_run(60e6, KNOWN, first_lag=0.8e-9), KNOWN,
                           1e-3, 60e6, LAG_LOAD)
    assert fitted["delay"] == pytest.approx(0.8e-9, rel=0.01)
    assert fitted["cc"] == pytest.approx(KNOWN["cc"], rel=0.01)


def test_crossover_fit_follows_a_doubled_pole():
    fitted = crossover_fit(lag_run(60e6, KNOWN, first_lag=1.6e-9), KNOWN,
                           1e-3, 60e6, LAG_LOAD)
    assert fitted["delay"] == pytest.approx(1.6e-9, rel=0.01)


@pytest.mark.parametrize("factor", [1.3, 0.8])
def test_crossover_fit_finds_the_miller_capacitance_of_the_loop(factor):
    # The held-output value is KNOWN's, and the loop's own capacitance
    # differs from it in either direction.
    loop = dict(KNOWN, cc=factor * KNOWN["cc"])
    fitted = crossover_fit(lag_run(60e6, loop, first_lag=0.8e-9), KNOWN,
                           1e-3, 60e6, LAG_LOAD)
    assert fitted["cc"] == pytest.approx(loop["cc"], rel=0.01)
    assert fitted["delay"] == pytest.approx(0.8e-9, rel=0.02)


def test_crossover_fit_has_no_lag_without_a_pole():
    fitted = crossover_fit(lag_run(60e6, KNOWN), KNOWN, 1e-3, 60e6, LAG_LOAD)
    assert fitted["delay"] == pytest.approx(0.0, abs=1e-13)
    assert fitted["cc"] == pytest.approx(KNOWN["cc"], rel=1e-3)


def test_crossover_fit_refuses_a_swapped_output_sign():
    run = lag_run(60e6, KNOWN, first_lag=0.8e-9)
    run["iout"] = -run["iout"]
    with pytest.raises(MeasurementError, match="crossover fit"):
        crossover_fit(run, KNOWN, 1e-3, 60e6, LAG_LOAD)


def test_crossover_fit_refuses_a_lead():
    run = lag_run(60e6, KNOWN, first_lag=-0.8e-9)
    with pytest.raises(MeasurementError, match="outside"):
        crossover_fit(run, KNOWN, 1e-3, 60e6, LAG_LOAD)


def test_crossover_fit_follows_the_output_gates():
    # An output-driven current turned by 20 deg moves both the phase and
    # the magnitude of the open-loop gain, and the fitted model must give
    # the measured gain exactly.
    run = lag_run(60e6, KNOWN, output_phase=20.0)
    fitted = crossover_fit(run, KNOWN, 1e-3, 60e6, LAG_LOAD)
    assert fitted["delay"] > 0
    assert model_gain(KNOWN, fitted) == pytest.approx(open_loop(run), rel=1e-6)


def test_crossover_fit_refuses_a_lead_of_the_output_gates():
    run = lag_run(60e6, KNOWN, output_phase=-20.0)
    with pytest.raises(MeasurementError, match="outside"):
        crossover_fit(run, KNOWN, 1e-3, 60e6, LAG_LOAD)


def test_crossover_fit_refuses_a_gain_out_of_reach():
    run = lag_run(60e6, KNOWN)
    run["iout"] = 10 * run["iout"]
    with pytest.raises(MeasurementError, match="no Miller capacitance"):
        crossover_fit(run, KNOWN, 1e-3, 60e6, LAG_LOAD)


def test_crossover_fit_refuses_a_missing_phasor():
    run = lag_run(60e6, KNOWN)
    del run["vd"]
    with pytest.raises(MeasurementError, match="vd"):
        crossover_fit(run, KNOWN, 1e-3, 60e6, LAG_LOAD)


def test_input_capacitance_of_a_known_capacitor():
    omega = 2 * math.pi * 60e6
    current = 1j * omega * 1.4e-12 + 1e-6
    assert input_capacitance(current, 1.0, 60e6) == pytest.approx(1.4e-12,
                                                                  rel=1e-9)
    assert input_capacitance(2 * current, 2.0, 60e6) == pytest.approx(
        1.4e-12, rel=1e-9)


def test_input_capacitance_refuses_a_swapped_current_sign():
    current = -1j * 2 * math.pi * 60e6 * 1.4e-12
    with pytest.raises(MeasurementError, match="sign of the current"):
        input_capacitance(current, 1.0, 60e6)


def test_input_capacitance_refuses_a_garbled_current():
    with pytest.raises(MeasurementError, match="finite"):
        input_capacitance(complex(float("nan"), 0.0), 1.0, 60e6)


def test_output_stage_of_known_parameters():
    stages = output_stage(held_run(LOW_HZ, KNOWN), driven_run(LOW_HZ, KNOWN))
    for key in ("r1", "gmout", "rout"):
        assert stages[key] == pytest.approx(KNOWN[key], rel=0.01), key


def test_output_stage_refuses_a_swapped_output_sign():
    low = held_run(LOW_HZ, KNOWN)
    low["iout"] = -low["iout"]
    with pytest.raises(MeasurementError, match="sign of iout"):
        output_stage(low, driven_run(LOW_HZ, KNOWN))


def test_output_stage_refuses_a_missing_phasor():
    with pytest.raises(MeasurementError, match="iout"):
        output_stage(held_run(LOW_HZ, KNOWN), {})


def test_gate_levels_of_a_constant_stage():
    levels = [0.15, 0.2, 0.55, 0.9, 1.6]
    gates = gate_levels(levels, [8e-3] * 5, [5e3] * 5, 3)
    expected = [-(level - 0.9) / 40.0 for level in levels]
    assert gates == pytest.approx(expected, abs=1e-12)


def test_gate_levels_integrate_unequal_stages():
    # slope -1/(g r) of -0.025 and -0.05 per volt, trapezoid over 0.2 V
    gates = gate_levels([0.7, 0.9], [8e-3, 4e-3], [5e3, 5e3], 1)
    assert gates[0] == pytest.approx(0.5 * (0.025 + 0.05) * 0.2, rel=1e-9)
    gates = gate_levels([0.9, 1.1], [4e-3, 8e-3], [5e3, 5e3], 0)
    assert gates[1] == pytest.approx(-0.5 * (0.025 + 0.05) * 0.2, rel=1e-9)


def test_gate_levels_refuse_a_negative_resistance():
    with pytest.raises(MeasurementError, match="positive"):
        gate_levels([0.2, 0.9, 1.6], [8e-3] * 3, [5e3, -5e3, 5e3], 1)


def test_gate_levels_refuse_falling_levels():
    with pytest.raises(MeasurementError, match="does not rise"):
        gate_levels([0.9, 0.2, 1.6], [8e-3] * 3, [5e3] * 3, 0)


# ---------------------------------------------------------------------------
# gm table
# ---------------------------------------------------------------------------

def test_gm_table_interpolates_a_known_slope():
    vcm = [0.0, 0.45, 0.9, 1.35, 1.8]
    gm = [1.0e-3, 1.1e-3, 1.2e-3, 1.3e-3, 1.4e-3]
    table = gm_table(vcm, gm, 1.8, count=9)
    assert table == pytest.approx([1.0e-3 + 0.05e-3 * k for k in range(9)],
                                  rel=1e-9)


def test_gm_table_refuses_a_short_sweep():
    with pytest.raises(MeasurementError, match="do not cover"):
        gm_table([0.0, 0.9, 1.5], [1e-3, 1e-3, 1e-3], 1.8)


def test_gm_table_refuses_a_negative_gm():
    with pytest.raises(MeasurementError, match="positive"):
        gm_table([0.0, 0.9, 1.8], [1e-3, -1e-3, 1e-3], 1.8)


# ---------------------------------------------------------------------------
# Slew currents and rails
# ---------------------------------------------------------------------------

def steered(rise, fall, gm=5e-3, offset=-0.2e-6):
    """Gate current of a pair sweep limited at rise and fall, plus offset."""
    vd = [round(-0.5 + 0.01 * k, 10) for k in range(101)]
    delivered = []
    for value in vd:
        limit = rise if value > 0 else fall
        delivered.append(offset - limit * math.tanh(gm * value / limit))
    return vd, delivered


def test_slew_currents_of_a_known_pair():
    vd, delivered = steered(100e-6, 130e-6)
    rise, fall = slew_currents(vd, delivered)
    assert rise == pytest.approx(100e-6, rel=1e-6)
    assert fall == pytest.approx(130e-6, rel=1e-6)


def test_slew_currents_follow_the_direction():
    vd, delivered = steered(130e-6, 100e-6)
    rise, fall = slew_currents(vd, delivered)
    assert rise == pytest.approx(130e-6, rel=1e-6)
    assert fall == pytest.approx(100e-6, rel=1e-6)


def test_slew_currents_refuse_a_swapped_sign():
    vd, delivered = steered(100e-6, 130e-6)
    with pytest.raises(MeasurementError, match="sign"):
        slew_currents(vd, [-value for value in delivered])


def test_slew_currents_refuse_a_pair_not_steered():
    vd, delivered = steered(100e-6, 130e-6)
    with pytest.raises(MeasurementError, match="does not reach"):
        slew_currents(vd[20:81], delivered[20:81])


def test_slew_currents_refuse_a_garbled_sweep():
    vd, delivered = steered(100e-6, 130e-6)
    delivered[30] = float("nan")
    with pytest.raises(MeasurementError, match="finite"):
        slew_currents(vd, delivered)
    with pytest.raises(MeasurementError, match="ragged"):
        slew_currents(vd, delivered[:-1])


def test_output_rails_of_a_clipped_follower():
    vin = [k * 0.01 for k in range(181)]
    vout = [min(max(level, 0.004), 1.797) for level in vin]
    low, high = output_rails(vin, vout, 1.8)
    assert low == pytest.approx(0.004)
    assert high == pytest.approx(0.003)


def test_output_rails_refuse_a_dead_output():
    vin = [k * 0.01 for k in range(181)]
    with pytest.raises(MeasurementError, match="follower"):
        output_rails(vin, [0.9] * len(vin), 1.8)


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------

def test_settle_error_picks_the_worse_step_in_both_orders():
    model = {"rise": 44e-9, "fall": 30e-9}
    transistor = {"rise": 40e-9, "fall": 35e-9}
    error, step = settle_error(model, transistor)
    assert step == "fall"
    assert error == pytest.approx(5 / 35 * 100)
    error, step = settle_error({"rise": 30e-9, "fall": 44e-9},
                               {"rise": 35e-9, "fall": 40e-9})
    assert step == "rise"
    assert error == pytest.approx(5 / 35 * 100)


def test_settle_error_is_relative_to_the_transistors():
    error, _ = settle_error({"rise": 20e-9}, {"rise": 40e-9})
    assert error == pytest.approx(50.0)
    error, _ = settle_error({"rise": 40e-9}, {"rise": 20e-9})
    assert error == pytest.approx(100.0)


def test_settle_error_refuses_a_missing_step():
    with pytest.raises(MeasurementError, match="steps"):
        settle_error({"rise": 40e-9}, {"rise": 40e-9, "fall": 35e-9})


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

def tone(harmonics, count=1024, periods=8, amplitude=0.75):
    """Samples of a tone with harmonics {order: dBc}, each a sine."""
    samples = []
    for n in range(count):
        phase = 2 * math.pi * periods * n / count
        value = 0.9 + amplitude * math.sin(phase)
        for order, level in harmonics.items():
            value += amplitude * 10 ** (level / 20) * math.sin(order * phase)
        samples.append(value)
    return samples


def test_distortion_of_set_harmonics():
    frequency, magnitude = spectrum(tone({2: -60.0, 3: -50.0}), 128e6)
    assert magnitude[8] == pytest.approx(20 * math.log10(0.75), abs=1e-6)
    lines = distortion(frequency, magnitude, 1e6)
    assert lines["hd2"] == pytest.approx(-60.0, abs=0.01)
    assert lines["hd3"] == pytest.approx(-50.0, abs=0.01)
    assert lines["thd"] == pytest.approx(10 * math.log10(1e-6 + 1e-5), abs=0.01)
    assert lines["sfdr"] == pytest.approx(50.0, abs=0.01)


def test_distortion_keeps_the_harmonics_apart():
    frequency, magnitude = spectrum(tone({2: -50.0, 3: -60.0}), 128e6)
    lines = distortion(frequency, magnitude, 1e6)
    assert lines["hd2"] == pytest.approx(-50.0, abs=0.01)
    assert lines["hd3"] == pytest.approx(-60.0, abs=0.01)


def test_distortion_sums_two_harmonics_and_names_the_larger_spur():
    frequency, magnitude = spectrum(tone({2: -40.0, 5: -46.0206}), 128e6)
    lines = distortion(frequency, magnitude, 1e6)
    assert lines["thd"] == pytest.approx(10 * math.log10(1e-4 + 0.25e-4),
                                         abs=0.01)
    assert lines["sfdr"] == pytest.approx(40.0, abs=0.01)


def test_distortion_counts_a_spur_off_the_harmonics():
    samples = tone({3: -70.0})
    for n in range(len(samples)):
        samples[n] += 0.75 * 10 ** (-55 / 20) * math.sin(2 * math.pi * 27 * n / 1024)
    frequency, magnitude = spectrum(samples, 128e6)
    lines = distortion(frequency, magnitude, 1e6)
    assert lines["hd3"] == pytest.approx(-70.0, abs=0.01)
    assert lines["sfdr"] == pytest.approx(55.0, abs=0.01)


def test_distortion_refuses_a_garbled_spectrum():
    frequency, magnitude = spectrum(tone({2: -60.0}), 128e6)
    garbled = list(magnitude)
    garbled[16] = float("nan")
    with pytest.raises(MeasurementError, match="finite"):
        distortion(frequency, garbled, 1e6)
    with pytest.raises(MeasurementError, match="not on a bin"):
        distortion(frequency, magnitude, 1.03e6)
    with pytest.raises(MeasurementError, match="largest line"):
        distortion(frequency, magnitude, 2e6)
    with pytest.raises(MeasurementError, match="ragged"):
        distortion(frequency, magnitude[:-1], 1e6)


def test_spectrum_refuses_a_cut_record():
    with pytest.raises(MeasurementError, match="power of two"):
        spectrum([0.0] * 1000, 128e6)


def test_spectrum_refuses_a_garbled_sample():
    samples = [math.sin(2 * math.pi * n / 64) for n in range(64)]
    samples[10] = float("nan")
    with pytest.raises(MeasurementError, match="finite"):
        spectrum(samples, 64e6)


def test_model_card_holds_every_parameter():
    card = model_card("fit", "burvane_model", {"r1": 4e5, "cc": 2.6e-12})
    assert card.splitlines()[0] == ".model fit burvane_model"
    assert "r1=400000" in card and "cc=2.6e-12" in card


# ---------------------------------------------------------------------------
# Bench without its inputs
# ---------------------------------------------------------------------------

def test_bench_fails_without_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "py", "model.py")],
                            cwd=ROOT, env=environment, capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert "settle_error_pct" not in result.stdout


# ---------------------------------------------------------------------------
# Model card against the Verilog-A module
# ---------------------------------------------------------------------------

def test_every_card_key_is_a_module_parameter():
    sys.path.insert(0, os.path.join(ROOT, "py"))
    import model as bench
    with open(os.path.join(ROOT, "model", "burvane.va")) as handle:
        source = handle.read()
    declared = set()
    for statement in re.findall(r"parameter\s+real\s+([^;]*);", source):
        declared.update(re.findall(r"(?:^|,)\s*(\w+)\s*=", statement))
    missing = [key for key in bench.CARD_KEYS if key not in declared]
    assert not missing
    for key in bench.LOOP_KEYS:
        for name in bench.COMMON_MODES:
            assert f"{key}_{name}" in bench.CARD_KEYS
    for key in bench.GRID_KEYS:
        for index in range(bench.GRID_POINTS):
            assert f"{key}_{index}" in bench.CARD_KEYS


def test_grid_holds_the_three_common_modes_and_the_sine_ends():
    sys.path.insert(0, os.path.join(ROOT, "py"))
    import model as bench
    for vdd in (1.62, 1.8, 1.98):
        grid = bench._grid(vdd)
        assert len(grid) == bench.GRID_POINTS
        assert grid[0] == pytest.approx(0.15)
        assert grid[-1] == pytest.approx(vdd - 0.15)
        assert grid[bench.GRID_MID] == pytest.approx(0.9)
        for level in (0.2, vdd - 0.2):
            assert min(abs(point - level) for point in grid) < 1e-12
        assert all(b > a for a, b in zip(grid, grid[1:]))


def dip(vcm):
    return 1e-3 * (1 - 0.5 * math.exp(-((vcm - 0.75) / 0.05) ** 2))


def test_gm_table_refuses_a_gap_over_a_dip():
    vcm = [0.025 * k for k in range(73) if not 0.6 < 0.025 * k < 0.9]
    with pytest.raises(MeasurementError, match="uneven sweep"):
        gm_table(vcm, [dip(level) for level in vcm], 1.8)


def test_gm_table_keeps_the_dip_of_an_even_sweep():
    vcm = [0.025 * k for k in range(73)]
    table = gm_table(vcm, [dip(level) for level in vcm], 1.8)

    # the table's 0.1125 V step lands 37.5 mV from the dip's centre,
    # read through the sweep's own 25 mV interpolation
    assert min(table) / max(table) == pytest.approx(1 - 0.5 * math.exp(-0.5625),
                                                    rel=5e-3)


def test_gm_table_refuses_samples_beyond_vdd():
    vcm = [0.1125 * k for k in range(33)]
    with pytest.raises(MeasurementError, match="run beyond"):
        gm_table(vcm, [1e-3] * len(vcm), 1.8)
