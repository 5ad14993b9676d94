import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ladder import characterise, model
from ladder.linearity import analyse, transfer_errors
from ladder.ngspice import run_ngspice
from ladder.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LSB = 1.2 / 1024
TOP = 1.2 * 150e3 / (150e3 + 100)
CODES = np.arange(1024)


def tap(k, top=TOP):
    return top * (0.125 + k) / 32.125


def ideal_levels(top=TOP):
    return top * (0.125 + CODES / 32) / 32.125


def ideal():
    return model.ideal_parameters(knee=0.0)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "ladder.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "ladder.va"), "-o", str(path)],
                   check=True, capture_output=True)
    return str(path)


@pytest.fixture
def run(osdi, tmp_path):
    def run(*params_list):
        return model.run_model(params_list, tmp_path, osdi)
    return run


# known answers

def test_ideal_parameters_give_the_ideal_staircase_with_the_source_drop(run):
    heavy = ideal()
    heavy.update(rsource=1000.0, rstring=50e3)
    levels = run(ideal(), heavy)
    assert levels.shape == (2, 1024)
    assert np.max(np.abs(levels[0] - ideal_levels())) < 1e-12
    assert np.max(np.abs(levels[1] - ideal_levels(1.2 * 50e3 / 51e3))) < 1e-12
    assert levels[0, 0] == pytest.approx(4.666150e-3, abs=1e-9)
    assert levels[0, 1023] == pytest.approx(1.1980340, abs=1e-7)


def test_code_voltage_is_rounded_and_clamped(osdi, tmp_path):
    deck = model.model_deck([ideal()], osdi).replace("dc vcode 0 1023 1", "dc vcode -3.4 1026.6 1")
    run_ngspice(str(tmp_path), "rounding", deck)
    vectors = model.read_raw(tmp_path / model.RAW)
    codes = np.clip(np.rint(vectors["v(code)"]), 0, 1023).astype(int)
    assert vectors["v(code)"][[0, 4, 5]] == pytest.approx([-3.4, 0.6, 1.6])
    assert codes[0] == 0 and codes[4] == 1 and codes[-1] == 1023
    assert np.max(np.abs(vectors["v(out0)"] - ideal_levels()[codes])) < 1e-12


# delta of the output at a code, as a share of the buffer's offset
A_SHARES = {0: 1, 16: 0.5, 31: 1 / 32, 32: 0, 48: 0.5, 63: 31 / 32, 64: 1, 992: 0, 1023: 31 / 32}
B_SHARES = {code: 1 - share for code, share in A_SHARES.items()}


@pytest.mark.parametrize("buffer, shares", [("a", A_SHARES), ("b", B_SHARES)])
def test_coarse_offset_moves_only_its_own_segment_ends(run, buffer, shares):
    params = ideal()
    params["buffers"][buffer]["offset"] = 2e-3
    (levels,) = run(params)
    for code, share in shares.items():
        assert levels[code] - ideal_levels()[code] == pytest.approx(2e-3 * share, abs=1e-12), code


def test_output_gain_scales_every_code(run):
    params = ideal()
    params["buffers"]["o"]["gain"] = -0.01
    (levels,) = run(params)
    assert np.max(np.abs(levels - 0.99 * ideal_levels())) < 1e-12


def test_gain_of_buffer_b_moves_the_odd_taps(run):
    params = ideal()
    params["buffers"]["b"]["gain"] = 0.02
    (levels,) = run(params)
    assert levels[0] == pytest.approx(tap(0), abs=1e-12)
    assert levels[32] == pytest.approx(1.02 * tap(1), abs=1e-12)
    assert levels[31] == pytest.approx(tap(0) + (1.02 * tap(1) - tap(0)) * 31 / 32, abs=1e-12)
    assert levels[64] == pytest.approx(tap(2), abs=1e-12)


def test_fine_code_is_reversed_on_odd_segments(run):
    params = ideal()
    params["taps2"][1] = 0.04
    (levels,) = run(params)
    assert levels[1] == pytest.approx(tap(0) + 0.04 * (tap(1) - tap(0)), abs=1e-12)
    assert levels[31] == pytest.approx(tap(0) + 31 / 32 * (tap(1) - tap(0)), abs=1e-12)
    assert levels[32] == pytest.approx(tap(1), abs=1e-12)
    assert levels[33] == pytest.approx(tap(2) + 31 / 32 * (tap(1) - tap(2)), abs=1e-12)
    assert levels[63] == pytest.approx(tap(2) + 0.04 * (tap(1) - tap(2)), abs=1e-12)


