"""Time of each bench's runs in a sign-off run folder, from the first to the last file of each run."""

import os
import sys
from collections import defaultdict


def run_spans(top):
    """Seconds from the first to the last file written, for every run folder of every bench.

    Runs of the configuration sit in top/spec/BENCH/RUN, and those of a planted fault in
    top/faults/FAULT/run/spec/BENCH/RUN. Returns {(bench, fault or ""): [seconds, ...]}.
    """
    roots = [("", os.path.join(top, "spec"))]
    faults = os.path.join(top, "faults")
    if os.path.isdir(faults):
        roots += [(name, os.path.join(faults, name, "run", "spec")) for name in sorted(os.listdir(faults))]
    if not os.path.isdir(roots[0][1]):
        raise SystemExit(f"{top} holds no spec folder")

    spans = defaultdict(list)
    for fault, root in roots:
        if not os.path.isdir(root):
            continue
        benches = [name for name in sorted(os.listdir(root)) if os.path.isdir(os.path.join(root, name))]
        for bench in benches:
            for run in sorted(os.listdir(os.path.join(root, bench))):
                times = [os.lstat(os.path.join(folder, name)).st_mtime
                         for folder, _, names in os.walk(os.path.join(root, bench, run)) for name in names]
                if times:
                    spans[(bench, fault)].append(max(times) - min(times))
    return spans


def table(spans):
    """Markdown rows a bench, faults apart, longest first, with each bench's share of the sum."""
    total = sum(sum(seconds) for seconds in spans.values())
    rows = ["| Bench | Runs | Seconds a run | Minutes in all | Share |", "|---|---|---|---|---|"]
    for (bench, fault), seconds in sorted(spans.items(), key=lambda item: -sum(item[1])):
        name = f"`{bench}`" + (f", fault `{fault}`" if fault else "")
        spread = f"{min(seconds):.0f} to {max(seconds):.0f}, {sum(seconds) / len(seconds):.0f} on average"
        rows.append(f"| {name} | {len(seconds)} | {spread} | {sum(seconds) / 60:.1f} | "
                    f"{100 * sum(seconds) / total:.1f} % |")
    rows.append(f"| all | {sum(len(seconds) for seconds in spans.values())} | | {total / 60:.1f} | 100 % |")
    return "\n".join(rows)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 doc/run_time.py build/signoff/ladder")
    print(table(run_spans(sys.argv[1])))
