"""Simulation work of a signoff run folder: ngspice's transient counters, summed by bench."""
import argparse
import re
import sys
from pathlib import Path

COUNTERS = {
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
    "Transient iterations": "iterations",
}
# "Transient iterations for the last time point" shares a counter's first words.
COUNTER_LINE = re.compile(r"^\s*(" + "|".join(COUNTERS) + r")(?![ \t]*[A-Za-z])(.*)$")
VALUE = re.compile(r"\s*=\s*(\d+)\s*")


class WorkError(Exception):
    pass


def counters(text):
    """{accepted, rejected, iterations} from the one rusage report in a log."""
    found = {key: [] for key in COUNTERS.values()}
    for number, line in enumerate(text.split("\n"), 1):
        match = COUNTER_LINE.match(line)
        if not match:
            continue
        value = VALUE.fullmatch(match.group(2))
        if not value:
            raise WorkError(f"line {number} is not a counter: {line.strip()!r}")
        found[COUNTERS[match.group(1)]].append(int(value.group(1)))
    if not any(found.values()):
        raise WorkError("no counters; its deck needs 'rusage all' after its last analysis")
    # ngspice counts on over every analysis, stop and resume of a circuit, so a
    # second report would count the work before it twice.
    for label, key in COUNTERS.items():
        if len(found[key]) != 1:
            raise WorkError(f"{len(found[key])} '{label}' lines, where exactly one report is expected")
    return {key: values[0] for key, values in found.items()}


def bench_of(relative):
    """Bench name of a log's path inside a run folder, with the planted faults
    whose reruns it lies in."""
    parts = relative.parts[:-1]
    faults = []
    while len(parts) >= 3 and parts[0] == "faults" and parts[2] == "run":
        faults.append(parts[1])
        parts = parts[3:]
    if len(parts) >= 3 and parts[0] == "spec":
        name = parts[1]
    else:
        name = "/".join(parts) or "."
    return name + "".join(f" (fault {fault})" for fault in faults), tuple(faults)


def logs(folder):
    """Every ngspice log in the folder. A deck NAME.sp and its log NAME.log sit
    side by side, both for signoff's runs and for the command benches' own."""
    found, errors = [], []
    for deck in sorted(folder.rglob("*.sp")):
        log = deck.with_suffix(".log")
        if log.is_file():
            found.append(log)
        else:
            errors.append((deck, "a deck with no log beside it"))
    return found, errors


def collect(folder):
    """({bench: {runs, accepted, rejected, iterations}}, [(path, reason)])."""
    paths, errors = logs(folder)
    rows = {}
    for path in paths:
        try:
            work = counters(path.read_text(errors="replace"))
        except (OSError, WorkError) as error:
            errors.append((path, str(error)))
            continue
        name, faults = bench_of(path.relative_to(folder))
        row = rows.setdefault((faults, name), {"runs": 0, **{key: 0 for key in COUNTERS.values()}})
        row["runs"] += 1
        for key, value in work.items():
            row[key] += value
    return {name: row for (_, name), row in sorted(rows.items())}, sorted(errors)


def per_point(row):
    return f"{row['iterations'] / row['accepted']:.2f}" if row["accepted"] else "-"


def table(rows, complete=True):
    total = {"runs": 0, **{key: 0 for key in COUNTERS.values()}}
    for row in rows.values():
        for key in total:
            total[key] += row[key]
    entries = [*rows.items(), ("total" if complete else "total (incomplete)", total)]
    width = max(len("bench"), *(len(name) for name, _ in entries))
    lines = [f"{'bench':<{width}}  {'runs':>5}  {'accepted':>11}  {'rejected':>11}  {'iterations':>12}  {'per accepted':>12}"]
    for name, row in entries:
        lines.append(f"{name:<{width}}  {row['runs']:>5}  {row['accepted']:>11}  {row['rejected']:>11}  "
                     f"{row['iterations']:>12}  {per_point(row):>12}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice's accepted and rejected time points and transient "
                                                 "iterations in a signoff run folder, summed by bench.")
    parser.add_argument("folder", help="run folder, for example build/signoff/dromu")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    if not folder.is_dir():
        print(f"sim_work: {folder} is not a folder", file=sys.stderr)
        return 1

    rows, errors = collect(folder)
    print(f"ngspice work in {folder}")
    if rows:
        print("\n".join(table(rows, complete=not errors)))
    sys.stdout.flush()
    for path, reason in errors:
        print(f"sim_work: {path}: {reason}", file=sys.stderr)
    if not rows and not errors:
        print(f"sim_work: no ngspice log under {folder}", file=sys.stderr)
        return 1
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
