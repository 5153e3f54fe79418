"""Tests of the noise record's expected frame noise, density table and noise generator."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from scripts import noise_figure, noise_record

NOISE_CASE = Path(__file__).resolve().parent / "cases" / "noise" / "chopped_flicker"
FRAME_S = 800e-6
WHITE = 0.6e-12
CORNER_HZ = 10.0


def write_table(path, frequency, density):
    np.savetxt(path, np.column_stack([frequency, density]), fmt="%.10e", header="frequency (Hz)  density (A/rtHz)")
    return path


def white_and_flicker(frequency):
    """About the channel's density: 0.6 pA/rtHz, rising as 1/f below 10 Hz."""
    return WHITE * np.sqrt(1 + CORNER_HZ / np.asarray(frequency, dtype=float))


def time_domain_white(density):
    """White noise through the model's weight by Parseval: density^2 / 2 times the integral of W^2 over its area^2."""
    edges, levels = noise_record.weight_steps()
    area = np.sum(levels * np.diff(edges))
    return density * math.sqrt(np.sum(levels ** 2 * np.diff(edges)) / 2) / area


# Frame weight

def test_model_weight_has_the_lag_of_the_low_pass():
    # 32 samples, (k - 1/2) periods in, lagging by (1 - f) / f periods
    fraction = noise_record.LPF_FRACTION
    area = noise_record.weight_area()
    assert area == pytest.approx((31.5 - (1 - fraction) / fraction) * 25e-6, rel=1e-12)
    assert noise_record.model_weight([1e-3])[0] == pytest.approx(1.0, abs=1e-9)


def test_step_weights_are_the_model_weight():
    weights = noise_record.frame_step_weights()
    assert weights.size == 660
    assert weights.sum() == pytest.approx(1.0)
    # The reset period and the last half period carry no weight.
    assert np.all(weights[:20] == 0) and np.all(weights[-10:] == 0)
    assert np.all(weights[20:-10] > 0)
    # Independent steps of variance S / (2 step) give the white figure of the weight.
    step_white = WHITE * math.sqrt(np.sum(weights ** 2) / (2 * noise_record.STEP_S))
    assert step_white == pytest.approx(time_domain_white(WHITE), rel=1e-12)


def test_flat_table_through_sinc_gives_the_white_answer(tmp_path):
    frequency = np.logspace(-3, 7, 201)
    path = write_table(tmp_path / "density.txt", frequency, np.full(frequency.size, WHITE))
    frequency, density = noise_record.read_density(path)
    found = noise_record.expected_rms(frequency, density, noise_record.sinc_weight)
    assert found == pytest.approx(WHITE / math.sqrt(2 * FRAME_S), rel=2e-3)


def test_flat_table_through_the_model_weight_gives_the_white_answer(tmp_path):
    frequency = np.logspace(-3, 7, 201)
    path = write_table(tmp_path / "density.txt", frequency, np.full(frequency.size, WHITE))
    found = noise_record.expected_rms(*noise_record.read_density(path))
    assert found == pytest.approx(time_domain_white(WHITE), rel=2e-3)
    assert found == pytest.approx(15.75e-12, rel=1e-3)


def test_flicker_table_gives_the_dense_integral(tmp_path):
    frequency = np.logspace(-1, math.log10(40e3), 113)
    path = write_table(tmp_path / "density.txt", frequency, white_and_flicker(frequency))
    found = noise_record.expected_rms(*noise_record.read_density(path))
    dense = np.logspace(-1, math.log10(40e3), 200_001)
    direct = math.sqrt(np.trapezoid(white_and_flicker(dense) ** 2 * noise_record.model_weight(dense), dense))
    assert found == pytest.approx(direct, rel=1e-3)
    assert found > time_domain_white(WHITE)


# Density table

