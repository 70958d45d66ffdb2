"""Tests of the channel model and its measurements."""

import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from maarc import pattern
from maarc.measure import common, model
from maarc.measure.common import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks  # noqa: E402

LSB = model.LSB_V
SOURCES = ["rtl/maarc_sequencer.sv", "rtl/maarc_column_latch.sv", "model/maarc_channel.sv", "benches/model_top.sv"]


def ideal_ramp(edges=615, start=1.8, scale=1.0):
    levels = np.array(model_ideal_levels()[:edges], dtype=float)
    return start - scale * LSB * levels


def model_ideal_levels():
    widths = pattern.widths("-6db")
    levels = [0]
    for width in widths + [widths[-1]] * model.TAIL_STEPS:
        levels.append(levels[-1] + width)
    return levels


# Ramp agreement

def test_agreement_of_equal_falls_ignores_the_start_level():
    print("# two ramps with the same fall from different start levels")
    worst, _ = model.ramp_agreement(ideal_ramp(start=1.80), ideal_ramp(start=1.79))
    assert worst == pytest.approx(0.0, abs=1e-12)


def test_agreement_known_answer():
    print("# a ramp 1 % steeper differs by 1 % of its fall at the last edge")
    steep = ideal_ramp(scale=1.01)
    worst, index = model.ramp_agreement(steep, ideal_ramp())
    assert worst == pytest.approx(0.01 * 4181 * LSB, rel=1e-6)
    assert index == 614


def test_agreement_sign_of_a_rising_ramp():
    print("# a ramp that rises where the other falls differs by twice the fall")
    falling = ideal_ramp()
    rising = 2 * falling[0] - falling
    worst, _ = model.ramp_agreement(rising, falling)
    assert worst == pytest.approx(2 * 4181 * LSB, rel=1e-6)


@pytest.mark.parametrize("bumps, expected", [
    ({100: 0.3e-3, 400: -0.6e-3}, (0.6e-3, 400)),
    ({100: -0.6e-3, 400: 0.3e-3}, (0.6e-3, 100)),
])
def test_agreement_worst_in_both_orders(bumps, expected):
    print(f"# bumps {bumps}")
    transistor = ideal_ramp()
    for index, volts in bumps.items():
        transistor[index] += volts
    for first, second in ((ideal_ramp(), transistor), (transistor, ideal_ramp())):
        worst, index = model.ramp_agreement(first, second)
        assert worst == pytest.approx(expected[0], rel=1e-6)
        assert index == expected[1]


def test_agreement_needs_paired_finite_samples():
    with pytest.raises(MeasureError):
        model.ramp_agreement(ideal_ramp(), ideal_ramp()[:-1])
    broken = ideal_ramp()
    broken[3] = math.nan
    with pytest.raises(MeasureError):
        model.ramp_agreement(broken, ideal_ramp())


def test_sample_inside_the_record_only():
    times = np.array([0.0, 1.0, 2.0])
    volts = np.array([1.0, 0.0, 2.0])
    assert model.sample(times, volts, [0.5, 1.5]) == pytest.approx([0.5, 1.0])
    with pytest.raises(MeasureError):
        model.sample(times, volts, [2.5])


# Ideal converter and added noise

def test_ideal_codes_read_the_nearer_end_of_a_step():
    print("# width 1 near 50, width 4 near 400, width 14 near 3900, and the ends of the range")
    levels = [50.4, 50.6, 398.0, 399.9, 400.1, 3894.9, -3.0, 4085.0, 4090.0, 4200.0]
    expected = [50, 51, 398, 398, 402, 3901, 0, 4083, 4095, 4095]
    assert list(model.ideal_codes(levels)) == expected


def test_added_noise_known_answer():
    print("# a model with twice the spread of the reference adds 6.02 dB")
    reference = np.array([10.0, 12.0, 14.0, 12.0, 8.0, 16.0])
    doubled = 2 * (reference - reference.mean()) + reference.mean()
    assert model.added_noise_db(doubled, reference) == pytest.approx(20 * math.log10(2), rel=1e-9)
    assert model.added_noise_db(reference, doubled) == pytest.approx(-20 * math.log10(2), rel=1e-9)


def test_constant_offset_leaves_the_noise_and_shows_in_the_mean():
    print("# a fixed error of 0.3 mV moves the mean by 1.23 LSB and the added noise by nothing")
    generator = np.random.default_rng(7)
    levels = generator.poisson(100, size=2000) * 1.0 / pattern.SATURATION_ELECTRONS / LSB
    reference = model.ideal_codes(levels)
    shifted = reference + 0.3e-3 / LSB
    assert model.added_noise_db(shifted, reference) == pytest.approx(0.0, abs=1e-9)
    assert model.mean_error(shifted, levels) - model.mean_error(reference, levels) == pytest.approx(0.3e-3 / LSB)


