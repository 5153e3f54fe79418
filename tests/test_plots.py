"""Tests of the datasheet plots' figures and of their input checks."""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from scripts import frame_bench, noise_figure, plot_frame, plot_loop, plot_noise

CASES = Path(__file__).resolve().parent / "cases"
FRAME_CASE = CASES / "plots" / "frame"
NOISE_CASE = CASES / "noise" / "chopped_flicker"
CURRENTS = [0.0, 5e-9, 10e-9, 15e-9, 20e-9]
FRAME_S = 800e-6


# Frame

def frame_folder(tmp_path, corners=("typical",)):
    """Copy the typical frame log under each corner's name."""
    for corner in corners:
        (tmp_path / corner).mkdir()
        shutil.copy(FRAME_CASE / "typical" / "command.log", tmp_path / corner / "command.log")
    return tmp_path


def test_straight_line_has_no_deviation():
    outputs = [1.2 + 0.0477e9 * current for current in CURRENTS]
    slope, intercept = plot_frame.fit_line(CURRENTS, outputs)
    assert slope == pytest.approx(0.0477e9)
    assert intercept == pytest.approx(1.2)
    assert plot_frame.deviation_percent(CURRENTS, outputs) == pytest.approx([0] * 5, abs=1e-9)


def test_bent_middle_point_gives_known_deviations():
    # The fit moves up by 0.002, so the middle sits 0.008 above it and the others 0.002 below.
    outputs = [0.0, 0.25, 0.51, 0.75, 1.0]
    deviation = plot_frame.deviation_percent(CURRENTS, outputs)
    assert deviation == pytest.approx([-0.2, -0.2, 0.8, -0.2, -0.2])
    assert max(abs(deviation)) == pytest.approx(frame_bench.inl_percent(CURRENTS, outputs))


def test_worst_deviation_is_the_bench_inl():
    outputs = [1.19303, 1.45714, 1.72201, 1.98720, 2.25230]
    deviation = plot_frame.deviation_percent(CURRENTS, outputs)
    assert max(abs(deviation)) == pytest.approx(frame_bench.inl_percent(CURRENTS, outputs), rel=1e-9)


def test_flat_output_fails():
    with pytest.raises(plot_frame.PlotError, match="does not move"):
        plot_frame.deviation_percent(CURRENTS, [1.0] * 5)


def test_frame_log_gives_the_bench_inl():
    currents, outputs, deviation, inl = plot_frame.read_corner(FRAME_CASE, "typical")
    assert currents == pytest.approx(CURRENTS)
    assert outputs[0] == pytest.approx(1.19939)
    assert inl == pytest.approx(0.0363, abs=1e-4)


@pytest.mark.parametrize("old, new, message", [
    ("frame: 10 nA: out 1.67562 V", "frame: 10 nA: out 1.6x562 V", "not a number"),
    ("frame: 15 nA: out 1.91421 V, ramp 0.97088 V, det_far - det -23.94 uV\n", "", "expected frames"),
    ("frame: 20 nA: out 2.15299 V", "frame: 25 nA: out 2.15299 V", "expected frames"),
    ("frame: 5 nA: out 1.43721 V", "frame: 5 nA: out nan V", "not finite"),
    ("inl_pct = 0.0363", "inl_pct = 0.0463", "differs from the bench"),
    ("\ninl_pct = 0.0363", "", "inl_pct"),
])
def test_garbled_frame_log_fails(tmp_path, old, new, message):
    folder = frame_folder(tmp_path)
    path = folder / "typical" / "command.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(plot_frame.PlotError, match=message):
        plot_frame.read_corner(folder, "typical")


def test_missing_corner_fails_the_frame_plot(tmp_path, capsys):
    folder = frame_folder(tmp_path, ("typical", "slow_cold"))
    out = tmp_path / "frame.png"
    assert plot_frame.main([str(folder), "--out", str(out)]) == 1
    assert "missing input" in capsys.readouterr().err
    assert not out.exists()


def test_frame_plot_is_written(tmp_path):
    folder = frame_folder(tmp_path, plot_frame.CORNERS)
    out = tmp_path / "frame.png"
    assert plot_frame.main([str(folder), "--out", str(out), "--run", "test case"]) == 0
    assert 0 < out.stat().st_size < 80_000


