"""INL and monotonicity yield of the channel model over many mismatch seeds at each corner."""

import argparse
import concurrent.futures
import csv
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
import zlib

import numpy as np

from ladder.linearity import analyse
from ladder.model import BUFFERS, FLOOR_KEYS, ROOT, check_parameters, run_model
from ladder.waveform import MeasurementError, main_guard, parse_number

CHARACTERISATION = "characterisation.json"
SPREADS = {"string1_unit_sigma": float, "string1_units": int, "string2_unit_sigma": float,
           "string2_units": int, "offset_mean_v": float, "offset_sigma_v": float, "buffers": int}
BASE_SEED = 1024
CHUNK = 1000
PROCESSES = 2
FOOT_UNITS = 8
NOMINAL_UNITS = 32 + 1 / FOOT_UNITS
DNL_LIMIT = -0.9
INL_PERCENTILE = 99.9
FIGURES = ("inl_abs_max_lsb", "dnl_min_lsb", "zero_error_lsb", "fullscale_error_lsb")
CODES_KEPT = ("dnl_min_code", "inl_worst_code")

# tails whose worst seeds are kept with their draws and levels: figure, and whether its low end is worst
TAILS = {"dnl_min_lsb": True, "zero_error_lsb": False, "fullscale_error_lsb": True, "inl_abs_max_lsb": False}
KEPT = 20

# specification rows that hold the transistor figures in a sign-off run's values.csv
TRANSISTOR_ROWS = {"inl": "inl_abs_max_lsb", "dnl": "dnl_min_lsb"}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def load_characterisation(folder):
    """A corner's characterisation file, checked."""
    path = os.path.join(folder, CHARACTERISATION)
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not isinstance(record, dict):
        raise MeasurementError(f"{path} does not hold a mapping")
    for key in ("corner", "channel", "spreads"):
        if key not in record:
            raise MeasurementError(f"{path} has no {key}")
    if not isinstance(record["corner"], str) or not re.fullmatch(r"\w+", record["corner"]):
        raise MeasurementError(f"{path}: corner {record['corner']!r} is not a plain name")
    try:
        check_parameters(record["channel"])
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from error

    spreads = record["spreads"]
    if not isinstance(spreads, dict):
        raise MeasurementError(f"{path}: spreads is not a mapping")
    for key, kind in SPREADS.items():
        value = spreads.get(key)
        if value is None:
            raise MeasurementError(f"{path}: spreads has no {key}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{path}: spreads {key} is not a finite number")
        if kind is int and (value != int(value) or value < 1):
            raise MeasurementError(f"{path}: spreads {key} is not a positive count")
        if key.endswith("sigma") or key.endswith("sigma_v"):
            if value < 0:
                raise MeasurementError(f"{path}: spreads {key} is negative")
    return record


def corner_rng(corner, index):
    return np.random.default_rng([BASE_SEED, zlib.crc32(corner.encode()), index])


def draw_channel(channel, spreads, rng):
    """One mismatch seed of a corner's channel.

    Every unit is drawn as 1 + sigma z around equal units, and the foot is eight parallel units. The
    characterisation runs under one mismatch sample, so its own tables already hold one draw and are
    not used as the nominal. The buffer offsets are drawn from the spreads, and the gains, floors,
    reference and source resistance are the characterised ones.
    """
    sigma1 = spreads["string1_unit_sigma"]
    sigma2 = spreads["string2_unit_sigma"]

    # first string and its foot, in units of one nominal unit
    units1 = 1 + sigma1 * rng.standard_normal(32)
    foot = 1 / np.sum(1 / (1 + sigma1 * rng.standard_normal(FOOT_UNITS)))
    total1 = foot + np.sum(units1)
    drawn1 = np.concatenate([[foot], foot + np.cumsum(units1)]) / total1
    drawn1[-1] = 1.0

    # second string
    units2 = 1 + sigma2 * rng.standard_normal(32)
    drawn2 = np.concatenate([[0.0], np.cumsum(units2)]) / np.sum(units2)
    drawn2[-1] = 1.0

    offsets = spreads["offset_mean_v"] + spreads["offset_sigma_v"] * rng.standard_normal(len(BUFFERS))
    buffers = {name: {"offset": float(offset), "gain": channel["buffers"][name]["gain"],
                      **{key: channel["buffers"][name][key] for key in FLOOR_KEYS}}
               for name, offset in zip(BUFFERS, offsets)}
    return {"vref": channel["vref"], "rsource": channel["rsource"],
            "rstring": float(channel["rstring"] * total1 / NOMINAL_UNITS),
            "taps1": drawn1.tolist(), "taps2": drawn2.tolist(), "buffers": buffers}


