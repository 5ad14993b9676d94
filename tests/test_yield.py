import copy
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from ladder import model, yield_sweep
from ladder.linearity import analyse
from ladder.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
TT = CASES / "characterisation_tt"
FIGURES = ("inl_abs_max_lsb", "dnl_min_lsb", "zero_error_lsb", "fullscale_error_lsb")


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "ladder.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "ladder.va"), "-o", str(path)],
                   check=True, capture_output=True)
    return str(path)


def record(**spreads):
    result = yield_sweep.load_characterisation(TT)
    result["spreads"].update(spreads)
    return result


class FixedNormal:
    """Stands in for a generator, handing out the given draws in order."""

    def __init__(self, *draws):
        self.draws = [np.asarray(draw, dtype=float) for draw in draws]

    def standard_normal(self, count):
        draw = self.draws.pop(0)
        assert draw.shape == (count,)
        return draw


# drawing

def test_zero_sigma_gives_equal_units_whatever_the_characterised_tables():
    tt = record(string1_unit_sigma=0.0, string2_unit_sigma=0.0, offset_sigma_v=0.0)
    tt["channel"]["taps1"][5] += 0.01
    tt["channel"]["taps2"][7] -= 0.02
    drawn = yield_sweep.draw_channel(tt["channel"], tt["spreads"], yield_sweep.corner_rng("tt", 3))
    ideal1 = (0.125 + np.arange(33)) / 32.125
    ideal1[-1] = 1.0
    assert np.allclose(drawn["taps1"], ideal1, rtol=0, atol=1e-15)
    assert np.allclose(drawn["taps2"], np.arange(33) / 32, rtol=0, atol=1e-15)
    assert drawn["rstring"] == pytest.approx(tt["channel"]["rstring"], rel=1e-15)
    assert [drawn["buffers"][name]["offset"] for name in "abo"] == [1e-4] * 3
    assert [drawn["buffers"][name]["gain"] for name in "abo"] == [-3e-4, -2e-4, -4e-4]
    model.check_parameters(drawn)


def test_records_of_one_corner_pool_their_spreads():
    first = record(string1_unit_sigma=0.003, string1_units=100, offset_mean_v=1e-3, offset_sigma_v=4e-4,
                   buffers=64)
    second = record(string1_unit_sigma=0.001, string1_units=300, offset_mean_v=-1e-3, offset_sigma_v=2e-4,
                    buffers=192)
    other = record()
    other["corner"] = "ff_hot"
    pooled = yield_sweep.pool([first, other, second])
    assert [entry["corner"] for entry in pooled] == ["tt", "ff_hot"]
    spreads = pooled[0]["spreads"]
    assert spreads["string1_unit_sigma"] == pytest.approx(np.sqrt((100 * 9e-6 + 300 * 1e-6) / 400), rel=1e-12)
    assert spreads["string1_units"] == 400
    assert spreads["offset_sigma_v"] == pytest.approx(np.sqrt((64 * 16e-8 + 192 * 4e-8) / 256), rel=1e-12)
    assert spreads["offset_mean_v"] == pytest.approx(-0.5e-3, rel=1e-12)
    assert pooled[0]["records"] == 2 and pooled[1]["records"] == 1