def test_equal_fine_fractions_miss_a_code_in_both_parities(run):
    params = ideal()
    params["taps2"][5] = params["taps2"][4]
    model.check_parameters(params)
    (levels,) = run(params)
    dnl, _ = transfer_errors(levels)
    missing = set((np.flatnonzero(dnl < -0.99) + 1).tolist())
    expected = {32 * c + 5 for c in range(0, 32, 2)} | {32 * c + 28 for c in range(1, 32, 2)}
    assert missing == expected
    assert dnl[4] == pytest.approx(-1, abs=1e-9)
    assert dnl[32 + 27] == pytest.approx(-1, abs=1e-9)
    figures = analyse(levels, 1.2)
    assert figures["dnl_min_lsb"] == pytest.approx(-1, abs=1e-9)


def test_knee_alone_keeps_code_zero_above_ground_under_a_large_negative_offset(run):
    floored, clipped = ideal(), ideal()
    for params, knee in ((floored, 1e-3), (clipped, 0.0)):
        params["buffers"]["a"].update(offset=-0.1, knee=knee)
    levels = run(floored, clipped)
    lin = tap(0) - 0.1
    assert levels[0, 0] == pytest.approx(0.5 * (lin + math.sqrt(lin * lin + 4e-6)), abs=1e-12)
    assert levels[0, 0] == pytest.approx(1e-6 / 0.0953339, rel=1e-3)
    assert levels[1, 0] == pytest.approx(0.0, abs=1e-15)
    assert levels[1, 32] == pytest.approx(tap(1), abs=1e-12)


FLOOR = {"floor": 80e-6, "knee": 50e-6, "tail": 18e-6, "tail_width": 20e-3}


def test_floor_solves_its_equation_and_tends_to_its_level(run):
    offsets = [-0.1, -8e-3, -4.6e-3, -4.5e-3, 0.0, 5e-3]
    params_list = []
    for offset in offsets:
        params = ideal()
        params["buffers"]["o"].update(offset=offset, **FLOOR)
        params_list.append(params)
    levels = run(*params_list)[:, 0]
    lin = tap(0) + np.array(offsets)
    assert characterise.linear_part(levels, **FLOOR) == pytest.approx(lin, abs=1e-10)
    assert levels[0] == pytest.approx(80e-6, abs=0.03e-6)
    assert np.all(np.diff(levels) > 0)


def test_model_follower_matches_the_fit_s_own(run):
    floored = ideal()
    for name in model.BUFFERS:
        floored["buffers"][name].update(FLOOR)
    plain, levels = run(ideal(), floored)
    for code, tap_level in ((0, tap(0)), (32, tap(1))):
        expected = characterise.follower(characterise.follower(tap_level, **FLOOR), **FLOOR)
        assert levels[code] == pytest.approx(float(expected), abs=1e-12)
    assert np.max(np.abs(levels[64:] - plain[64:])) < 10e-6


def test_tail_above_the_knee_is_refused():
    params = ideal()
    params["buffers"]["b"].update(FLOOR, tail=60e-6)
    with pytest.raises(MeasurementError, match="tail above its knee"):
        model.check_parameters(params)
    params["buffers"]["b"].update(FLOOR, tail=-1e-6)
    with pytest.raises(MeasurementError, match="negative tail"):
        model.check_parameters(params)


# code 0 against the transistors of the short model bench's samples (python3 -m ladder.floor)
FLOOR_CASE = json.loads((CASES / "model_floor.json").read_text())
FLOOR_TOLERANCE = 20e-6


def code_zero(run, channel, entry):
    """The model's code 0 and the transistors' at each offset sum from 0 down to -8 mV."""
    sums = np.array(entry["offset_sum"])
    chosen = (sums <= 1e-9) & (sums >= -8e-3 - 1e-9)
    params_list = []
    for offset_sum in sums[chosen]:
        params = copy.deepcopy(channel)
        buffer = params["buffers"]["o"]
        buffer["offset"] += (1 + buffer["gain"]) * offset_sum
        params_list.append(params)
    return run(*params_list)[:, 0], np.array(entry["output_o"])[chosen]


def old_shape(entry):
    """The entry's channel with the old follower, its knee fitted from the zero-input output alone."""
    channel = copy.deepcopy(entry["channel"])
    for name, buffer in channel["buffers"].items():
        zero = entry["zero_input_outputs"][name]
        buffer.update(floor=0.0, knee=math.sqrt(zero * (zero - buffer["offset"])), tail=0.0, tail_width=0.0)
    return channel


@pytest.mark.parametrize("entry", FLOOR_CASE["entries"], ids=lambda entry: f"{entry['corner']}_{entry['sample']}")
def test_code_zero_follows_the_transistors_down_to_a_sum_of_minus_8_mv(run, entry):
    levels, transistors = code_zero(run, entry["channel"], entry)
    assert transistors.size >= 80
    assert np.max(np.abs(levels - transistors)) < FLOOR_TOLERANCE


