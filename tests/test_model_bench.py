"""Tests of the model bench's fits and comparison."""

import math

import pytest

from scripts import model_bench

CASES = model_bench.ROOT / "tests" / "cases" / "model"


def open_loop(gain, offset, middle=1.65, half_swing=1.3, points=3001, span=3e-3):
    """An inverting OTA's open-loop sweep with a tanh limit."""
    inputs = [-span + 2 * span * k / (points - 1) for k in range(points)]
    outputs = [middle - half_swing * math.tanh(gain * (x - offset) / half_swing) for x in inputs]
    return inputs, outputs


@pytest.mark.parametrize("offset", [50e-6, -50e-6])
def test_open_loop_gives_gain_offset_and_swing(offset):
    gain, found_offset, low, high = model_bench.fit_open_loop(*open_loop(1e4, offset))
    assert gain == pytest.approx(1e4, rel=0.01)
    assert found_offset == pytest.approx(offset, abs=2e-6)
    # tanh falls to a tenth of its slope at 0.949 of its half swing
    assert low == pytest.approx(1.65 - 1.3 * 0.949, abs=0.01)
    assert high == pytest.approx(1.65 + 1.3 * 0.949, abs=0.01)


def test_open_loop_that_never_saturates_fails():
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_open_loop(*open_loop(1e2, 0.0))


def test_open_loop_of_unequal_lengths_fails():
    inputs, outputs = open_loop(1e4, 0.0)
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_open_loop(inputs, outputs[:-1])


@pytest.mark.parametrize("order", [0, 1])
def test_ctia_takes_the_narrower_swing_in_either_order(order):
    states = [open_loop(1e4, 40e-6, middle=1.65), open_loop(2e4, 60e-6, middle=1.55)]
    if order:
        states.reverse()
    fitted = model_bench.fit_ctia(*states)
    assert fitted["OtaGain"] == pytest.approx(1.5e4, rel=0.01)
    assert fitted["CtiaOffsetV"] == pytest.approx(50e-6, abs=2e-6)
    assert fitted["SwingLowV"] == pytest.approx(1.65 - 1.3 * 0.949, abs=0.01)
    assert fitted["SwingHighV"] == pytest.approx(1.55 + 1.3 * 0.949, abs=0.01)


def test_cint_from_transimpedance():
    gain = 1e4
    impedance = gain / (1 + gain) / (2 * math.pi * 1e3 * 14e-12)
    assert model_bench.fit_cint([impedance, impedance], gain) == pytest.approx(14e-12, rel=1e-6)
    assert model_bench.fit_cint([2 * impedance, 2 * impedance], gain) == pytest.approx(7e-12, rel=1e-6)


@pytest.mark.parametrize("values", [[], [0.0, 1e7], [float("nan"), 1e7], [-1e7, 1e7]])
def test_cint_without_a_positive_transimpedance_fails(values):
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_cint(values, 1e4)


def test_trim_averages_both_states():
    fitted = model_bench.fit_trim((CASES / "trim_good.log").read_text())
    assert fitted["TrimLsbV"] == pytest.approx(20e-6)
    assert fitted["HalfStepV"] == pytest.approx(0.5 * 20e-6)


@pytest.mark.parametrize("name", ["trim_one_state.log", "trim_garbled.log", "trim_code_errors.log"])
def test_trim_with_a_missing_or_garbled_state_fails(name):
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_trim((CASES / name).read_text())


@pytest.mark.parametrize("step_input", [1.3, 0.3])
def test_lpf_fraction_in_either_direction(step_input):
    level = 0.8
    first = level + 0.75 * (step_input - level)
    second = first + 0.75 * (step_input - first)
    third = second + 0.75 * (step_input - second)
    fitted = model_bench.fit_lpf(level, step_input, first, second, third)
    assert fitted["LpfFraction"] == pytest.approx(0.75)
    assert fitted["LpfLevelV"] == level


def test_lpf_that_overshoots_fails():
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_lpf(0.8, 1.3, 1.0, 1.4, 1.2)