@pytest.mark.parametrize("text, message", [
    (None, "missing density table"),
    ("", "holds"),
    ("1.0 2e-12\n2.0 abc\n", "unreadable"),
    ("1.0\n2.0\n", "expected 2 columns"),
    ("1.0 2e-12 3.0\n2.0 2e-12 3.0\n", "expected 2 columns"),
    ("1.0 2e-12\n", "holds"),
    ("1.0 2e-12\n2.0 nan\n", "not finite"),
    ("1.0 2e-12\n2.0 inf\n", "not finite"),
    ("1.0 2e-12\n2.0 -2e-12\n", "not positive"),
    ("1.0 2e-12\n2.0 0\n", "not positive"),
    ("2.0 2e-12\n1.0 2e-12\n", "rise"),
    ("0.0 2e-12\n1.0 2e-12\n", "rise"),
])
def test_garbled_or_missing_table_fails(tmp_path, capsys, text, message):
    path = tmp_path / "density.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(noise_record.NoiseRecordError, match=message):
        noise_record.read_density(path)
    assert noise_record.main(["--table", str(path), "--frames", "20", "--out", str(tmp_path / "out")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out" / noise_record.EXPECTATION_FILE).exists()


# Generator

def test_fit_follows_white_and_flicker():
    frequency = np.logspace(-1, math.log10(40e3), 113)
    white, heights, error = noise_record.fit_generator(frequency, white_and_flicker(frequency))
    assert error < 0.02
    assert math.sqrt(white) == pytest.approx(WHITE, rel=0.02)
    assert np.all(heights >= 0)
    fitted = noise_record.generator_density(frequency, white, noise_record.CORNERS_HZ, heights)
    assert noise_record.expected_rms(frequency, fitted) == pytest.approx(
        noise_record.expected_rms(frequency, white_and_flicker(frequency)), rel=2e-3)


def test_white_samples_carry_the_density():
    step = noise_record.STEP_S
    samples = noise_record.generate(400_000, WHITE ** 2, [], [], seed=1)
    assert np.var(samples) == pytest.approx(WHITE ** 2 / (2 * step), rel=5 * math.sqrt(2 / samples.size))
    # Averages over 640 steps, a frame's integration, have the white figure of a box.
    averages = samples[:625 * 640].reshape(625, 640).mean(axis=1)
    assert np.std(averages) == pytest.approx(WHITE / math.sqrt(2 * 640 * step), rel=5 / math.sqrt(2 * 624))


def test_first_order_source_is_stationary_with_its_correlation():
    step = 1e-3
    corner = 5.0
    height = 1e-24
    rng = np.random.default_rng(3)
    runs = np.array([noise_record.first_order(2000, corner, height, rng, step) for _ in range(400)])
    variance = height * math.pi * corner / 2
    # Every sample of the runs, the first among them, has the source's variance.
    assert np.var(runs[:, 0]) == pytest.approx(variance, rel=5 * math.sqrt(2 / 400))
    assert np.var(runs[:, -1]) == pytest.approx(variance, rel=5 * math.sqrt(2 / 400))
    lag = np.mean(runs[:, 1:] * runs[:, :-1]) / np.mean(runs ** 2)
    assert lag == pytest.approx(math.exp(-2 * math.pi * corner * step), abs=0.01)


@pytest.mark.parametrize("corner, step", [(0.01, 1.25e-6), (1e3, 1.25e-6), (3e3, 1e-4), (2e4, 1e-4)])
def test_first_order_blocks_are_the_recursion(corner, step):
    height = 1e-24
    samples = noise_record.first_order(5000, corner, height, np.random.default_rng(5), step)
    # Draw the same drive and run the recursion one step at a time
    rng = np.random.default_rng(5)
    variance = height * math.pi * corner / 2
    decay = math.exp(-2 * math.pi * corner * step)
    drive = rng.normal(0.0, math.sqrt(variance * -math.expm1(-4 * math.pi * corner * step)), 5000)
    drive[0] = rng.normal(0.0, math.sqrt(variance))
    direct = np.empty(5000)
    direct[0] = drive[0]
    for index in range(1, 5000):
        direct[index] = decay * direct[index - 1] + drive[index]
    assert np.max(np.abs(samples - direct)) < 1e-12 * math.sqrt(variance)


def test_generated_spectrum_follows_the_table():
    # A coarse step keeps a record of many seconds short, and the generator does not depend on it.
    step = 1e-4
    frequency = np.logspace(-1, math.log10(40e3), 113)
    white, heights, _ = noise_record.fit_generator(frequency, white_and_flicker(frequency))
    print("test: drawing 2^22 samples of 0.1 ms", flush=True)
    samples = noise_record.generate(2 ** 22, white, noise_record.CORNERS_HZ, heights, seed=7, step_s=step)
    bands = [(1.0, 3.0), (3.0, 10.0), (10.0, 100.0), (100.0, 1e3), (1e3, 4e3)]
    found = noise_record.band_densities(samples, step, bands, 2 ** 16)
    assert len(found) == len(bands)
    for low, high, density, bins, segments, band_frequency in found:
        target = math.sqrt(np.mean(white_and_flicker(band_frequency) ** 2))
        limit = 5 / 2 / math.sqrt(bins * segments / 2) + 0.02
        print(f"test: {low:g} to {high:g} Hz: {density / target - 1:+.2%} of {limit:.2%}", flush=True)
        assert density == pytest.approx(target, rel=limit)


def test_replay_of_a_constant_is_the_constant():
    samples = np.full(3 * 660, 1e-8)
    assert noise_record.replay_frames(samples, 3) == pytest.approx([1e-8] * 3, rel=1e-12)
    # Current in the reset period and in the last half period does not count.
    samples = np.zeros(660)
    samples[:20] = 1.0
    samples[-10:] = 1.0
    assert noise_record.replay_frames(samples, 1)[0] == 0.0
    with pytest.raises(noise_record.NoiseRecordError, match="fewer than"):
        noise_record.replay_frames(samples, 2)


# Whole program

def test_record_files_from_a_table(tmp_path, capsys):
    frequency = np.logspace(-1, math.log10(40e3), 113)
    table = write_table(tmp_path / "density.txt", frequency, white_and_flicker(frequency))
    out = tmp_path / "out"
    assert noise_record.main(["--table", str(table), "--frames", "20", "--out", str(out)]) == 0
    figures = dict(line.split(" = ") for line in (out / noise_record.EXPECTATION_FILE).read_text().splitlines())
    assert int(figures["frames"]) == 20
    assert int(figures["samples"]) == 22 * 660
    assert float(figures["step_ns"]) == 1250
    assert float(figures["lpf_fraction"]) == noise_record.LPF_FRACTION
    assert float(figures["expected_rms_a"]) == pytest.approx(
        noise_record.expected_rms(frequency, white_and_flicker(frequency)), rel=1e-9)
    samples = np.loadtxt(out / noise_record.SAMPLES_FILE)
    assert samples.size == 22 * 660
    replay = np.std(noise_record.replay_frames(samples, 20), ddof=1)
    assert float(figures["replay_rms_a"]) == pytest.approx(replay, rel=1e-8)
    assert "expected_pa = " in capsys.readouterr().out


def test_density_of_a_noise_run_is_the_estimates(tmp_path, capsys):
    folder = tmp_path / "noise"
    shutil.copytree(NOISE_CASE, folder)
    assert noise_figure.main(["--folder", str(folder)]) == 0
    (folder / "post.log").write_text(capsys.readouterr().out)
    frequency, density, estimate = noise_record.run_density(folder)
    assert noise_figure.frame_current_noise(frequency, density, np.ones_like(density)) == pytest.approx(
        estimate, rel=2e-3)
    # The chopped source is held at its 40 kHz density, flat below it.
    band = frequency <= noise_figure.CHOP_HZ
    assert np.ptp(density[band]) / density[band].mean() < 0.05
    path = tmp_path / "density.txt"
    points = noise_record.write_density(path, frequency, density, str(folder))
    table_frequency, table_density = noise_record.read_density(path)
    assert points == band.sum() == table_frequency.size
    assert table_frequency[-1] <= noise_figure.CHOP_HZ


def test_noise_run_whose_estimate_differs_fails(tmp_path, capsys):
    folder = tmp_path / "noise"
    shutil.copytree(NOISE_CASE, folder)
    assert noise_figure.main(["--folder", str(folder)]) == 0
    text = capsys.readouterr().out
    circuit = float(text.split("circuit_pa = ")[1].split()[0])
    (folder / "post.log").write_text(text.replace(f"circuit_pa = {circuit:.4g}", f"circuit_pa = {circuit * 1.1:.4g}"))
    assert noise_record.main([str(folder), "--frames", "20", "--out", str(tmp_path / "out")]) == 1
    assert "the estimate printed" in capsys.readouterr().err