# Noise

def test_frame_weight_at_known_frequencies():
    # At 625 Hz the frame holds half a period: sinc^2 is (2/pi)^2.
    assert noise_figure.frame_weight(np.array([625.0]))[0] == pytest.approx((2 / math.pi) ** 2)
    assert noise_figure.frame_weight(np.array([1250.0]))[0] == pytest.approx(0, abs=1e-20)
    # Above 10/T the envelope's mean stands in.
    assert noise_figure.frame_weight(np.array([125e3]))[0] == pytest.approx(1 / (2 * (100 * math.pi) ** 2))


def test_split_moves_only_the_chopped_flicker():
    frequency = np.array([1e3, 20e3, 40e3, 1e6])
    flat = np.ones_like(frequency)
    devices = {
        "xs.xbuf.xm1a": {"flicker": 4 * flat, "idid": 2 * flat},
        "xs.xctia.x19": {"flicker": 3 * flat, "idid": flat},
        "xs.xdac.xmc5": {"flicker": 5 * flat},
    }
    chopped = {"xs.xbuf.xm1a", "xs.xctia.x19"}
    parts = plot_noise.split_power(frequency, devices, chopped, {"xs.xbuf.xm1a"})
    weight = np.array([1 / 40, 0.5, 1.0, 1.0])
    assert parts["buffer_flicker"] == pytest.approx(4 * weight)
    assert parts["buffer_white"] == pytest.approx(2 * flat)
    assert parts["rest"] == pytest.approx(3 * weight + 1 + 5)
    whole = sum(noise_figure.device_power(frequency, sources, path in chopped) for path, sources in devices.items())
    assert sum(parts.values()) == pytest.approx(whole)


def test_split_of_an_unchopped_buffer_device_fails():
    frequency = np.array([1.0, 2.0])
    devices = {"xs.xbuf.xm1a": {"flicker": np.ones(2)}}
    with pytest.raises(plot_noise.PlotError, match="not among the chopped"):
        plot_noise.split_power(frequency, devices, set(), {"xs.xbuf.xm1a"})


def noise_folder(tmp_path, capsys):
    """The chopped-flicker case with its pair named as a buffer device, and its estimate as post.log."""
    folder = tmp_path / "noise"
    shutil.copytree(NOISE_CASE, folder)
    rule = (folder / "chopped_devices.txt").read_text()
    (folder / "chopped_devices.txt").write_text("buffer.pair " + rule.split(" ", 1)[1])
    capsys.readouterr()
    assert noise_figure.main(["--folder", str(folder)]) == 0
    (folder / "post.log").write_text(capsys.readouterr().out)
    return folder


def test_noise_plot_splits_the_chopped_buffer(tmp_path, capsys):
    folder = noise_folder(tmp_path, capsys)
    frequency, transfer, parts = plot_noise.read_run(folder)
    assert np.all(parts["rest"] == 0)
    estimate = plot_noise.read_estimate(folder / "post.log")
    chopped = noise_figure.frame_current_noise(frequency, np.sqrt(parts["buffer_flicker"] + parts["buffer_white"]),
                                               transfer)
    assert chopped == pytest.approx(estimate["circuit_pa"], rel=2e-3)
    out = tmp_path / "noise.png"
    assert plot_noise.main([str(folder), "--out", str(out)]) == 0
    assert 0 < out.stat().st_size < 80_000


def test_noise_plot_fails_when_the_parts_miss_the_estimate(tmp_path, capsys):
    folder = noise_folder(tmp_path, capsys)
    path = folder / "post.log"
    circuit = plot_noise.read_estimate(path)["circuit_pa"]
    path.write_text(re.sub(r"^circuit_pa = .*$", f"circuit_pa = {circuit * 1.1e12:.4g}", path.read_text(),
                           flags=re.MULTILINE))
    assert plot_noise.main([str(folder), "--out", str(tmp_path / "noise.png")]) == 1
    assert "add up to" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("circuit_pa = 15.96\nktc_pa = 0.5846\n", "input_pa"),
    ("circuit_pa = 15.96\nktc_pa = 0.5846\ninput_pa = 15.9x7\n", "not a number"),
    ("circuit_pa = 15.96\nktc_pa = 0.5846\ninput_pa = 15.97\ninput_pa = 15.97\n", "found 2"),
])
def test_garbled_estimate_fails(tmp_path, text, message):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(plot_noise.PlotError, match=message):
        plot_noise.read_estimate(path)