def test_one_unit_drawn_high_moves_the_taps_above_it_and_the_string_total():
    tt = record(string1_unit_sigma=0.01, string2_unit_sigma=0.02, offset_mean_v=1e-3, offset_sigma_v=5e-4)
    first, second = np.zeros(32), np.zeros(32)
    first[0], second[31] = 1.0, -1.0
    drawn = yield_sweep.draw_channel(tt["channel"], tt["spreads"],
                                     FixedNormal(first, np.ones(8), second, [1.0, -1.0, 2.0]))
    unit = 1 / 32.125
    foot = 0.125 * unit * 1.01
    total = foot + 32 * unit + 0.01 * unit
    assert drawn["rstring"] == pytest.approx(150e3 * total, rel=1e-12)
    assert drawn["taps1"][0] == pytest.approx(foot / total, rel=1e-12)
    assert drawn["taps1"][1] == pytest.approx((foot + 1.01 * unit) / total, rel=1e-12)
    assert drawn["taps1"][20] == pytest.approx((foot + 20 * unit + 0.01 * unit) / total, rel=1e-12)
    assert drawn["taps2"][31] == pytest.approx(31 / 31.98, rel=1e-12)
    assert drawn["taps2"][1] == pytest.approx(1 / 31.98, rel=1e-12)
    offsets = [drawn["buffers"][name]["offset"] for name in "abo"]
    assert offsets == pytest.approx([1.5e-3, 0.5e-3, 2e-3], rel=1e-12)


def test_drawn_spreads_match_the_characterised_sigmas():
    tt = record(string1_unit_sigma=0.01, string2_unit_sigma=0.02, offset_mean_v=1e-3, offset_sigma_v=5e-4)
    units1, units2, feet, offsets = [], [], [], []
    for index in range(3000):
        drawn = yield_sweep.draw_channel(tt["channel"], tt["spreads"], yield_sweep.corner_rng("tt", index))
        scale = drawn["rstring"] / 150e3 * 32.125
        units1.append(np.diff(drawn["taps1"]) * scale)
        feet.append(drawn["taps1"][0] * scale / 0.125)
        units2.append(np.diff(drawn["taps2"]) / np.mean(np.diff(drawn["taps2"])))
        offsets.append([drawn["buffers"][name]["offset"] for name in "abo"])
    assert np.std(units1) == pytest.approx(0.01, rel=0.02)
    assert np.mean(units1) == pytest.approx(1, abs=1e-3)
    assert np.std(feet) == pytest.approx(0.01 / np.sqrt(8), rel=0.05)
    assert np.std(units2) == pytest.approx(0.02, rel=0.03)
    assert np.mean(offsets) == pytest.approx(1e-3, abs=2e-5)
    assert np.std(offsets) == pytest.approx(5e-4, rel=0.03)


# sweeps

def test_zero_sigma_sweep_repeats_the_nominal_at_every_seed(osdi, tmp_path):
    tt = record(string1_unit_sigma=0.0, string2_unit_sigma=0.0, offset_sigma_v=0.0)
    summary, arrays, _ = yield_sweep.sweep_corner(tt, 20, tmp_path / "sweep", osdi)

    # offsets come from the spreads' mean, not from the characterised channel
    nominal = copy.deepcopy(tt["channel"])
    for name in "abo":
        nominal["buffers"][name]["offset"] = 1e-4
    levels = model.run_model([nominal, tt["channel"]], tmp_path / "nominal", osdi)
    expected, characterised = (analyse(row, 1.2) for row in levels)
    for key in FIGURES:
        assert arrays[key].shape == (20,)
        assert np.max(np.abs(arrays[key] - expected[key])) < 1e-9, key
    assert abs(expected["zero_error_lsb"] - characterised["zero_error_lsb"]) > 0.1
    assert summary["yield_dnl_0p9"] == 1 and summary["yield_monotonic"] == 1
    assert summary["inl_sigma_lsb"] == pytest.approx(0, abs=1e-9)
    assert summary["nominal"]["zero_error_lsb"] == pytest.approx(characterised["zero_error_lsb"], abs=1e-9)