def pool(records):
    """One record a corner: the first record's channel, and spreads pooled over every record.

    Variances are pooled by their unit counts and the offset means by their buffer counts.
    """
    pooled = {}
    for record in records:
        corner = record["corner"]
        if corner not in pooled:
            pooled[corner] = {"corner": corner, "channel": record["channel"], "parts": []}
        pooled[corner]["parts"].append(record["spreads"])
    for entry in pooled.values():
        parts = entry.pop("parts")
        spreads = {}
        for sigma, count in (("string1_unit_sigma", "string1_units"), ("string2_unit_sigma", "string2_units"),
                             ("offset_sigma_v", "buffers")):
            counts = np.array([part[count] for part in parts], dtype=float)
            spreads[sigma] = float(np.sqrt(np.sum(counts * np.array([part[sigma] for part in parts]) ** 2)
                                           / np.sum(counts)))
            spreads[count] = int(np.sum(counts))
        spreads["offset_mean_v"] = float(np.average([part["offset_mean_v"] for part in parts],
                                                    weights=[part["buffers"] for part in parts]))
        entry["spreads"] = spreads
        entry["records"] = len(parts)
    return list(pooled.values())


def worst_seeds(values, count, lowest):
    """Positions of the `count` most extreme values, worst first, the lower position first on a tie."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasurementError("figures to rank must be one finite row")
    order = np.argsort(values if lowest else -values, kind="stable")
    return order[:count]


def merge_worst(kept, candidates, count, lowest):
    """The `count` worst of two lists of (value, seed, levels), worst first, the lower seed first on a tie."""
    merged = sorted(kept + candidates, key=lambda entry: (entry[0] if lowest else -entry[0], entry[1]))
    return merged[:count]


def reduce_chunk(levels, vref, seeds, params_list):
    """Per-seed figures of one run, and the worst seeds of every tail with their levels."""
    levels = np.asarray(levels, dtype=float)
    seeds = np.asarray(seeds)
    if levels.ndim != 2 or levels.shape[0] != seeds.size or len(params_list) != seeds.size:
        raise MeasurementError(f"{levels.shape[0]} rows of levels for {seeds.size} seeds")
    figures = [analyse(row, vref) for row in levels]
    arrays = {key: np.array([entry[key] for entry in figures]) for key in FIGURES}
    arrays.update({key: np.array([entry[key] for entry in figures], dtype=np.int16) for key in CODES_KEPT})
    for name in BUFFERS:
        arrays[f"offset_{name}"] = np.array([params["buffers"][name]["offset"] for params in params_list])
    tails = {}
    for key, lowest in TAILS.items():
        rows = worst_seeds(arrays[key], KEPT, lowest)
        tails[key] = [(float(arrays[key][row]), int(seeds[row]), levels[row].copy()) for row in rows]
    return arrays, tails


def run_chunks(record, seeds, folder, osdi=None, processes=PROCESSES):
    """Every seed's figures, CHUNK seeds a run, each run reduced as it comes back."""
    corner, channel, spreads = record["corner"], record["channel"], record["spreads"]
    if processes < 1:
        raise MeasurementError("at least one process is needed")
    starts = range(0, seeds, CHUNK)

    def run(start):
        indices = np.arange(start, min(start + CHUNK, seeds))
        params_list = [draw_channel(channel, spreads, corner_rng(corner, int(index))) for index in indices]
        chunk_folder = os.path.join(folder, f"chunk{start // CHUNK:03d}")
        levels = run_model(params_list, chunk_folder, osdi)

        # a million seeds leave 2 GB of decks, and every deck can be drawn again from its seeds
        for name in ("model.raw", "model.sp"):
            os.remove(os.path.join(chunk_folder, name))
        return reduce_chunk(levels, channel["vref"], indices, params_list)

    parts = {}
    kept = {key: [] for key in TAILS}
    with concurrent.futures.ThreadPoolExecutor(max_workers=processes) as executor:
        for arrays, tails in executor.map(run, starts):
            for key, values in arrays.items():
                parts.setdefault(key, []).append(values)
            for key, lowest in TAILS.items():
                kept[key] = merge_worst(kept[key], tails[key], KEPT, lowest)
    return {key: np.concatenate(values) for key, values in parts.items()}, kept