def test_missing_noise_run_fails(tmp_path, capsys):
    assert plot_noise.main([str(tmp_path), "--out", str(tmp_path / "noise.png")]) == 1
    assert "missing input" in capsys.readouterr().err


# Buffer loop

def loop_gain(frequency, gain, poles):
    """Gain in dB and phase in degrees of a loop with real poles."""
    response = gain / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0)
    return 20 * np.log10(abs(response)), np.degrees(np.unwrap(np.angle(response)))


FREQUENCY = np.logspace(-1, 9, 401)


def test_one_pole_loop_crosses_at_gain_times_pole_with_90_degrees():
    gain_db, phase = loop_gain(FREQUENCY, 1e5, [10.0])
    ugf, margin = plot_loop.unity_gain(FREQUENCY, gain_db, phase)
    assert ugf == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.05)


def test_two_pole_loop_gives_its_margin():
    gain_db, phase = loop_gain(FREQUENCY, 1e5, [10.0, 1e6])
    ugf, margin = plot_loop.unity_gain(FREQUENCY, gain_db, phase)
    # |T| = 1 where (f/10)^2 (1 + (f/1e6)^2) = 1e10, near f^2 = 1e12 / 1.618
    exact = math.sqrt(1e12 * (math.sqrt(5) - 1) / 2)
    assert ugf == pytest.approx(exact, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(exact / 10) + math.atan(exact / 1e6)), abs=0.05)


def test_loop_that_never_crosses_fails():
    gain_db, phase = loop_gain(FREQUENCY, 0.5, [10.0])
    with pytest.raises(plot_loop.PlotError, match="never falls"):
        plot_loop.unity_gain(FREQUENCY, gain_db, phase)


def write_state(folder, state, gain=1e5, poles=(10.0, 1e6)):
    """Write a state's loop gain as the deck's wrdata does: frequency and value pairs."""
    gain_db, phase = loop_gain(FREQUENCY, gain, poles)
    rows = np.column_stack([FREQUENCY, gain_db, FREQUENCY, phase])
    np.savetxt(folder / f"loop_gain_ph{state}.txt", rows, fmt="%.10e")


def test_loop_plot_is_written(tmp_path):
    for state in (1, 2):
        write_state(tmp_path, state)
    out = tmp_path / "buffer_loop.png"
    assert plot_loop.main([str(tmp_path), "--out", str(out)]) == 0
    assert 0 < out.stat().st_size < 80_000


def test_curve_that_disagrees_with_the_deck_fails(tmp_path):
    write_state(tmp_path, 1)
    (tmp_path / "run.log").write_text("pm_ph1_deg = 51.8\nugf_ph1_mhz = 0.786\n")
    ugf, margin = plot_loop.read_state(tmp_path, 1)[3:]
    assert margin == pytest.approx(51.8, abs=0.1)
    (tmp_path / "run.log").write_text("pm_ph1_deg = 77.4\nugf_ph1_mhz = 0.786\n")
    with pytest.raises(plot_loop.PlotError, match="the deck measured"):
        plot_loop.read_state(tmp_path, 1)


def test_garbled_loop_gain_fails(tmp_path):
    write_state(tmp_path, 1)
    path = tmp_path / "loop_gain_ph1.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e+", "x+", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plot_loop.PlotError, match="unreadable"):
        plot_loop.read_state(tmp_path, 1)


def test_missing_state_fails_the_loop_plot(tmp_path, capsys):
    write_state(tmp_path, 1)
    out = tmp_path / "buffer_loop.png"
    assert plot_loop.main([str(tmp_path), "--out", str(out)]) == 1
    assert "missing input" in capsys.readouterr().err
    assert not out.exists()
