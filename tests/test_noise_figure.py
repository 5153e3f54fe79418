"""Tests of the frame noise script."""

import math

import numpy as np
import pytest

from scripts import noise_figure

KT = noise_figure.BOLTZMANN * 300.15
R_DET = 16.7e3


def write_pairs(path, frequency, *columns):
    rows = []
    for values in zip(frequency, *columns):
        row = []
        for value in values[1:]:
            row += [values[0], value]
        rows.append(row)
    np.savetxt(path, np.array(rows))


def integrator_transfer(frequency, cint=14e-12):
    return 1.0 / (2 * math.pi * frequency * cint)


def detector_case(folder, scale=1.0):
    frequency = np.logspace(-1, 7, 161)
    transfer = integrator_transfer(frequency)
    density = scale * math.sqrt(4 * KT / R_DET) * transfer
    write_pairs(folder / "channel_noise.txt", frequency, density)
    write_pairs(folder / "channel_transfer.txt", frequency, transfer)
    write_pairs(folder / "buffer_noise.txt", frequency, 12e-9 * np.sqrt(1 + 1000 / frequency))
    write_pairs(folder / "operating_point.txt", [1, 2], [0.2e-3, 0.2e-3], [0, 0])
    return frequency, density, transfer


def test_detector_noise_alone_gives_its_own_frame_noise(tmp_path):
    frequency, density, transfer = detector_case(tmp_path)
    result = noise_figure.frame_current_noise(frequency, density, transfer)
    expected = math.sqrt(4 * KT / R_DET) / math.sqrt(2 * 800e-6)
    assert expected == pytest.approx(24.9e-12, rel=0.01)
    assert result == pytest.approx(expected, rel=0.02)


def test_doubled_density_doubles_the_figure(tmp_path):
    frequency, density, transfer = detector_case(tmp_path)
    single = noise_figure.frame_current_noise(frequency, density, transfer)
    double = noise_figure.frame_current_noise(frequency, 2 * density, transfer)
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_longer_frame_averages_white_noise_down(tmp_path):
    frequency, density, transfer = detector_case(tmp_path)
    short = noise_figure.frame_current_noise(frequency, density, transfer, frame_s=800e-6)
    long = noise_figure.frame_current_noise(frequency, density, transfer, frame_s=3200e-6)
    assert long == pytest.approx(short / 2, rel=0.02)


def test_flicker_noise_is_weighted_by_the_frame(tmp_path):
    frequency = np.logspace(-1, 7, 161)
    transfer = integrator_transfer(frequency)
    corner = 1e3
    white = math.sqrt(4 * KT / R_DET)
    density = white * np.sqrt(1 + corner / frequency) * transfer
    white_only = noise_figure.frame_current_noise(frequency, white * transfer, transfer)
    with_flicker = noise_figure.frame_current_noise(frequency, density, transfer)
    assert with_flicker > 1.3 * white_only


def test_main_prints_figures(tmp_path, capsys):
    detector_case(tmp_path)
    assert noise_figure.main(["--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    assert float(figures["circuit_pa"]) == pytest.approx(24.9, rel=0.02)
    assert float(figures["input_pa"]) > float(figures["circuit_pa"])
    assert float(figures["buffer_1hz_nv"]) == pytest.approx(12 * math.sqrt(1001), rel=0.01)
    assert float(figures["buffer_100hz_nv"]) == pytest.approx(12 * math.sqrt(11), rel=0.01)


def test_ktc_term_matches_its_formula():
    result = noise_figure.sampled_ktc_current(27, 14e-12, 17e-12, 0.82, 11e-12)
    kt = noise_figure.BOLTZMANN * 300.15
    clamp = math.sqrt(kt / 17e-12) / 0.82
    low_pass = math.sqrt(2 * kt / 11e-12)
    assert result == pytest.approx(math.hypot(clamp, low_pass) * 14e-12 / 800e-6, rel=1e-9)
    assert result < 1e-12


def test_missing_input_fails(tmp_path):
    detector_case(tmp_path)
    (tmp_path / "channel_transfer.txt").unlink()
    assert noise_figure.main(["--folder", str(tmp_path)]) == 1


def test_garbled_input_fails(tmp_path):
    detector_case(tmp_path)
    (tmp_path / "channel_noise.txt").write_text("frequency density\n1 two\n")
    assert noise_figure.main(["--folder", str(tmp_path)]) == 1


def test_railed_operating_point_fails(tmp_path):
    detector_case(tmp_path)
    write_pairs(tmp_path / "operating_point.txt", [1, 2], [0.2e-3, 0.2e-3], [1, 1])
    assert noise_figure.main(["--folder", str(tmp_path)]) == 1


def test_det_away_from_vref_fails(tmp_path):
    detector_case(tmp_path)
    write_pairs(tmp_path / "operating_point.txt", [1, 2], [6e-3, 6e-3], [0, 0])
    assert noise_figure.main(["--folder", str(tmp_path)]) == 1


def test_negative_det_error_fails_too(tmp_path):
    detector_case(tmp_path)
    write_pairs(tmp_path / "operating_point.txt", [1, 2], [-6e-3, -6e-3], [0, 0])
    assert noise_figure.main(["--folder", str(tmp_path)]) == 1
