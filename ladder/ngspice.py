"""Writing and running the command benches' own ngspice decks."""

import os
import re
import subprocess

from ladder.waveform import MeasurementError

# ngspice words that void a run even where it exits with status 0
FATAL = re.compile(r"^error|simulation\(s\) aborted|timestep too small|time reversal|no convergence",
                   re.IGNORECASE | re.MULTILINE)


def render(path, tokens, seen=()):
    """A deck's text with its tokens replaced and every `.include $ROOT/...` written inline."""
    if path in seen:
        raise MeasurementError(f"{path} includes itself")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith("$ROOT/"):
            inner = os.path.join(tokens["$ROOT"], fields[1][len("$ROOT/"):])
            lines.append(render(inner, tokens, seen + (path,)).rstrip("\n"))
            continue
        for token, value in tokens.items():
            line = line.replace(token, value)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    """Write a deck into the run folder and run it there. Any failure is an error of the run."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    try:
        with open(log, errors="replace") as handle:
            output = handle.read()
    except OSError as error:
        raise MeasurementError(f"ngspice wrote no log for {name}: {error}") from error
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with status {result.returncode} on {name}, see {log}")
    fatal = FATAL.search(output)
    if fatal:
        raise MeasurementError(f"ngspice reported '{fatal.group(0)}' on {name}, see {log}")


def bench_tokens(folder, root, extra=None):
    """The tokens of a command bench's decks: the sign-off header and netlist, the run folder and root."""
    tokens = {"$SIGNOFF_HEADER": os.environ.get("SIGNOFF_HEADER", ""),
              "$SIGNOFF_NETLIST": os.environ.get("SIGNOFF_NETLIST", ""),
              "$SIGNOFF_DIR": folder, "$ROOT": root}
    for token in ("$SIGNOFF_HEADER", "$SIGNOFF_NETLIST"):
        if not tokens[token]:
            raise MeasurementError(f"{token[1:]} is not set")
    tokens.update(extra or {})
    return tokens
