# ------------------------------------------------------------------
# cost.py  Seconds each bench took in a sign-off run
# ------------------------------------------------------------------
"""`python3 tools/cost.py build/signoff/jacbiquad [build/signoff/jb_otacm ...]` prints a Markdown
table of the time each bench took in a `signoff run` (or `signoff sim`) folder: its runs grouped by
bench, corner and kind (the corner's own runs, or its mismatch samples), then each planted fault's
build and runs, then the wall seconds of every check from report.json.

A run's time is the span of the file times in its run folder, from the deck or netlist that
signoff writes before it starts to the last file the run writes. Each run is one ngspice thread
at a time, and signoff runs at most one run a core, so the seconds of a run stand for its CPU
seconds within the few percent that Python and the file system add.
"""

import collections
import json
import pathlib
import re
import sys

RUN = re.compile(r"^(?P<corner>[\w.-]+?)(?P<at>(_[a-z]+_[-0-9.e+]+)*?)(_sample_(?P<sample>\d+))?$")


class CostError(Exception):
    pass


def span(folder):
    """Seconds between the oldest and the newest file in folder (not below it)."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise CostError(f"{folder} holds fewer than two files: no run to time")
    return max(times) - min(times)


def runs(spec):
    """{(bench, corner, kind): [seconds of each run]} of a spec folder."""
    groups = collections.defaultdict(list)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            match = RUN.match(folder.name)
            if not match:
                raise CostError(f"{folder}: not a run folder of signoff's naming")
            kind = "mismatch samples" if match["sample"] else "corner runs"
            groups[(bench.name, match["corner"], kind)].append(span(folder))
    return groups


def table(out):
    """Markdown lines for one sign-off folder, and its total seconds of runs."""
    out = pathlib.Path(out)
    spec = out / "spec"
    if not spec.is_dir():
        raise CostError(f"{spec} is missing: no sign-off run there")
    lines = [f"Runs of `{out.name}`:", "",
             "| bench | corner | kind | runs | seconds | longest run |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    for (bench, corner, kind), seconds in sorted(runs(spec).items()):
        lines.append(f"| {bench} | {corner} | {kind} | {len(seconds)} | {sum(seconds):.0f} | {max(seconds):.0f} |")
        total += sum(seconds)
    faults = out / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            build = [fault / "build.log.cmd", fault / "build.log"]
            if not all(path.exists() for path in build):
                raise CostError(f"{fault} has no build log")
            seconds = [build[1].stat().st_mtime - build[0].stat().st_mtime]
            fault_spec = fault / "run" / "spec"
            if fault_spec.is_dir():
                seconds += [value for group in runs(fault_spec).values() for value in group]
            lines.append(f"| fault {fault.name} | | build and runs | {len(seconds) - 1} | {sum(seconds):.0f} | {max(seconds[1:], default=0):.0f} |")
            total += sum(seconds)
    lines.append(f"| all runs | | | | {total:.0f} | |")
    report = out / "report.json"
    if report.exists():
        checks = json.loads(report.read_text()).get("checks", {})
        timed = [f"{name} {check['seconds']:.0f} s" for name, check in checks.items() if isinstance(check, dict) and "seconds" in check]
        lines += ["", "Wall time of each check (report.json): " + ", ".join(timed) + "."]
    return lines, total


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: cost.py SIGNOFF_FOLDER [SIGNOFF_FOLDER ...]")
    try:
        for out in argv[1:]:
            lines, _ = table(out)
            print("\n".join(lines) + "\n")
    except (CostError, OSError, ValueError, KeyError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
