"""Tests of the frame bench's figures."""

import pytest

from scripts import frame_bench

CURRENTS = [0.0, 5e-9, 10e-9, 15e-9, 20e-9]


def test_straight_line_has_no_inl():
    outputs = [1.1 + 0.05e9 * current for current in CURRENTS]
    assert frame_bench.inl_percent(CURRENTS, outputs) == pytest.approx(0, abs=1e-9)


def test_bent_middle_point_gives_known_inl():
    outputs = [0.0, 0.25, 0.5 + 0.01, 0.75, 1.0]
    # The fit moves up by 0.002, so the middle sits 0.008 above it.
    assert frame_bench.inl_percent(CURRENTS, outputs) == pytest.approx(0.8, rel=1e-6)


def test_inl_ignores_the_sign_of_the_ramp():
    rising = [0.0, 0.25, 0.51, 0.75, 1.0]
    falling = [-value for value in rising]
    assert frame_bench.inl_percent(CURRENTS, falling) == pytest.approx(frame_bench.inl_percent(CURRENTS, rising))


def test_flat_output_fails():
    with pytest.raises(frame_bench.FrameError):
        frame_bench.inl_percent(CURRENTS, [1.0] * 5)


def test_gain_error_of_a_known_ramp():
    cint = 14e-12
    ideal = 10e-9 * 775e-6 / cint
    assert frame_bench.gain_error_percent(0.1 + 1.02 * ideal, 0.1, 10e-9, 775e-6, cint) == pytest.approx(2.0)
    assert frame_bench.gain_error_percent(0.1 + 0.98 * ideal, 0.1, 10e-9, 775e-6, cint) == pytest.approx(2.0)


def test_gain_error_catches_half_the_capacitance():
    cint = 14e-12
    ramp = 10e-9 * 775e-6 / (cint / 2)
    assert frame_bench.gain_error_percent(ramp, 0.0, 10e-9, 775e-6, cint) == pytest.approx(100.0)


def test_dark_ramp_is_subtracted_not_added():
    cint = 14e-12
    ideal = 10e-9 * 775e-6 / cint
    assert frame_bench.gain_error_percent(0.2 + ideal, 0.2, 10e-9, 775e-6, cint) == pytest.approx(0, abs=1e-9)


def test_reads_figures():
    text = "frame_out = 1.25\nframe_ramp = 0.5\n"
    assert frame_bench.read_figures(text, ["frame_out", "frame_ramp"]) == {"frame_out": 1.25, "frame_ramp": 0.5}


def test_missing_figure_fails():
    with pytest.raises(frame_bench.FrameError):
        frame_bench.read_figures("frame_out = 1.25\n", ["frame_out", "frame_ramp"])


def test_garbled_figure_fails():
    with pytest.raises(frame_bench.FrameError):
        frame_bench.read_figures("frame_out = 1.2.5\n", ["frame_out"])


def test_judged_cell_replaces_its_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* judged\n.subckt ctia det vref out\n.ends\n")
    includes = frame_bench.cell_includes(netlist)
    assert includes[0] == f".include {netlist}"
    assert not any(line.endswith("/ctia.spice") for line in includes)
    assert sum(line.endswith("/buffer.spice") for line in includes) == 1
    assert len(includes) == len(frame_bench.LEAF_CELLS)


def test_empty_netlist_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing here\n")
    with pytest.raises(frame_bench.FrameError):
        frame_bench.cell_includes(netlist)


def test_deck_parameters_follow_the_body_defaults(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ctia det vref out\n.ends\n")
    body = tmp_path / "run.sp"
    body.write_text(".param iphoto=0 dark=0.76n\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    text = frame_bench.deck("Frame run", body, {"iphoto": 2e-08})
    definitions = [line for line in text.splitlines() if line.startswith(".param") and "iphoto" in line]
    assert definitions[-1] == ".param iphoto=2e-08"


def test_spread_of_two_outputs():
    assert frame_bench.spread_percent(1.001, 1.0, 0.5) == pytest.approx(0.2)
    assert frame_bench.spread_percent(1.0, 1.001, -0.5) == pytest.approx(0.2)


def test_spread_needs_a_full_scale():
    with pytest.raises(frame_bench.FrameError):
        frame_bench.spread_percent(1.0, 1.001, 0.0)
    with pytest.raises(frame_bench.FrameError):
        frame_bench.spread_percent(float("nan"), 1.001, 0.5)