def describe_worst(record, kept):
    """Each kept seed of each tail with its figure, its drawn offsets and the levels at its low codes."""
    corner, channel, spreads = record["corner"], record["channel"], record["spreads"]
    lsb = channel["vref"] / 1024
    described = {}
    for key, entries in kept.items():
        rows = []
        for value, seed, levels in entries:
            figures = analyse(levels, channel["vref"])
            params = draw_channel(channel, spreads, corner_rng(corner, seed))
            rows.append({"seed": seed, key: value,
                         **{name: figures[name] for name in FIGURES + CODES_KEPT},
                         "offsets_mv": {name: 1e3 * params["buffers"][name]["offset"] for name in BUFFERS},
                         "levels_lsb_codes_0_to_7": [float(level / lsb) for level in levels[:8]],
                         "levels_lsb_near_dnl_code": {int(code): float(levels[code] / lsb) for code in
                                                      range(max(figures["dnl_min_code"] - 3, 0),
                                                            min(figures["dnl_min_code"] + 3, 1024))},
                         "params": params})
        described[key] = rows
    return described


def sweep_corner(record, seeds, folder, osdi=None, processes=PROCESSES):
    """Figures of `seeds` mismatch seeds at one corner, the per-seed arrays, and the worst seeds."""
    if seeds < 1:
        raise MeasurementError("at least one seed is needed")
    corner, channel, spreads = record["corner"], record["channel"], record["spreads"]
    wall, cpu, children = time.perf_counter(), time.process_time(), resource.getrusage(resource.RUSAGE_CHILDREN)

    # channel as characterised, then every seed
    (nominal_levels,) = run_model([channel], os.path.join(folder, "nominal"), osdi)
    nominal = analyse(nominal_levels, channel["vref"])
    arrays, kept = run_chunks(record, seeds, folder, osdi, processes)

    children_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = (time.process_time() - cpu + children_after.ru_utime - children.ru_utime
                   + children_after.ru_stime - children.ru_stime)
    inl, dnl = arrays["inl_abs_max_lsb"], arrays["dnl_min_lsb"]
    worst = int(np.argmin(dnl))
    summary = {
        "corner": corner,
        "seeds": seeds,
        "base_seed": [BASE_SEED, zlib.crc32(corner.encode())],
        "spreads": spreads,
        "characterisations": record.get("records", 1),
        "floors_mv": {name: {key: 1e3 * channel["buffers"][name][key] for key in FLOOR_KEYS} for name in BUFFERS},
        "nominal": {key: nominal[key] for key in FIGURES},
        "failures_dnl_0p9": int(np.sum(dnl <= DNL_LIMIT)),
        "failures_monotonic": int(np.sum(dnl <= -1)),
        "yield_dnl_0p9": float(np.mean(dnl > DNL_LIMIT)),
        "yield_monotonic": float(np.mean(dnl > -1)),
        "inl_mean_lsb": float(np.mean(inl)),
        "inl_sigma_lsb": float(np.std(inl, ddof=1)) if seeds > 1 else 0.0,
        "inl_p999_lsb": float(np.percentile(inl, INL_PERCENTILE)),
        "inl_max_lsb": float(np.max(inl)),
        "inl_max_seed": int(np.argmax(inl)),
        "dnl_worst_lsb": float(dnl[worst]),
        "dnl_worst_seed": worst,
        "dnl_worst_code": int(arrays["dnl_min_code"][worst]),
        "zero_error_range_lsb": [float(np.min(arrays["zero_error_lsb"])), float(np.max(arrays["zero_error_lsb"]))],
        "fullscale_error_range_lsb": [float(np.min(arrays["fullscale_error_lsb"])),
                                      float(np.max(arrays["fullscale_error_lsb"]))],
        "ngspice_runs": 1 + math.ceil(seeds / CHUNK),
        "processes": processes,
        "cpu_seconds": cpu_seconds,
        "wall_seconds": time.perf_counter() - wall,
    }
    return summary, arrays, describe_worst(record, kept)