@pytest.mark.parametrize("entry", FLOOR_CASE["entries"], ids=lambda entry: f"{entry['corner']}_{entry['sample']}")
def test_old_follower_misses_the_transistors_at_code_zero(run, entry):
    levels, transistors = code_zero(run, old_shape(entry), entry)
    assert np.max(np.abs(levels - transistors)) > 2 * FLOOR_TOLERANCE


def test_floor_case_covers_typical_and_slow_corners():
    assert "generated" in FLOOR_CASE
    assert {"tt", "ss_cold", "ss_hot"} <= {entry["corner"] for entry in FLOOR_CASE["entries"]}
    for entry in FLOOR_CASE["entries"]:
        model.check_parameters(entry["channel"])


def test_instances_in_one_deck_keep_their_own_parameters(run):
    up, down = ideal(), ideal()
    up["buffers"]["o"]["offset"] = 1e-3
    down["buffers"]["o"]["offset"] = -2e-3
    for order in ((up, down), (down, up)):
        levels = run(*order, ideal())
        for row, params in enumerate(order):
            shift = params["buffers"]["o"]["offset"]
            assert np.max(np.abs(levels[row] - ideal_levels() - shift)) < 1e-12
        assert np.max(np.abs(levels[2] - ideal_levels())) < 1e-12


# parameters and cards

def test_model_card_carries_every_value_exactly():
    params = ideal()
    params["taps1"][7] = 0.2222222222222222
    card = model.model_card("channel0", params)
    lines = card.splitlines()
    assert lines[0] == ".model channel0 ladder_model"
    assert all(line.startswith("+ ") for line in lines[1:])
    values = dict(word.split("=") for line in lines[1:] for word in line[2:].split())
    assert len(values) == 3 + 32 + 31 + 18
    assert float(values["t7"]) == params["taps1"][7]
    assert "t32" not in values and "f0" not in values and "f32" not in values
    assert float(values["floor_o"]) == 0.0


@pytest.mark.parametrize("case, message", [
    ("model_no_rstring.json", "rstring"),
    ("model_short_table.json", "taps2"),
    ("model_open_end.json", "taps1"),
    ("model_text_gain.json", "gain"),
])
def test_garbled_parameter_files_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        model.load_parameters(CASES / case)


def test_missing_and_garbled_parameters_fail(run):
    broken = ideal()
    del broken["buffers"]["o"]["floor"]
    with pytest.raises(MeasurementError, match="floor"):
        run(ideal(), broken)
    for key, index, value in (("taps1", 3, math.nan), ("taps2", 0, 0.01), ("taps2", 32, 0.98)):
        params = ideal()
        params[key][index] = value
        with pytest.raises(MeasurementError, match=key):
            model.check_parameters(params)


def test_relative_run_folder_works(osdi, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (levels,) = model.run_model([ideal()], "relative", osdi)
    assert np.max(np.abs(levels - ideal_levels())) < 1e-12


def test_missing_osdi_fails(tmp_path):
    with pytest.raises(MeasurementError, match="does not exist"):
        model.run_model([ideal()], tmp_path, str(tmp_path / "nothing.osdi"))


def test_truncated_or_short_raw_file_fails(run, tmp_path):
    run(ideal(), ideal())
    raw = tmp_path / model.RAW
    data = raw.read_bytes()
    vectors = model.read_raw(raw)
    with pytest.raises(MeasurementError, match="instance 2"):
        model.model_levels(vectors, 3)
    raw.write_bytes(data[:-8])
    with pytest.raises(MeasurementError, match="bytes"):
        model.read_raw(raw)
    raw.write_bytes(data.replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(MeasurementError, match="binary"):
        model.read_raw(raw)


# command

def test_command_prints_the_ideal_figures(osdi, tmp_path):
    result = subprocess.run([sys.executable, "-m", "ladder.model", str(CASES / "model_ideal.json"),
                             "--out", str(tmp_path), "--osdi", osdi],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert figures["dnl_min_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_abs_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["zero_error_lsb"] == pytest.approx(tap(0) / LSB, abs=1e-5)
    assert figures["fullscale_error_lsb"] == pytest.approx((ideal_levels()[1023] - 1023 * LSB) / LSB, abs=1e-5)


def test_command_fails_on_a_garbled_file(osdi, tmp_path):
    path = tmp_path / "params.json"
    params = json.loads((CASES / "model_ideal.json").read_text())
    broken = copy.deepcopy(params)
    broken["taps1"] = broken["taps1"][1:]
    path.write_text(json.dumps(broken))
    result = subprocess.run([sys.executable, "-m", "ladder.model", str(path), "--out", str(tmp_path),
                             "--osdi", osdi], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "taps1" in result.stderr
