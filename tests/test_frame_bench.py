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


def test_static_trim_puts_the_msb_on_b5():
    sources = frame_bench.static_trim(0b100001, 1.2)
    assert sources[0].endswith(" 1.2") and sources[5].endswith(" 1.2")
    assert sources[1].endswith(" 0") and sources[4].endswith(" 0")


def test_swept_trim_steps_the_lsb_every_code():
    sources = frame_bench.swept_trim(1.2)
    # One point at the new level for each change of the bit.
    assert sources[0].count(" 1.2") == 63
    assert sources[5].count(" 1.2") == 1
    assert "0.00025 0" in sources[5] and "0.000250005 1.2" in sources[5]


def sweep_text(biases):
    return "".join(f"search {code} {bias}\n" for code, bias in enumerate(biases))


def test_sweep_picks_the_least_bias_on_either_side():
    biases = [(code - 40.3) * 90e-6 for code in range(64)]
    assert frame_bench.read_sweep(sweep_text(biases))[0] == 40
    biases = [(code - 40.7) * 90e-6 for code in range(64)]
    assert frame_bench.read_sweep(sweep_text(biases))[0] == 41


def test_sweep_with_a_missing_code_fails():
    biases = [(code - 40.3) * 90e-6 for code in range(64)]
    text = sweep_text(biases).replace("search 17 ", "search 71 ")
    with pytest.raises(frame_bench.FrameError):
        frame_bench.read_sweep(text)


def test_sweep_with_a_garbled_value_fails():
    biases = [(code - 40.3) * 90e-6 for code in range(64)]
    text = sweep_text(biases).replace("search 17 ", "search 17 x")
    with pytest.raises(frame_bench.FrameError):
        frame_bench.read_sweep(text)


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


def test_step_limit_replaces_only_the_tran_limit():
    text = "* title\ntran 20n 870u 0 100n\nmeas tran x avg v(out) from=1u to=2u\n"
    changed = frame_bench.with_step_limit(text, "90n")
    assert "tran 20n 870u 0 90n\n" in changed
    assert "from=1u to=2u" in changed


def test_deck_without_a_tran_limit_fails():
    with pytest.raises(frame_bench.FrameError):
        frame_bench.with_step_limit("* title\ntran 20n 870u\n", "90n")