def read_transistors(path):
    """Transistor INL and DNL of every corner and sample in a sign-off run's values.csv."""
    samples = {}
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not rows or rows[0] != VALUES_HEADER:
        raise MeasurementError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(VALUES_HEADER):
            raise MeasurementError(f"{path}:{number}: {len(row)} fields")
        name, where, value, unit = row[:4]
        if name not in TRANSISTOR_ROWS:
            continue
        match = re.fullmatch(r"(\w+)(?: sample (\d+))?", where)
        if not match or unit != "LSB":
            raise MeasurementError(f"{path}:{number}: cannot read '{where}' in {unit}")
        number_value = parse_number(value, f"{path}:{number}")
        corner, sample = match.group(1), int(match.group(2) or 0)
        entry = samples.setdefault(corner, {}).setdefault(sample, {})
        if TRANSISTOR_ROWS[name] in entry:
            raise MeasurementError(f"{path}:{number}: {name} at {where} appears twice")
        entry[TRANSISTOR_ROWS[name]] = number_value
    for corner, entries in samples.items():
        for sample, entry in entries.items():
            if len(entry) != len(TRANSISTOR_ROWS):
                raise MeasurementError(f"{path}: {corner} sample {sample} lacks a row of {sorted(TRANSISTOR_ROWS)}")
    return samples


def percentile_of(values, value):
    """Share of values at or below value, in percent."""
    return float(100 * np.mean(np.asarray(values) <= value))


def compare_transistors(arrays, samples):
    """Each transistor sample beside the model's distribution of the same corner."""
    return [{"sample": sample,
             "inl_abs_max_lsb": entry["inl_abs_max_lsb"],
             "inl_model_percentile": percentile_of(arrays["inl_abs_max_lsb"], entry["inl_abs_max_lsb"]),
             "dnl_min_lsb": entry["dnl_min_lsb"],
             "dnl_model_percentile": percentile_of(arrays["dnl_min_lsb"], entry["dnl_min_lsb"])}
            for sample, entry in sorted(samples.items())]


def run_description(args, seeds):
    """Commit and command of this run, for the results and the plot title."""
    environment = dict(os.environ, GIT_OPTIONAL_LOCKS="0")

    def git(*words):
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, env=environment)
        return result.stdout.strip() if result.returncode == 0 else None

    status = git("status", "--porcelain")
    return {"commit": git("rev-parse", "--short", "HEAD"),
            "tree_modified": None if status is None else bool(status),
            "command": "python3 -m ladder.yield_sweep " + " ".join(args),
            "seeds": seeds}