def test_mean_error_known_answer_and_clipping():
    assert model.mean_error([51, 49], [50, 50]) == pytest.approx(0.0)
    assert model.mean_error([52, 52], [50, 50]) == pytest.approx(2.0)
    assert model.mean_error([4095], [4200]) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        model.mean_error([1, 2], [1])


def test_added_noise_needs_a_spread():
    with pytest.raises(MeasureError):
        model.added_noise_db([1, 2, 3], [5, 5, 5])
    with pytest.raises(MeasureError):
        model.added_noise_db([1, 2, 3], [1, 2])


def test_worst_in_both_orders():
    assert model.worst({"100": 0.3, "200": 0.1}) == (0.3, "100")
    assert model.worst({"200": 0.1, "100": 0.3}) == (0.3, "100")
    with pytest.raises(MeasureError):
        model.worst({})


# Linear-mode DNL

def test_transition_levels_follow_the_offset():
    falls = np.array([0.1, 0.5, 0.9])
    assert model.transition_levels(falls, 0.0, 0.0, 0.05, 0.95) == pytest.approx(falls)
    print("# an offset of +1 mV (early) moves every transition 1 mV up")
    assert model.transition_levels(falls, 1e-3, 1e-3, 0.05, 0.95) == pytest.approx(falls + 1e-3)
    # offset from +0.1 mV at 0.05 V to -0.8 mV at 0.95 V, then level minus offset equals the fall
    levels = model.transition_levels(falls, 0.1e-3, -0.8e-3, 0.05, 0.95)
    offsets = 0.1e-3 + (levels - 0.05) * (-0.9e-3 / 0.9)
    assert levels - offsets == pytest.approx(falls, abs=1e-15)
    with pytest.raises(MeasureError):
        model.transition_levels(falls, 0.0, 0.0, 0.95, 0.05)


def test_dnl_known_answer():
    print("# widths 1, 1, 2, 1 against a 1 LSB step")
    transitions = np.array([0.0, 1.0, 2.0, 4.0, 5.0])
    assert model.dnl(transitions, lsb=1.0) == pytest.approx([0.0, 0.0, 1.0, 0.0])
    assert model.dnl(transitions) == pytest.approx([-0.2, -0.2, 0.6, -0.2])
    assert model.dnl(2 * transitions, lsb=1.0) == pytest.approx([1.0, 1.0, 3.0, 1.0])


def test_dnl_fails_on_a_falling_transition():
    with pytest.raises(MeasureError):
        model.dnl([0.0, 1.0, 0.5, 2.0])


def test_worst_dnl_in_both_orders():
    assert model.worst_dnl([0.1, -0.4, 0.3]) == (pytest.approx(0.4), 1)
    assert model.worst_dnl([0.3, 0.4, -0.1]) == (pytest.approx(0.4), 1)


# Parameter files

def parameters(**changes):
    values = {key: 1e-9 for key in model_blocks.KEYS}
    values.update(changes)
    return "# Generated by tests/test_model.py\n" + "".join(f"{key} = {value!r}\n" for key, value in values.items())