def strobes(flip, kicks=None):
    differences = [-2e-3 + 0.2e-3 * k for k in range(21)]
    kicks = kicks or [0.3e-3] * 21
    return [(difference, 1.0 if k >= flip else 1e-9, kick) for k, (difference, kick) in enumerate(zip(differences, kicks))]


def test_comparator_offset_between_last_low_and_first_high():
    fitted = model_bench.fit_comparator(strobes(14))
    assert fitted["ComparatorOffsetV"] == pytest.approx(0.7e-3)
    assert model_bench.fit_comparator(strobes(7))["ComparatorOffsetV"] == pytest.approx(-0.7e-3)


@pytest.mark.parametrize("kicks", [[0.2e-3] * 10 + [0.9e-3] + [0.2e-3] * 10, [0.9e-3] + [0.2e-3] * 20])
def test_comparator_takes_the_largest_kick(kicks):
    assert model_bench.fit_comparator(strobes(10, kicks))["ComparatorKickV"] == pytest.approx(0.9e-3)


def test_comparator_that_flips_twice_fails():
    rows = strobes(10)
    rows[15] = (rows[15][0], 1e-9, rows[15][2])
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_comparator(rows)


@pytest.mark.parametrize("flip", [0, 21])
def test_comparator_that_never_flips_fails(flip):
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_comparator(strobes(flip))


def test_comparator_level_between_the_rails_fails():
    rows = strobes(10)
    rows[3] = (rows[3][0], 0.5, rows[3][2])
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_comparator(rows)


def test_strobe_lines_are_read():
    text = "strobe 0: -0.002 1.4E-10 0.000284\nstrobe 1: -0.0018 1 0.000285\n"
    assert model_bench.read_strobes(text) == [(-0.002, 1.4e-10, 0.000284), (-0.0018, 1.0, 0.000285)]


@pytest.mark.parametrize("text", ["", "strobe 0: -0.002 high 0.000284\n"])
def test_missing_or_garbled_strobes_fail(text):
    with pytest.raises(model_bench.ModelError):
        model_bench.read_strobes(text)


def test_ramp_error_in_either_order():
    assert model_bench.ramp_error_percent(0.55, 0.5) == pytest.approx(10.0)
    assert model_bench.ramp_error_percent(0.5, 0.55) == pytest.approx(100 * 0.05 / 0.55)


@pytest.mark.parametrize("pair", [(0.5, 0.0), (float("nan"), 0.5), (0.5, float("inf"))])
def test_ramp_error_without_a_transistor_ramp_fails(pair):
    with pytest.raises(model_bench.ModelError):
        model_bench.ramp_error_percent(*pair)


@pytest.mark.parametrize("bias", [-30e-6, 30e-6])
def test_frame_offset_from_a_dark_ramp(bias):
    cint, gain = 14e-12, 1e4
    current = 0.76e-9 - bias / 16.7e3
    ramp = current * 100e-6 / cint * gain / (1 + gain)
    fitted = model_bench.fit_frame_offset(ramp, cint, gain)
    assert fitted["BufferOffsetV"] == pytest.approx(bias, rel=1e-6)


@pytest.mark.parametrize("values", [(float("nan"), 14e-12, 1e4), (0.1, 0.0, 1e4), (0.1, 14e-12, -1.0)])
def test_frame_offset_without_a_ramp_fails(values):
    with pytest.raises(model_bench.ModelError):
        model_bench.fit_frame_offset(*values)


def test_sweep_is_read():
    columns = model_bench.read_sweep(CASES / "sweep_good.txt")
    assert list(columns[0]) == [-1e-3, 0.0, 1e-3]
    assert list(columns[1]) == [3.1, 1.6, 0.3]


@pytest.mark.parametrize("name", ["sweep_garbled.txt", "sweep_short_row.txt", "sweep_empty.txt",
                                  "no_such_sweep.txt"])
def test_garbled_or_missing_sweep_fails(name):
    with pytest.raises(model_bench.NoiseInputError):
        model_bench.read_sweep(CASES / name)
