"""Puts the specification table of a signoff run into README.md and docs/datasheet.md.

    python3 docs/tables.py RUN_FOLDER --run "words naming the run"

RUN_FOLDER is a signoff run folder (build/signoff/shrewdclock). Where the run ended,
its spec/table.md (every row, worst figure, corner, status) is copied unchanged.
Where it has not ended, the table is made from the benches' own printed figures in
spec/BENCH/CORNER*/command.log, row by row, and says that signoff has not judged it.
The table goes between <!-- results:begin --> and <!-- results:end --> of both files.
Each bench's wall time at each corner goes between <!-- times:begin --> and
<!-- times:end --> of README.md: from the start of its first run (command.log.cmd,
written when the run starts) to the end of its last (command.log, written to the end);
a bench with mismatch samples counts from its first sample's start to its last one's end.
Beside it: the bench's longest single run against its time-out a run (signoff's
`minutes`), and when it ran, in minutes from the first run's start.
Figures are never typed by hand.
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGETS = [ROOT / "README.md", ROOT / "docs" / "datasheet.md"]
NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def rows():
    """The rows of the locked limits and of the project's configuration, in order."""
    out = []
    for path in (ROOT / "signoff" / "shrewdclock.limits.toml", ROOT / "signoff" / "shrewdclock.toml"):
        out += tomllib.loads(path.read_text()).get("spec", [])
    return out


def limit(row):
    parts = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    return ", ".join(p for p in parts if p) or "none (stretch)"


def from_logs(spec):
    """Row table from the benches' printed figures (a run that has not ended)."""
    lines = ["| row | limit | typ | slow | fast | unit |", "|---|---|---|---|---|---|"]
    for row in rows():
        bench, name = row["figure"].split(".", 1)
        cells = []
        for corner in ("typ", "slow", "fast"):
            values = []
            for log in sorted(logs(spec / bench, corner)):
                found = dict(NUMBER.findall(log.read_text()))
                if name in found:
                    values.append(float(found[name]))
            if not values:
                cells.append("not run" if not (spec / bench).exists() else "no value")
            elif len(values) == 1:
                cells.append(f"{values[0]:.4g}")
            else:
                cells.append(f"{min(values):.4g} .. {max(values):.4g} ({len(values)} samples)")
        lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {row.get('unit', '')} |")
    return "\n".join(lines)


def log_name(folder):
    """A run folder's log: command.log of a command bench, run.log of a deck bench."""
    for name in ("command.log", "run.log"):
        if (folder / f"{name}.cmd").exists():
            return name
    return None


def logs(bench, corner):
    """The logs of a bench's runs at a corner (its mismatch samples too)."""
    return [d / log_name(d) for d in bench.glob(f"{corner}*") if log_name(d) and (d / log_name(d)).exists()]


def bench_limits():
    """Each bench's time-out in minutes a run (signoff/shrewdclock.toml's [[bench]] minutes)."""
    text = (ROOT / "signoff" / "shrewdclock.toml").read_text()
    return {b["name"]: b.get("minutes") for b in tomllib.loads(text).get("bench", [])}


def times(spec):
    """Wall minutes of each bench at each corner, from its run folders' file times; its
    longest single run against its time-out; when it ran, in minutes from the first run's
    start."""
    span = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for d in bench.iterdir():
            if d.is_dir() and log_name(d) and (d / log_name(d)).exists():
                span.setdefault(bench.name, []).append(((d / f"{log_name(d)}.cmd").stat().st_mtime,
                                                        (d / log_name(d)).stat().st_mtime, d.name))
    if not span:
        return "(no run folders)"
    origin = min(t0 for runs in span.values() for t0, _, _ in runs)
    end = max(t1 for runs in span.values() for _, t1, _ in runs)
    lim = bench_limits()
    lines = ["| bench | typ | slow | fast | runs | longest run | limit a run | from .. to (minutes into the run) |",
             "|---|---|---|---|---|---|---|---|"]
    for name, runs in sorted(span.items(), key=lambda kv: min(t0 for t0, _, _ in kv[1])):
        cells = []
        for corner in ("typ", "slow", "fast"):
            here = [r for r in runs if r[2].startswith(corner)]
            cells.append(f"{(max(t1 for _, t1, _ in here) - min(t0 for t0, _, _ in here)) / 60:.1f}" if here else "-")
        longest = max(t1 - t0 for t0, t1, _ in runs) / 60
        first = (min(t0 for t0, _, _ in runs) - origin) / 60
        last = (max(t1 for _, t1, _ in runs) - origin) / 60
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {len(runs)} | {longest:.1f} | {lim.get(name, '-')} | "
                     f"{first:.1f} .. {last:.1f} |")
    lines.append(f"\nFrom the first bench run's start to the last one's end: {(end - origin) / 60:.1f} minutes.")
    return "\n".join(lines)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_folder")
    ap.add_argument("--run", required=True, help="words naming the run that made the table")
    a = ap.parse_args()
    spec = Path(a.run_folder) / "spec"
    table = spec / "table.md"
    if table.exists():
        text, how = table.read_text().strip(), "signoff's spec/table.md"
    elif spec.exists():
        text, how = from_logs(spec), "the benches' printed figures; signoff had not judged them when this was made"
    else:
        print(f"tables.py: no {spec}", file=sys.stderr)
        return 1
    block = (f"<!-- results:begin -->\n<!-- generated by docs/tables.py; do not edit -->\n"
             f"Run: {a.run}. Source: {how}.\n\n{text}\n<!-- results:end -->")
    for path in TARGETS:
        old = path.read_text()
        new, n = re.subn(r"<!-- results:begin -->.*?<!-- results:end -->", lambda m: block, old, flags=re.S)
        if n != 1:
            print(f"tables.py: {path} has no results markers", file=sys.stderr)
            return 1
        path.write_text(new)
        print(f"wrote the table into {path.relative_to(ROOT)}")
    block = (f"<!-- times:begin -->\n<!-- generated by docs/tables.py; do not edit -->\n"
             f"Wall minutes of each bench in that run, in the order they started (all benches share the "
             f"machine's cores; a bench with mismatch samples from its first sample's start to its last "
             f"one's end):\n\n"
             f"{times(spec)}\n<!-- times:end -->")
    readme = TARGETS[0]
    new, n = re.subn(r"<!-- times:begin -->.*?<!-- times:end -->", lambda m: block, readme.read_text(), flags=re.S)
    if n != 1:
        print(f"tables.py: {readme} has no times markers", file=sys.stderr)
        return 1
    readme.write_text(new)
    print(f"wrote the bench times into {readme.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
