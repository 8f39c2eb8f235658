#!/usr/bin/env python3
"""The detector bench's nominal offset against the loop's locked source skew (review T3).

Bench bbpd's nominal (mismatch-free) offset_ps and bench loop's src_skew_locked_ps are
taken between the same two nodes (REFIN's rising mid-rail against stage 2's falling Q at
the retiming latch), so the detector and retiming bench stands for the loop only while
the two agree: within LIMIT_PS at each corner the loop runs. No signoff row can hold them
together (each row reads one bench's figure), so this check reads both from the run
folders of one `signoff run` (the `make check` run, build/signoff/shrewdclock):

    spec/bbpd/CORNER/command.log   offset_ps, the nominal run (row detector_resolution
                                   runs bbpd without samples at every corner)
    spec/loop/CORNER/command.log   src_skew_locked_ps (benches/loop.py)

The corners are the specification's (signoff/shrewdclock.limits.toml): the loop runs at
each of them (row lock_corners). A missing folder, log or figure fails the check.

    python3 benches/skew_agreement.py [RUN]      (RUN: default build/signoff/shrewdclock)

Prints one line a corner and exits non-zero unless every corner is within LIMIT_PS.
"""
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "shrewdclock.limits.toml"
LIMIT_PS = 1.0   # review T3: the bench's nominal sample within 1 ps of the loop's lock


def corners(path=LIMITS):
    with open(path, "rb") as fh:
        return [c["name"] for c in tomllib.load(fh).get("corner", [])]


def figure(log, name):
    """The last 'NAME = number' line of LOG; raises LookupError when there is none."""
    if not log.is_file():
        raise LookupError(f"{log} does not exist")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$",
                       log.read_text(errors="replace"), re.M)
    if not found:
        raise LookupError(f"{log} prints no '{name} = number'")
    return float(found[-1])


def compare(run, names):
    """[(corner, offset_ps, src_skew_locked_ps, difference)], and the faults found."""
    rows, faults = [], []
    if not names:
        faults.append(f"no corners in {LIMITS}")
    for c in names:
        try:
            bench = figure(run / "spec" / "bbpd" / c / "command.log", "offset_ps")
            loop = figure(run / "spec" / "loop" / c / "command.log", "src_skew_locked_ps")
        except LookupError as err:
            faults.append(f"{c}: {err}")
            continue
        rows.append((c, bench, loop, bench - loop))
        if not abs(bench - loop) <= LIMIT_PS:
            faults.append(f"{c}: bbpd offset_ps {bench:+.3f} and loop src_skew_locked_ps "
                          f"{loop:+.2f} are {bench - loop:+.2f} ps apart (limit {LIMIT_PS} ps)")
    return rows, faults


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "shrewdclock"
    rows, faults = compare(run, corners())
    print(f"skew agreement, {run}: bbpd nominal offset_ps against loop src_skew_locked_ps")
    for c, bench, loop, diff in rows:
        print(f"  {c:5s} offset_ps {bench:+8.3f}  src_skew_locked_ps {loop:+8.2f}  "
              f"difference {diff:+6.2f} ps")
    for fault in faults:
        print(f"skew agreement FAILED: {fault}", file=sys.stderr)
    if faults:
        return 1
    print(f"skew agreement: within {LIMIT_PS} ps at {', '.join(c for c, *_ in rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