def test_fixed_seeds_repeat_across_runs_and_chunks(osdi, tmp_path, monkeypatch):
    tt = record()
    _, first, first_worst = yield_sweep.sweep_corner(tt, 20, tmp_path / "first", osdi)
    monkeypatch.setattr(yield_sweep, "CHUNK", 7)
    summary, chunked, chunked_worst = yield_sweep.sweep_corner(tt, 20, tmp_path / "chunked", osdi, processes=3)
    _, short, _ = yield_sweep.sweep_corner(tt, 5, tmp_path / "short", osdi)
    assert summary["ngspice_runs"] == 4 and summary["processes"] == 3
    for key in FIGURES + ("dnl_min_code", "inl_worst_code", "offset_a", "offset_b", "offset_o"):
        assert np.array_equal(first[key], chunked[key])
        assert np.array_equal(first[key][:5], short[key])

    # worst seeds kept across runs are the worst of the whole sweep
    for key, lowest in yield_sweep.TAILS.items():
        expected = yield_sweep.worst_seeds(first[key], yield_sweep.KEPT, lowest)
        assert [row["seed"] for row in chunked_worst[key]] == expected.tolist()
        assert chunked_worst[key] == first_worst[key]
    assert sorted(path.name for path in (tmp_path / "chunked" / "chunk000").iterdir()) == ["model.log"]
    assert len(set(first["inl_abs_max_lsb"].tolist())) == 20

    other = copy.deepcopy(tt)
    other["corner"] = "ss_cold"
    _, moved, _ = yield_sweep.sweep_corner(other, 5, tmp_path / "other", osdi)
    assert not np.array_equal(moved["inl_abs_max_lsb"], short["inl_abs_max_lsb"])


def test_a_failed_run_stops_the_sweep_without_the_queued_runs(tmp_path, monkeypatch):
    calls = []

    def run_model(params_list, folder, osdi=None):
        calls.append(folder)
        if len(calls) == 3:
            raise MeasurementError("ngspice reported 'no convergence'")
        if len(calls) > 3:
            time.sleep(0.01)
        os.makedirs(folder)
        for name in ("model.raw", "model.sp"):
            open(os.path.join(folder, name), "w").close()
        return np.tile(np.arange(1024) * 1.2 / 1024, (len(params_list), 1))

    monkeypatch.setattr(yield_sweep, "run_model", run_model)
    monkeypatch.setattr(yield_sweep, "CHUNK", 2)
    with pytest.raises(MeasurementError, match="no convergence"):
        yield_sweep.run_chunks(record(), 200, tmp_path, processes=1)

    # the worker may start a run or two more before the failure reaches the sweep, but not the other 97
    assert 3 <= len(calls) < 10


def test_huge_offset_sigma_loses_yield(osdi, tmp_path):
    summary, arrays, worst = yield_sweep.sweep_corner(record(offset_sigma_v=0.03), 40, tmp_path, osdi)
    assert 0 < summary["yield_dnl_0p9"] < 1
    assert summary["yield_monotonic"] >= summary["yield_dnl_0p9"]
    assert summary["failures_dnl_0p9"] == round(40 * (1 - summary["yield_dnl_0p9"]))
    assert summary["failures_dnl_0p9"] == np.sum(arrays["dnl_min_lsb"] <= -0.9)
    assert summary["dnl_worst_lsb"] == np.min(arrays["dnl_min_lsb"])
    assert summary["dnl_worst_seed"] == int(np.argmin(arrays["dnl_min_lsb"]))
    low, high = summary["zero_error_range_lsb"]
    assert low == np.min(arrays["zero_error_lsb"]) < high == np.max(arrays["zero_error_lsb"])

    # the worst seed's own draw, run again alone, gives its figures back
    first = worst["dnl_min_lsb"][0]
    assert first["seed"] == summary["dnl_worst_seed"]
    assert first["dnl_min_code"] == summary["dnl_worst_code"]
    assert [first["offsets_mv"][name] for name in "abo"] == pytest.approx(
        [1e3 * arrays[f"offset_{name}"][first["seed"]] for name in "abo"], rel=1e-12)
    (levels,) = model.run_model([first["params"]], tmp_path / "again", osdi)
    again = analyse(levels, 1.2)
    assert again["dnl_min_lsb"] == pytest.approx(first["dnl_min_lsb"], abs=1e-6)
    assert again["dnl_min_code"] == first["dnl_min_code"]
    assert levels[:8] / (1.2 / 1024) == pytest.approx(first["levels_lsb_codes_0_to_7"], abs=1e-6)