def test_parameters_read_back(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text(parameters(noise_v=68.6e-6))
    values = model.read_parameters(path, model_blocks.KEYS)
    assert values["noise_v"] == pytest.approx(68.6e-6)
    assert len(values) == len(model_blocks.KEYS)


@pytest.mark.parametrize("text", [
    parameters().replace("noise_v = 1e-09\n", ""),
    parameters().replace("noise_v = 1e-09", "noise_v = 1e-09x"),
    parameters().replace("noise_v = 1e-09", "noise_v 1e-09"),
    parameters().replace("noise_v = 1e-09", "noise_v = nan"),
    parameters() + "noise_v = 2e-09\n",
    parameters() + "gain_v = 2e-09\n",
])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        model.read_parameters(path, model_blocks.KEYS)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        model.read_parameters(tmp_path / "none.txt", model_blocks.KEYS)


def test_rows_must_be_numbers(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1 2 3\n4 x 6\n")
    with pytest.raises(MeasureError):
        model.read_rows(path, 3)
    path.write_text("1 2 3\n4 5\n")
    with pytest.raises(MeasureError):
        model.read_rows(path, 3)


# Block fits

def test_lag_fit_known_answer():
    print("# a first-order integrator with a 45 ns lag and a gain of 0.9999")
    c_int, lag, gain = 10e-12, 45e-9, 0.9999
    frequencies = np.logspace(2, 5, 61)
    response = [-gain / (1j * 2 * math.pi * f * c_int * (1 + 1j * 2 * math.pi * f * lag)) for f in frequencies]
    found = model_blocks.lag_fit(frequencies, [r.real for r in response], [r.imag for r in response], c_int)
    assert found[0] == pytest.approx(lag, rel=1e-9)
    assert found[1] == pytest.approx(gain, rel=1e-9)
    print("# the same response with its sign swapped fails")
    with pytest.raises(MeasureError):
        model_blocks.lag_fit(frequencies, [-r.real for r in response], [-r.imag for r in response], c_int)


def test_log_values_must_be_found_and_numeric():
    log = "trim = 9.6e-01\ncint = failed\n"
    assert common.log_value(log, "trim") == pytest.approx(0.96)
    with pytest.raises(MeasureError):
        common.log_value(log, "cint")
    with pytest.raises(MeasureError):
        common.log_value(log, "delay_ns")


# Model in Icarus

IDEAL = {
    "c_int": 10e-12, "i_group0": 61.03515625e-9, "i_group1": 122.0703125e-9, "i_group2": 244.140625e-9,
    "i_group3": 488.28125e-9, "iref_trim": 1.0, "current_trim": 1.0, "lag_s": 1e-12, "integrator_gain": 1.0,
    "vtop": 1.8, "offset_low_v": 0.0, "offset_high_v": 0.0, "offset_low_level_v": 0.05, "offset_high_level_v": 0.95,
    "delay_s": 80e-9, "noise_v": 0.0,
}

# Mid-step levels in LSB and the codes that end their steps; below zero, zero and above full scale
MID_STEPS = {50.5: 51, 400.0: 402, 1229.5: 1233, 2458.5: 2464, 3894.0: 3901, 0.0: 0, 4200.0: 4095}


def run_model(folder, params_text, levels):
    for name in ("iverilog", "vvp"):
        assert shutil.which(name), f"{name} is not on PATH"
    image = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-s", "model_top", f"-Pmodel_top.COLUMNS={len(levels)}", "-o", str(image)]
    subprocess.run(command + [str(ROOT / source) for source in SOURCES], check=True)
    params = folder / "params.txt"
    params.write_text(params_text)
    (folder / "levels.txt").write_text("rows 1\n" + " ".join(f"{level * LSB:.9e}" for level in levels) + "\n")
    return subprocess.run(["vvp", "-n", str(image), f"+maarc_params={params}", f"+levels={folder / 'levels.txt'}",
                           f"+codes={folder / 'codes.txt'}", "+mode=0", "+latency=4"],
                          capture_output=True, text=True)


def test_ideal_model_converts_mid_step_levels(tmp_path):
    print("# ideal DAC, no lag, offset or noise, 2 clocks of comparator delay and LATENCY 4")
    text = "".join(f"{key} = {value!r}\n" for key, value in IDEAL.items())
    result = run_model(tmp_path, text, list(MID_STEPS))
    assert result.returncode == 0, result.stdout + result.stderr
    codes = [int(word) for word in (tmp_path / "codes.txt").read_text().split()]
    print(f"# codes {codes}")
    assert codes == list(MID_STEPS.values())


@pytest.mark.parametrize("change", ["drop", "garble", "unknown"])
def test_model_stops_on_a_bad_parameter_file(tmp_path, change):
    lines = [f"{key} = {value!r}" for key, value in IDEAL.items()]
    if change == "drop":
        lines = lines[:-1]
    elif change == "garble":
        lines[3] = "i_group2 = 244.1e-9 nA"
    else:
        lines.append("gain_error = 0.1")
    result = run_model(tmp_path, "\n".join(lines) + "\n", [50.5])
    print(f"# {change}: {result.stdout.strip().splitlines()[-1] if result.stdout.strip() else ''}")
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_model_stops_without_a_parameter_file(tmp_path):
    result = run_model(tmp_path, "", [50.5])
    assert result.returncode != 0
    image = tmp_path / "model.vvp"
    result = subprocess.run(["vvp", "-n", str(image), f"+levels={tmp_path / 'levels.txt'}",
                             f"+codes={tmp_path / 'codes.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "maarc_params" in result.stdout + result.stderr


def test_saturated_draws_are_left_out_of_the_noise():
    print("# at full scale a fixed error of 2 LSB moves the share that saturates, but not the noise")
    generator = np.random.default_rng(11)
    levels = generator.poisson(20_000, size=4000) * 1.0 / pattern.SATURATION_ELECTRONS / LSB
    reference = model.ideal_codes(levels)
    shifted = np.minimum(reference + 2, model.TOP_CODE)
    assert abs(model.added_noise_db(shifted, reference)) > 0.1
    inside = model.inside_range(levels)
    assert 0.1 < inside.mean() < 0.3
    assert model.added_noise_db(shifted[inside], reference[inside]) == pytest.approx(0.0, abs=1e-9)
    assert list(model.inside_range([4068.9, 4069.0, 4069.1])) == [True, True, False]