def write_markdown(path, results):
    lines = ["| Corner | Seeds | Yield, DNL > -0.9 LSB | Yield, DNL > -1 LSB | INL mean | INL sigma | INL 99.9 % "
             "| Worst DNL | Zero-code error | Full-scale error | CPU s | Wall s |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in results["corners"]:
        zero, full = entry["zero_error_range_lsb"], entry["fullscale_error_range_lsb"]
        lines.append(f"| {entry['corner']} | {entry['seeds']} "
                     f"| {100 * entry['yield_dnl_0p9']:.4f} % ({entry['failures_dnl_0p9']} fail) "
                     f"| {100 * entry['yield_monotonic']:.4f} % ({entry['failures_monotonic']} fail) "
                     f"| {entry['inl_mean_lsb']:.3f} | {entry['inl_sigma_lsb']:.3f} | {entry['inl_p999_lsb']:.3f} "
                     f"| {entry['dnl_worst_lsb']:.3f} at code {entry['dnl_worst_code']}, seed {entry['dnl_worst_seed']} "
                     f"| {zero[0]:.2f} to {zero[1]:.2f} | {full[0]:.2f} to {full[1]:.2f} "
                     f"| {entry['cpu_seconds']:.1f} | {entry['wall_seconds']:.1f} |")
    lines += ["", "INL and DNL in LSB of the endpoint fit, the errors in ideal LSB.",
              f"Run of commit {results['run']['commit']}"
              + (" with local changes" if results["run"]["tree_modified"] else "")
              + f": `{results['run']['command']}`."]
    if "transistors" in results:
        lines += ["", f"Transistor samples from {results['transistors']['values']}, each with the share of "
                  "model seeds at or below its figure.", "",
                  "| Corner | Sample | INL | Model seeds at or below | DNL | Model seeds at or below |",
                  "|---|---|---|---|---|---|"]
        for corner, entries in results["transistors"]["corners"].items():
            for entry in entries:
                lines.append(f"| {corner} | {entry['sample']} | {entry['inl_abs_max_lsb']:.3f} "
                             f"| {entry['inl_model_percentile']:.1f} % | {entry['dnl_min_lsb']:.3f} "
                             f"| {entry['dnl_model_percentile']:.1f} % |")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m ladder.yield_sweep",
                                     description="Model INL and monotonicity yield over mismatch seeds.")
    parser.add_argument("corners", nargs="+", help="folders, each with a characterisation.json; "
                        "several of one corner are pooled")
    parser.add_argument("--seeds", type=int, required=True)
    parser.add_argument("--out", required=True, help="results folder")
    parser.add_argument("--transistors", help="a sign-off run's spec/values.csv to compare with")
    parser.add_argument("--osdi", help="compiled model")
    parser.add_argument("--processes", type=int, default=PROCESSES, help="ngspice runs at once")
    args = parser.parse_args()
    if args.processes < 1:
        raise MeasurementError("--processes must be at least 1")

    records = pool([load_characterisation(folder) for folder in args.corners])
    names = [record["corner"] for record in records]
    transistors = read_transistors(args.transistors) if args.transistors else None
    if transistors is not None:
        missing = [name for name in names if name not in transistors]
        if missing:
            raise MeasurementError(f"{args.transistors} has no samples at " + ", ".join(missing))

    os.makedirs(args.out, exist_ok=True)
    run = run_description(sys.argv[1:], args.seeds)
    results = {"run": run, "corners": []}
    arrays_out = {"corners": np.array(names), "title": np.array(
        f"Model INL and worst DNL over {args.seeds} seeds a corner\ncommit {run['commit']}"
        + (" with local changes" if run["tree_modified"] else "") + f", {os.path.normpath(args.out)}")}
    worst = {}
    for record in records:
        summary, arrays, worst[record["corner"]] = sweep_corner(
            record, args.seeds, os.path.join(args.out, "runs", record["corner"]), args.osdi, args.processes)
        results["corners"].append(summary)
        for key, values in arrays.items():
            arrays_out[f"{key}.{record['corner']}"] = values
        if transistors is not None:
            results.setdefault("transistors", {"values": args.transistors, "corners": {}})
            results["transistors"]["corners"][record["corner"]] = compare_transistors(
                arrays, transistors[record["corner"]])
        print(f"{record['corner']}: {args.seeds} seeds, yield {summary['yield_dnl_0p9']:.4f} (DNL > -0.9), "
              f"INL 99.9 % {summary['inl_p999_lsb']:.3f} LSB, {summary['cpu_seconds']:.1f} s CPU", flush=True)

    with open(os.path.join(args.out, "results.json"), "w") as handle:
        json.dump(results, handle, indent=1)
    with open(os.path.join(args.out, "worst.json"), "w") as handle:
        json.dump({"run": run, "kept": KEPT, "corners": worst}, handle, indent=1)
    write_markdown(os.path.join(args.out, "results.md"), results)
    np.savez(os.path.join(args.out, "seeds.npz"), **arrays_out)


if __name__ == "__main__":
    main_guard(main)
