"""Join the parallel fingers of an extracted leaf into one device each, as the schematic draws them.

    python3 -m ladder.netlist EXTRACTED MERGED

Magic writes each finger of a drawn MOS as a device of its own. Fingers that share their gate, bulk,
model and length and join the same two nets become one device whose width and junction areas and
perimeters are the sums of theirs. Capacitors, resistors and every other line are kept as they are.
"""

import re
import sys

from ladder.waveform import MeasurementError, main_guard

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIX = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpfa]?)", text.lower())
    if not match:
        raise MeasurementError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1] in "xX" or not MOS.match(fields[5]):
        return None
    parameters = {}
    for field in fields[6:]:
        key, _, value = field.partition("=")
        if not value:
            raise MeasurementError(f"a MOS parameter without a value: {line}")
        parameters[key.lower()] = value
    if "m" in parameters or "mult" in parameters or parameters.get("nf", "1") != "1":
        raise MeasurementError(f"a multiplied or multi-finger MOS, which this merge does not join: {line}")
    for key in SUMMED:
        if key not in parameters:
            raise MeasurementError(f"a MOS without {key}: {line}")
    return (fields[0], *fields[1:6], parameters)


def merge(lines):
    """The lines with every group of parallel fingers in each subcircuit joined into its first finger."""
    merged = []
    groups = {}
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            if line.lower().startswith(".ends"):
                groups.clear()
            merged.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = mos
        key = (model, gate, bulk, parameters.get("l"), frozenset((drain, source)))
        if key not in groups:
            device = {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                      "model": model, "parameters": dict(parameters),
                      "sums": {field: number(parameters[field]) for field in SUMMED}}
            groups[key] = device
            merged.append(device)
            continue
        device = groups[key]
        flipped = drain != device["drain"]
        for field in SUMMED:
            target = SWAPPED.get(field, field) if flipped else field
            device["sums"][target] += number(parameters[field])

    out = []
    for item in merged:
        if isinstance(item, str):
            out.append(item)
            continue
        parameters = item["parameters"]
        for field, value in item["sums"].items():
            parameters[field] = f"{value:.6g}"
        text = " ".join(f"{key}={value}" for key, value in parameters.items())
        out.append(f"{item['name']} {item['drain']} {item['gate']} {item['source']} {item['bulk']} "
                   f"{item['model']} {text}")
    return out


def main():
    if len(sys.argv) != 3:
        raise MeasurementError("usage: python3 -m ladder.netlist EXTRACTED MERGED")
    source, target = sys.argv[1:]
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {source}: {error}") from error
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MeasurementError(f"{source} holds no subcircuit")
    out = merge(lines)
    before = sum(parse_mos(line) is not None for line in lines)
    after = sum(parse_mos(line) is not None for line in out)
    header = f"* joined parallel fingers of {source} by python3 -m ladder.netlist: {before} MOS into {after}"
    with open(target, "w") as handle:
        handle.write("\n".join([header] + out) + "\n")
    print(f"{target}: {before} MOS into {after}")


if __name__ == "__main__":
    main_guard(main)