# worst seeds

def test_worst_seeds_rank_either_end_and_keep_the_lower_seed_on_a_tie():
    values = np.array([0.3, -0.5, 0.9, -0.5, 0.1, 0.9])
    assert yield_sweep.worst_seeds(values, 3, lowest=True).tolist() == [1, 3, 4]
    assert yield_sweep.worst_seeds(values, 3, lowest=False).tolist() == [2, 5, 0]
    assert yield_sweep.worst_seeds(values[::-1], 2, lowest=True).tolist() == [2, 4]
    assert yield_sweep.worst_seeds(values, 10, lowest=True).size == 6


@pytest.mark.parametrize("values", [[0.1, float("nan")], [[0.1, 0.2]], [0.1, float("inf")]])
def test_worst_seeds_refuse_a_garbled_row(values):
    with pytest.raises(MeasurementError, match="finite"):
        yield_sweep.worst_seeds(values, 1, lowest=True)


def test_kept_worst_seeds_merge_in_either_order():
    first = [(-0.4, 7, "g"), (-0.1, 2, "b")]
    second = [(-0.4, 3, "c"), (-0.2, 9, "i"), (0.0, 1, "a")]
    for kept, candidates in ((first, second), (second, first)):
        assert yield_sweep.merge_worst(kept, candidates, 3, lowest=True) == [(-0.4, 3, "c"), (-0.4, 7, "g"),
                                                                              (-0.2, 9, "i")]
        assert [entry[1] for entry in yield_sweep.merge_worst(kept, candidates, 2, lowest=False)] == [1, 2]


def test_a_run_reduces_to_per_seed_figures_and_its_worst_rows():
    lsb = 1.2 / 1024
    ramp = np.arange(1024) * lsb
    dipped, lowered = ramp + 3 * lsb, ramp.copy()
    dipped[:2] = [3 * lsb, 3.2 * lsb]
    lowered[500:] -= 0.5 * lsb
    levels = np.array([ramp, dipped, lowered])
    tt = record(offset_sigma_v=5e-4)
    params_list = [yield_sweep.draw_channel(tt["channel"], tt["spreads"], yield_sweep.corner_rng("tt", seed))
                   for seed in (40, 41, 42)]
    arrays, tails = yield_sweep.reduce_chunk(levels, 1.2, np.array([40, 41, 42]), params_list)

    assert arrays["zero_error_lsb"] == pytest.approx([0, 3, 0], abs=1e-9)
    assert arrays["dnl_min_code"].tolist()[1:] == [1, 500]
    assert arrays["dnl_min_lsb"][1:] == pytest.approx([-0.8, 0.5 * 1023 / 1022.5 - 1], abs=1e-9)
    assert arrays["inl_abs_max_lsb"][1:] == pytest.approx([0.8, 0.5 * 523 / 1022.5], abs=1e-9)
    assert arrays["offset_o"][2] == params_list[2]["buffers"]["o"]["offset"]
    assert [entry[1] for entry in tails["dnl_min_lsb"]] == [41, 42, 40]
    assert [entry[1] for entry in tails["zero_error_lsb"]][0] == 41
    assert [entry[1] for entry in tails["inl_abs_max_lsb"]] == [41, 42, 40]
    assert np.array_equal(tails["dnl_min_lsb"][0][2], dipped)

    with pytest.raises(MeasurementError, match="rows of levels"):
        yield_sweep.reduce_chunk(levels[:2], 1.2, np.array([40, 41, 42]), params_list)
    with pytest.raises(MeasurementError, match="codes"):
        yield_sweep.reduce_chunk(levels[:, :1000], 1.2, np.array([40, 41, 42]), params_list)


