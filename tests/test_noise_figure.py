"""Tests of the frame noise estimate."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from scripts import noise_figure

CASES = Path(__file__).resolve().parent / "cases" / "noise"
KT_300 = noise_figure.BOLTZMANN * 300.0
R_DET = 16.7e3
FRAME_S = 800e-6


def case(tmp_path, name):
    """Copy a case folder so that a test can replace one of its files."""
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def figures(output):
    return {key: float(value) for key, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def read_case(name):
    folder = CASES / name
    frequency, columns = noise_figure.read_contributions(folder / "channel_contributions.txt")
    _, devices = noise_figure.group_devices(columns)
    _, (transfer,) = noise_figure.read_columns(folder / "channel_transfer.txt", 1)
    return frequency, devices, transfer


def direct_frame_noise(input_psd, low=0.1, high=1e7, points=2_000_001):
    """Integrate an input PSD function against the exact sinc^2 on a dense log grid."""
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    argument = np.pi * frequency * FRAME_S
    weight = (np.sin(argument) / argument) ** 2
    return math.sqrt(np.trapezoid(input_psd(frequency) * weight, frequency))


def test_chopped_source_gives_its_40khz_density_over_the_frame():
    frequency, devices, transfer = read_case("chopped_flicker")
    chopped = {"xs.xamp.xm1.nsg13_hv_pmos"}
    result = noise_figure.frame_estimate(frequency, devices, transfer, chopped)
    white = 4.5e-9 / R_DET / math.sqrt(2 * FRAME_S)
    assert white == pytest.approx(6.7e-12, rel=0.01)
    assert result["chopped"] == pytest.approx(6.7e-12, rel=0.02)
    assert result["unchopped"] < 1e-15
    assert result["circuit"] == pytest.approx(result["chopped"], rel=1e-6)


def test_unchopped_source_keeps_its_spectrum():
    frequency, devices, transfer = read_case("chopped_flicker")
    result = noise_figure.frame_estimate(frequency, devices, transfer, set())
    expected = direct_frame_noise(lambda f: (4.5e-9 / R_DET) ** 2 * 40e3 / f)
    assert result["unchopped"] == pytest.approx(expected, rel=0.02)
    assert result["chopped"] < 1e-15
    assert result["unchopped"] > 20 * 6.7e-12


def test_detector_thermal_noise_gives_24_9_pa():
    frequency, devices, transfer = read_case("detector_thermal")
    expected = math.sqrt(4 * KT_300 / R_DET) / math.sqrt(2 * FRAME_S)
    assert expected == pytest.approx(24.9e-12, rel=0.005)
    for chopped in (set(), {"xs.xamp.xm1.nsg13_hv_pmos"}):
        result = noise_figure.frame_estimate(frequency, devices, transfer, chopped)
        assert result["circuit"] == pytest.approx(expected, rel=0.02)
        assert result["devices"]["xs.xdet.nr1"] == pytest.approx(expected, rel=0.02)


def test_chopping_leaves_thermal_and_gate_sources_alone():
    frequency = np.array([400.0, 4e3, 40e3, 400e3])
    sources = {"flicker": np.full(4, 4.0), "idid": np.full(4, 1.0), "igig": np.full(4, 0.5)}
    chopped = noise_figure.device_power(frequency, sources, chopped=True)
    still = noise_figure.device_power(frequency, sources, chopped=False)
    np.testing.assert_allclose(chopped, [1.54, 1.9, 5.5, 5.5])
    np.testing.assert_allclose(still, [5.5, 5.5, 5.5, 5.5])


def test_chopped_flicker_weight_is_f_over_40khz_below_40khz():
    weight = noise_figure.chopped_flicker_weight(np.array([1.0, 4e3, 40e3, 1e6]))
    np.testing.assert_allclose(weight, [2.5e-5, 0.1, 1.0, 1.0])


def test_resistor_sources_with_spaces_group_under_their_device():
    _, devices, _ = read_case("detector_thermal")
    assert sorted(devices) == ["xs.xamp.xm1.nsg13_hv_pmos", "xs.xdet.nr1"]
    assert sorted(devices["xs.xdet.nr1"]) == ["body 1/f noise", "body thermal noise"]
    assert sorted(devices["xs.xamp.xm1.nsg13_hv_pmos"]) == ["flicker", "idid"]


def test_flicker_listed_twice_adds_both_powers():
    columns = [
        ("onoise_n.xs.xm.nmos", np.array([5.0, 5.0])),
        ("onoise_n.xs.xm.nmos_flicker", np.array([3.0, 0.0])),
        ("onoise_n.xs.xm.nmos_flicker", np.array([0.0, 3.0])),
        ("onoise_n.xs.xm.nmos_idid", np.array([4.0, 4.0])),
        ("onoise_spectrum", np.array([5.0, 5.0])),
    ]
    _, devices = noise_figure.group_devices(columns)
    np.testing.assert_allclose(devices["xs.xm.nmos"]["flicker"], [9.0, 9.0])


def test_largest_contributors_in_both_orders():
    assert noise_figure.largest({"a": 1.0, "b": 2.0}, 1) == [("b", 2.0)]
    assert noise_figure.largest({"a": 2.0, "b": 1.0}, 1) == [("a", 2.0)]
    assert [path for path, _ in noise_figure.largest({"a": 1.0, "b": 3.0, "c": 2.0})] == ["b", "c", "a"]


def test_longer_frame_averages_white_noise_down():
    frequency, devices, transfer = read_case("detector_thermal")
    density = np.sqrt(devices["xs.xdet.nr1"]["body thermal noise"])
    short = noise_figure.frame_current_noise(frequency, density, transfer, frame_s=800e-6)
    long = noise_figure.frame_current_noise(frequency, density, transfer, frame_s=3200e-6)
    assert long == pytest.approx(short / 2, rel=0.02)


def test_main_prints_the_chopped_case(capsys):
    assert noise_figure.main(["--folder", str(CASES / "chopped_flicker")]) == 0
    output = capsys.readouterr().out
    values = figures(output)
    assert "estimate from .noise with the choppers standing still" in output
    assert "chopped xs.xamp.xm1 as xs.xamp.xm1.nsg13_hv_pmos" in output
    assert values["chopped_pa"] == pytest.approx(6.7, rel=0.02)
    assert values["unchopped_pa"] < 1e-3
    assert values["input_pa"] == pytest.approx(math.hypot(values["circuit_pa"], values["ktc_pa"]), rel=1e-3)
    assert values["buffer_1hz_nv"] == pytest.approx(12 * math.sqrt(1001), rel=0.01)
    assert values["buffer_1khz_nv"] == pytest.approx(12 * math.sqrt(2), rel=0.01)


def test_main_prints_the_detector_case(capsys):
    assert noise_figure.main(["--folder", str(CASES / "detector_thermal")]) == 0
    output = capsys.readouterr().out
    values = figures(output)
    assert values["unchopped_pa"] == pytest.approx(24.9, rel=0.02)
    assert values["input_pa"] > values["circuit_pa"]
    # the detector leads the list of contributors
    contributors = [line.split()[1] for line in output.splitlines() if line.startswith("noise:   ")]
    assert contributors[0] == "xs.xdet.nr1"


def test_ktc_term_matches_its_formula():
    result = noise_figure.sampled_ktc_current(27, 14e-12, 17e-12, 0.82, 11e-12)
    kt = noise_figure.BOLTZMANN * 300.15
    clamp = math.sqrt(kt / 17e-12) / 0.82
    low_pass = math.sqrt(2 * kt / 11e-12)
    assert result == pytest.approx(math.hypot(clamp, low_pass) * 14e-12 / 800e-6, rel=1e-9)
    assert result < 1e-12


@pytest.mark.parametrize("variant", ["missing_column", "garbled_value", "short_row", "not_finite",
                                     "falling_frequency"])
def test_faulty_contributions_fail(tmp_path, variant, capsys):
    folder = case(tmp_path, "chopped_flicker")
    shutil.copy(CASES / "variants" / f"{variant}.txt", folder / "channel_contributions.txt")
    assert noise_figure.main(["--folder", str(folder)]) == 1
    assert "input_pa" not in capsys.readouterr().out


def test_chopped_device_absent_from_the_file_fails(tmp_path, capsys):
    folder = case(tmp_path, "chopped_flicker")
    shutil.copy(CASES / "variants" / "absent_chopped.txt", folder / "chopped_devices.txt")
    assert noise_figure.main(["--folder", str(folder)]) == 1
    assert "xs.xamp.xm2 has no contribution" in capsys.readouterr().err


def test_split_device_gives_the_unsplit_figure(capsys):
    assert noise_figure.main(["--folder", str(CASES / "chopped_flicker")]) == 0
    whole = capsys.readouterr().out
    assert noise_figure.main(["--folder", str(CASES / "split_fingers")]) == 0
    split = capsys.readouterr().out
    assert "chopped xs.xamp.xm1 as xs.xamp.x12.nsg13_hv_pmos, xs.xamp.x7.nsg13_hv_pmos" in split
    assert figures(split) == figures(whole)
    assert figures(split)["chopped_pa"] == pytest.approx(6.7, rel=0.02)
    # the fingers add up to one contributor under the device's name
    contributors = [line.split() for line in split.splitlines() if line.startswith("noise:   ")]
    assert contributors == [["noise:", "xs.xamp.xm1", "chopped", f"{figures(whole)['chopped_pa']:.3f}"]]


def test_fingers_are_found_with_drain_and_source_swapped():
    folder = CASES / "split_fingers"
    chopped = noise_figure.read_chopped(folder / "chopped_devices.txt")
    terminals = noise_figure.read_terminals(folder / "expanded_deck.txt")
    assert terminals["xs.xamp.x12.nsg13_hv_pmos"] == (
        "pmos", {"d": "xs.xamp.tail", "g": "xs.xamp.ga", "s": "xs.xamp.da", "b": "xs.xamp.tail"})
    assert noise_figure.select_chopped(chopped, terminals) == {
        "xs.xamp.xm1": ["xs.xamp.x12.nsg13_hv_pmos", "xs.xamp.x7.nsg13_hv_pmos"]}


def test_pieces_of_a_net_count_as_the_net(tmp_path):
    deck = (CASES / "split_fingers" / "expanded_deck.txt").read_text()
    path = tmp_path / "expanded_deck.txt"
    path.write_text(deck.replace("xs.xamp.da xs.xamp.ga xs.xamp.tail", "xs.xamp.da__2 xs.xamp.ga__1 xs.xamp.tail__7"))
    terminals = noise_figure.read_terminals(path)
    assert terminals["xs.xamp.x7.nsg13_hv_pmos"][1] == {
        "d": "xs.xamp.da", "g": "xs.xamp.ga", "s": "xs.xamp.tail", "b": "xs.xamp.tail"}


def test_one_finger_alone_gives_a_quarter_of_the_power():
    frequency, devices, transfer = read_case("split_fingers")
    result = noise_figure.frame_estimate(frequency, devices, transfer, {"xs.xamp.x7.nsg13_hv_pmos"})
    assert result["chopped"] == pytest.approx(6.7e-12 / 2, rel=0.02)
    assert result["unchopped"] > 20 * 6.7e-12


def test_device_sharing_nets_without_matching_keeps_its_spectrum(capsys):
    folder = CASES / "near_misses"
    chopped = noise_figure.read_chopped(folder / "chopped_devices.txt")
    terminals = noise_figure.read_terminals(folder / "expanded_deck.txt")
    assert noise_figure.select_chopped(chopped, terminals) == {"xs.xamp.xm1": ["xs.xamp.xm1.nsg13_hv_pmos"]}
    assert noise_figure.main(["--folder", str(folder)]) == 0
    values = figures(capsys.readouterr().out)
    expected = direct_frame_noise(lambda f: (4.5e-9 / R_DET) ** 2 * 40e3 / f)
    assert values["unchopped_pa"] == pytest.approx(expected * 1e12, rel=0.02)
    assert values["chopped_pa"] < 1e-3


@pytest.mark.parametrize("kind, other", [("pmos", "nmos"), ("nmos", "pmos")])
def test_kind_must_match(kind, other):
    nets = {"d": "a", "g": "b", "s": "c", "b": "c"}
    terminals = {"x1.m": (kind, nets), "x2.m": (other, nets)}
    assert noise_figure.select_chopped({"one": (kind, {"g": "b", "s": "c"})}, terminals) == {"one": ["x1.m"]}


def test_wanted_drain_and_source_must_both_be_on_the_channel():
    found = {"d": "da", "g": "ga", "s": "tail", "b": "tail"}
    assert noise_figure.terminals_match({"g": "ga", "d": "tail", "s": "da"}, found)
    assert noise_figure.terminals_match({"g": "ga", "s": "da"}, found)
    assert not noise_figure.terminals_match({"g": "ga", "d": "tail", "s": "tail"}, found)
    assert not noise_figure.terminals_match({"g": "gb", "s": "tail"}, found)
    assert not noise_figure.terminals_match({"g": "ga", "s": "tail", "b": "vdd"}, found)


@pytest.mark.parametrize("variant, message", [
    ("unmatched_chopped", "xs.xamp.xm5 (pmos g=xs.xamp.gc s=xs.xamp.tail) matches no MOSFET"),
    ("overlapping_chopped", "matches both xs.xamp.xm1 and xs.xamp.again"),
    ("unknown_terminal", "'q=xs.xamp.tail' is not one terminal=net"),
    ("unknown_kind", "expected a name, nmos or pmos"),
    ("gate_only", "needs its gate and a drain or source net"),
    ("instance_only", "expected a name, nmos or pmos"),
])
def test_faulty_chopped_list_fails(tmp_path, variant, message, capsys):
    folder = case(tmp_path, "chopped_flicker")
    shutil.copy(CASES / "variants" / f"{variant}.txt", folder / "chopped_devices.txt")
    assert noise_figure.main(["--folder", str(folder)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "input_pa" not in captured.out


@pytest.mark.parametrize("variant, message", [
    ("deck_cut_short", "is cut short"),
    ("deck_untitled", "is not an expanded deck"),
    ("deck_lost_net", "MOSFET n.xs.xamp.xm1.nsg13_hv_pmos has 3 nets"),
    ("deck_device_twice", "device xs.xamp.xm1.nsg13_hv_pmos appears twice"),
    ("deck_no_mosfet", "lists no MOSFET"),
])
def test_garbled_terminal_table_fails(tmp_path, variant, message, capsys):
    folder = case(tmp_path, "chopped_flicker")
    shutil.copy(CASES / "variants" / f"{variant}.txt", folder / "expanded_deck.txt")
    assert noise_figure.main(["--folder", str(folder)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "input_pa" not in captured.out


def test_name_of_a_device_of_its_own_fails():
    frequency, devices, transfer = read_case("detector_thermal")
    names = {"xs.xamp.xm1.nsg13_hv_pmos": "xs.xdet.nr1"}
    with pytest.raises(noise_figure.NoiseInputError, match="also a device of its own"):
        noise_figure.frame_estimate(frequency, devices, transfer, set(names), names=names)


def test_chopped_device_without_flicker_fails():
    _, devices, _ = read_case("detector_thermal")
    assert noise_figure.match_chopped(["xs.xdet"], devices) == {"xs.xdet": ["xs.xdet.nr1"]}
    del devices["xs.xdet.nr1"]["body 1/f noise"]
    with pytest.raises(noise_figure.NoiseInputError, match="no flicker source"):
        noise_figure.match_chopped(["xs.xdet"], devices)


@pytest.mark.parametrize("name", ["channel_contributions.txt", "channel_transfer.txt", "buffer_noise.txt",
                                  "operating_point.txt", "chopped_devices.txt", "expanded_deck.txt"])
def test_missing_input_fails(tmp_path, name):
    folder = case(tmp_path, "chopped_flicker")
    (folder / name).unlink()
    assert noise_figure.main(["--folder", str(folder)]) == 1


def test_empty_chopped_list_fails(tmp_path):
    folder = case(tmp_path, "chopped_flicker")
    (folder / "chopped_devices.txt").write_text("\n")
    assert noise_figure.main(["--folder", str(folder)]) == 1


def test_garbled_transfer_fails(tmp_path):
    folder = case(tmp_path, "chopped_flicker")
    (folder / "channel_transfer.txt").write_text("frequency transfer\n1 two\n")
    assert noise_figure.main(["--folder", str(folder)]) == 1


def test_railed_operating_point_fails(tmp_path):
    folder = case(tmp_path, "chopped_flicker")
    (folder / "operating_point.txt").write_text("1 0.2e-3 1 1\n2 0.2e-3 2 1\n")
    assert noise_figure.main(["--folder", str(folder)]) == 1


@pytest.mark.parametrize("det_error", ["6e-3", "-6e-3"])
def test_det_away_from_vref_fails(tmp_path, det_error):
    folder = case(tmp_path, "chopped_flicker")
    (folder / "operating_point.txt").write_text(f"1 {det_error} 1 0\n2 {det_error} 2 0\n")
    assert noise_figure.main(["--folder", str(folder)]) == 1