@pytest.mark.parametrize("case, message", [
    ("characterisation_missing_key", "offset_sigma_v"),
    ("characterisation_short_table", "taps1"),
    ("no_such_corner", "cannot read"),
])
def test_garbled_characterisation_fails(case, message):
    with pytest.raises(MeasurementError, match=message):
        yield_sweep.load_characterisation(CASES / case)


# transistor samples

def test_transistor_samples_sit_in_the_model_distribution():
    samples = yield_sweep.read_transistors(CASES / "characterisation_values.csv")
    assert sorted(samples) == ["ss_cold", "tt"]
    assert samples["tt"][2] == {"inl_abs_max_lsb": 1.13, "dnl_min_lsb": -0.031}
    arrays = {"inl_abs_max_lsb": np.array([1.4, 0.8, 1.2, 1.0]),
              "dnl_min_lsb": np.array([-0.02, -0.05, -0.04, -0.03])}
    rows = yield_sweep.compare_transistors(arrays, samples["tt"])
    assert [row["sample"] for row in rows] == [1, 2]
    assert [row["inl_model_percentile"] for row in rows] == [0.0, 50.0]
    assert [row["dnl_model_percentile"] for row in rows] == [100.0, 50.0]


@pytest.mark.parametrize("text, message", [
    ("row,where,value,unit,netlist\ninl,tt sample 1,0.5,LSB,schematic\n", "lacks a row"),
    ("row,where,value,unit,netlist\ninl,tt sample one,0.5,LSB,schematic\n", "cannot read"),
    ("row,where,value,unit,netlist\ninl,tt sample 1,half,LSB,schematic\n", "is not a number"),
    ("row,where,value\ninl,tt sample 1,0.5\n", "header"),
])
def test_garbled_transistor_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        yield_sweep.read_transistors(path)


# command

def test_command_writes_results_and_fails_without_samples_of_a_corner(osdi, tmp_path):
    command = [sys.executable, "-m", "ladder.yield_sweep", "--seeds", "20", "--osdi", osdi,
               "--transistors", str(CASES / "characterisation_values.csv")]
    subprocess.run(command + ["--out", str(tmp_path / "good"), str(TT)], cwd=ROOT, check=True,
                   capture_output=True)
    results = json.loads((tmp_path / "good" / "results.json").read_text())
    assert [entry["corner"] for entry in results["corners"]] == ["tt"]
    assert results["corners"][0]["seeds"] == 20
    assert [row["sample"] for row in results["transistors"]["corners"]["tt"]] == [1, 2]
    seeds = np.load(tmp_path / "good" / "seeds.npz")
    assert seeds["inl_abs_max_lsb.tt"].shape == (20,)
    assert seeds["dnl_min_code.tt"].shape == seeds["offset_o.tt"].shape == (20,)
    worst = json.loads((tmp_path / "good" / "worst.json").read_text())
    assert worst["corners"]["tt"]["dnl_min_lsb"][0]["seed"] == results["corners"][0]["dnl_worst_seed"]
    table = (tmp_path / "good" / "results.md").read_text()
    summary = results["corners"][0]
    assert f"| tt | 20 | 100.0000 % (0 fail) | 100.0000 % (0 fail) | {summary['inl_mean_lsb']:.3f} |" in table
    assert f"at code {summary['dnl_worst_code']}, seed {summary['dnl_worst_seed']} |" in table

    other = tmp_path / "ff_hot"
    other.mkdir()
    characterisation = json.loads((TT / "characterisation.json").read_text())
    characterisation["corner"] = "ff_hot"
    (other / "characterisation.json").write_text(json.dumps(characterisation))
    result = subprocess.run(command + ["--out", str(tmp_path / "bad"), str(other)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "ff_hot" in result.stderr

    result = subprocess.run(command + ["--processes", "0", "--out", str(tmp_path / "none"), str(TT)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "--processes" in result.stderr
    assert not (tmp_path / "none" / "results.json").exists()
