#!/usr/bin/env python3
"""flow bench: the logic (top clkgen, all of rtl/) from RTL to a routed, checked layout.

Stages, each timed:
  1. ORFS ($FLOW_HOME, platform ihp-sg13g2) with flow/config.mk and flow/clkgen.sdc:
     synthesis through read_slang (rtl/reg_defaults_pkg.sv first), floorplan, placement,
     clock tree (timing repair in flow/post_cts.tcl), global and detailed routing, and
     the final stage (OpenRCX's SPEF of the routed nets, the GDS).
  2. Timing of the routed design with OpenROAD's OpenSTA (flow/sta.tcl): the final ODB,
     OpenRCX's SPEF, the SDC, ONE Liberty corner loaded at a time (the kit's slow
     corner, 1.08 V 125 C, then its fast one, 1.32 V -40 C), each in its own process.
  3. The kit's KLayout DRC (libs.tech/klayout/tech/drc/run_drc.py) on the routed GDS:
     its main deck (front-end and back-end tables) and its extra rules (sg13g2_maximal),
     one after the other, each on 3 threads. Not run: the density deck (metal fill is a step of the chip that
     holds this block, not of the block: no fill is drawn here) and the antenna deck
     (the flow's own repair_antennas and check_antennas cover antennas).
  Not run: the flow's `make lvs`, which fails as installed (docs/notes/flow-lvs.md).

The run works in $SIGNOFF_DIR (by hand: build/runs/flow, or --dir). Nothing is written
outside it: rtl/*.sv and flow/ are copied into it (src/, flow/) and ORFS runs there with
relative paths (WORK_HOME = .).

    python3 benches/flow.py [--dir RUN] [--threads 3] [--no-drc] [--from-existing]

Figures (name = number):
  setup_slack_ns         worst setup slack of the two corners
  hold_slack_ns          worst hold slack of the two corners
  setup_slack_slow_ns / setup_slack_fast_ns / hold_slack_slow_ns / hold_slack_fast_ns
  max_slew_violations_slow ... (Liberty limits at each corner, after the flow's repairs)
  unsynchronised_crossings   endpoints reached from another clock that are none of the
                         synchronisers' first stages or the documented quasi-static words
                         (CROSSING_KINDS); each allowed kind's count in a comment
  drc_violations         markers of the KLayout decks on the routed GDS
  cells                  instances of the routed design, fillers and taps left out
  die_area_mm2           the die (core and its power ring margin)
  *_minutes              each stage's wall-clock minutes
Comment lines (# ...) name each corner's worst path of each capture clock and check:
start, end, their clocks, and the cells on the data path (the launch flop counted).

Other benches call run_flow(workdir, threads, drc) to get the routed design in their
own folder (bench loop: the logic's power on the routed netlist).

Exits non-zero when a stage fails or a report can't be read; no figure has a default.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "clkgen"
PLATFORM = "ihp-sg13g2"
STAGES = ["synth", "floorplan", "place", "cts", "grt", "route", "finish"]
CORNERS = {  # the kit's Liberty corners, as ORFS's platform names them
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# Where a path from another clock may end (flat names of the routed netlist), and why:
CROSSING_KINDS = [
    ("sync2's first stage", r"(^|\.)u_sync\w*\.meta\$[^/]*/(D|RESET_B)$", r""),
    ("a reset synchroniser's second flop, asserted at once", r"(^|\.)u_sync_rst\w*\.q\$[^/]*/RESET_B$", r""),
    ("sync_bus's word, held by its handshake", r"\.dst_data\[\d+\]\$[^/]*/D$", r"\.hold\[\d+\]\$"),
    ("refdiv4_sync's falling-edge first flop", r"^u_ref4\.ref4_n\$[^/]*/D$", r"^u_ref4\.ref4\$"),
    ("RPH_HOLD, quasi-static into rephase (read while RPH holds)", r"^u_rph\.", r"^u_regs\.u_table\.dst_data\["),
    ("the RPH pin's AND of rephase and rph_timeout (never change together)", r"^rph$", r"^u_rto\.rph_kill\$"),
]
FLOW_FILES = ["config.mk", "clkgen.sdc", "make_tracks.tcl", "fastroute.tcl",
              "post_cts.tcl", "pre_grt.tcl", "sta.tcl"]


class StageError(RuntimeError):
    """A stage failed or its report could not be read."""


def env_path(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise StageError(f"${name} is not set")
    path = Path(value)
    if not path.exists():
        raise StageError(f"${name} = {value} does not exist")
    return path


def results_dir(workdir: Path) -> Path:
    return workdir / "results" / PLATFORM / DESIGN / "base"


def prepare(workdir: Path) -> None:
    """Copy the RTL and the flow's files into the run folder (paths stay relative)."""
    src = workdir / "src"
    flow = workdir / "flow"
    for d in (src, flow):
        if d.exists():
            shutil.rmtree(d)
        d.mkdir(parents=True)
    for sv in sorted((ROOT / "rtl").glob("*.sv")):
        shutil.copy2(sv, src / sv.name)
    for name in FLOW_FILES:
        shutil.copy2(ROOT / "flow" / name, flow / name)


def run_logged(cmd: list, workdir: Path, log: Path, env: dict | None = None) -> None:
    with open(log, "w") as f:
        proc = subprocess.run(cmd, cwd=workdir, stdout=f, stderr=subprocess.STDOUT, env=env)
    if proc.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise StageError(f"{' '.join(cmd[:3])} ... failed ({proc.returncode}), {log}:\n"
                         + "\n".join(tail))


def run_flow(workdir: Path, threads: int = 3, drc: bool = False) -> dict:
    """Run ORFS on the logic in workdir, up to the final stage (routed, extracted, GDS).

    Returns the paths of the final netlist, ODB, SPEF, GDS and SDC (keys netlist, odb,
    spef, gds, sdc), and each stage's minutes (key minutes, a dict). With drc, also runs
    the kit's KLayout DRC (run_drc) and adds its count (key drc_violations).
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    flow_home = env_path("FLOW_HOME")
    prepare(workdir)
    make = ["make", "-f", str(flow_home / "Makefile"), "DESIGN_CONFIG=flow/config.mk",
            "WORK_HOME=.", f"NUM_CORES={threads}"]
    # ORFS's make runs serially: a parallel make from above (`make check` runs the sign-off
    # under -j, whose MAKEFLAGS every child inherits) asks for 2_1_floorplan.sdc before the
    # floorplan step has written it, and stops (docs/notes/flow-parallel-make.md)
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    minutes = {}
    for stage in STAGES:
        t0 = time.monotonic()
        run_logged(make + [stage], workdir, workdir / f"make_{stage}.log", env=env)
        minutes[stage] = (time.monotonic() - t0) / 60.0
    res = results_dir(workdir)
    out = {"netlist": res / "6_final.v", "odb": res / "6_final.odb",
           "spef": res / "6_final.spef", "gds": res / "6_final.gds",
           "sdc": workdir / "flow" / "clkgen.sdc", "minutes": minutes}
    for key in ("netlist", "odb", "spef", "gds"):
        if not out[key].is_file() or out[key].stat().st_size == 0:
            raise StageError(f"the flow left no {key}: {out[key]}")
    if drc:
        t0 = time.monotonic()
        out["drc_violations"] = run_drc(workdir, out["gds"], threads)
        minutes["drc"] = (time.monotonic() - t0) / 60.0
    return out


def run_sta(workdir: Path, design: dict, corner: str, crossings: bool = False) -> dict:
    """Time the routed design at one Liberty corner; returns its slacks and paths.

    With crossings, also lists every endpoint reached from another clock (the clock
    groups lifted) under key crossings, as (from, to, start, end) tuples.
    """
    lib = env_path("FLOW_HOME") / "platforms" / PLATFORM / "lib" / CORNERS[corner]
    sta_dir = workdir / "sta"
    sta_dir.mkdir(exist_ok=True)
    env = dict(os.environ, STA_ODB=str(design["odb"]), STA_SPEF=str(design["spef"]),
               STA_SDC=str(design["sdc"]), STA_LIB=str(lib), STA_CORNER=corner,
               STA_CROSSINGS="1" if crossings else "0")
    log = sta_dir / f"{corner}.log"
    run_logged(["openroad", "-exit", "-no_init", "-threads", "1",
                str(workdir / "flow" / "sta.tcl")], sta_dir, log, env)
    text = log.read_text(errors="replace")
    if re.search(r"^\s*(\[ERROR|Error:)", text, re.M):
        raise StageError(f"sta at {corner} reported an error: {log}")
    fig = {}
    for name in ("setup_slack_ns", "hold_slack_ns", "max_slew_violations",
                 "max_cap_violations"):
        m = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(m) != 1:
            raise StageError(f"sta at {corner}: no single '{name}' line in {log}")
        fig[name] = float(m[0])
    fig["paths"] = re.findall(r"^path (.*)$", text, re.M)
    if not fig["paths"]:
        raise StageError(f"sta at {corner}: no path lines in {log}")
    if crossings:
        if not re.search(r"^crossings_listed = 1$", text, re.M):
            raise StageError(f"sta at {corner}: the crossings' list did not end: {log}")
        fig["crossings"] = re.findall(r"^cross (\S+) (\S+) (\S+) (\S+)$", text, re.M)
        if not fig["crossings"]:
            raise StageError(f"sta at {corner}: no crossing listed: {log}")
    return fig


def sort_crossings(crossings: list) -> tuple:
    """Counts of each allowed kind of crossing, and the crossings of no kind."""
    counts = {kind: 0 for kind, _, _ in CROSSING_KINDS}
    others = []
    for src, dst, start, end in crossings:
        for kind, end_re, start_re in CROSSING_KINDS:
            if re.search(end_re, end) and re.search(start_re, start):
                counts[kind] += 1
                break
        else:
            others.append((src, dst, start, end))
    return counts, others


def count_lyrdb(report: Path) -> int:
    """Markers (items) in a KLayout report database."""
    root = ET.parse(report).getroot()
    items = root.find("items")
    if items is None:
        raise StageError(f"no items section in {report}")
    return sum(1 for _ in items.findall("item"))


def run_drc(workdir: Path, gds: Path, threads: int) -> int:
    """The kit's KLayout DRC on the routed GDS: main deck and extra rules, no density.

    run_drc.py gives each KLayout run --density_thr threads (its default is every core),
    and with --mp above 1 runs its tables in that many processes at once. Here one
    process: the main deck's tables in one KLayout run, then the extra rules, each on
    `threads` threads (in processes of one thread each, the extra rules alone ran on
    one thread for over 15 minutes after the tables had ended).
    """
    deck = env_path("PDK_ROOT") / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    python = os.environ.get("PYTHON_EXE") or sys.executable
    drc_dir = workdir / "drc"
    if drc_dir.exists():
        shutil.rmtree(drc_dir)
    drc_dir.mkdir()
    cmd = [python, str(deck / "run_drc.py"), f"--path={gds}", f"--topcell={DESIGN}",
           f"--run_dir={drc_dir}", "--mp=1", f"--density_thr={threads}", "--no_density"]
    log = workdir / "drc.log"
    with open(log, "w") as f:
        proc = subprocess.run(cmd, cwd=workdir, stdout=f, stderr=subprocess.STDOUT)
    # run_drc exits 1 when it finds violations: the count decides, read from its database
    reports = sorted(drc_dir.glob("*.lyrdb"))
    text = log.read_text(errors="replace")
    if not reports:
        raise StageError(f"DRC left no report database (exit {proc.returncode}): {log}")
    if proc.returncode not in (0, 1) or "Traceback" in text or "generated an exception" in text:
        raise StageError(f"DRC failed (exit {proc.returncode}): {log}")
    full = [r for r in reports if r.stem.endswith("_full")]
    report = full[0] if full else reports[0]
    if len(reports) > 1 and not full:
        raise StageError(f"DRC left {len(reports)} partial databases and no merged one")
    n = count_lyrdb(report)
    if (n == 0) != (proc.returncode == 0):
        raise StageError(f"DRC's exit {proc.returncode} disagrees with {n} markers in {report}")
    return n


def design_size(workdir: Path, odb: Path) -> dict:
    """Cells (fillers and taps left out) and the die's area, from the final ODB."""
    script = workdir / "size.tcl"
    script.write_text(
        "read_db $::env(SIZE_ODB)\n"
        "set block [ord::get_db_block]\n"
        "set n 0\n"
        "foreach inst [$block getInsts] {\n"
        "  set m [$inst getMaster]\n"
        "  if {[$m isFiller] || [$m getType] eq \"CORE_WELLTAP\" || [$m getType] eq \"ENDCAP\"} continue\n"
        "  incr n\n"
        "}\n"
        "set die [$block getDieArea]\n"
        "set dbu [$block getDefUnits]\n"
        "puts \"cells = $n\"\n"
        "puts \"die_w_um = [expr {double([$die dx]) / $dbu}]\"\n"
        "puts \"die_h_um = [expr {double([$die dy]) / $dbu}]\"\n")
    log = workdir / "size.log"
    run_logged(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], workdir, log,
               dict(os.environ, SIZE_ODB=str(odb)))
    text = log.read_text(errors="replace")
    fig = {}
    for name in ("cells", "die_w_um", "die_h_um"):
        m = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(m) != 1:
            raise StageError(f"no single '{name}' line in {log}")
        fig[name] = float(m[0])
    return fig


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else build/runs/flow)")
    ap.add_argument("--threads", type=int, default=3, help="ORFS's NUM_CORES and DRC's threads")
    ap.add_argument("--no-drc", action="store_true", help="leave the KLayout DRC out")
    ap.add_argument("--from-existing", action="store_true",
                    help="time and check the routed design already in the folder (no ORFS run)")
    a = ap.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or a.dir or ROOT / "build" / "runs" / "flow")
    workdir = workdir.resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        if a.from_existing:
            res = results_dir(workdir)
            design = {"netlist": res / "6_final.v", "odb": res / "6_final.odb",
                      "spef": res / "6_final.spef", "gds": res / "6_final.gds",
                      "sdc": workdir / "flow" / "clkgen.sdc", "minutes": {}}
            for key in ("netlist", "odb", "spef", "gds", "sdc"):
                if not design[key].is_file():
                    raise StageError(f"no {key} in the folder: {design[key]}")
        else:
            design = run_flow(workdir, a.threads, drc=False)
        minutes = design["minutes"]
        for stage, m in minutes.items():
            print(f"{stage}_minutes = {m:.2f}", flush=True)

        t0 = time.monotonic()
        sta = {c: run_sta(workdir, design, c, crossings=(c == "slow")) for c in CORNERS}
        minutes["sta"] = (time.monotonic() - t0) / 60.0
        for c, fig in sta.items():
            print(f"# worst paths at {c} (slack ns; cells on the data path, launch flop counted):")
            for p in fig["paths"]:
                print(f"#   {p}")
        for c, fig in sta.items():
            print(f"setup_slack_{c}_ns = {fig['setup_slack_ns']:.3f}")
            print(f"hold_slack_{c}_ns = {fig['hold_slack_ns']:.3f}")
            print(f"max_slew_violations_{c} = {fig['max_slew_violations']:.0f}")
            print(f"max_cap_violations_{c} = {fig['max_cap_violations']:.0f}")
        print(f"setup_slack_ns = {min(f['setup_slack_ns'] for f in sta.values()):.3f}")
        print(f"hold_slack_ns = {min(f['hold_slack_ns'] for f in sta.values()):.3f}")
        counts, others = sort_crossings(sta["slow"]["crossings"])
        print("# crossings between clocks (endpoints reached from another clock, groups lifted):")
        for kind, n in counts.items():
            print(f"#   {n:5d}  {kind}")
        for src, dst, start, end in others:
            print(f"#   outside the synchronisers: {src} -> {dst}: {start} -> {end}")
        print(f"unsynchronised_crossings = {len(others)}")
        print(f"sta_minutes = {minutes['sta']:.2f}", flush=True)

        size = design_size(workdir, design["odb"])
        print(f"cells = {size['cells']:.0f}")
        print(f"# die {size['die_w_um']:.2f} x {size['die_h_um']:.2f} um")
        print(f"die_area_mm2 = {size['die_w_um'] * size['die_h_um'] * 1e-6:.4f}", flush=True)

        if not a.no_drc:
            print("# DRC: the kit's main deck (front-end and back-end tables) and its extra rules;"
                  " density and antenna decks not run (see the script's header)")
            print("# not run: the flow's make lvs, which fails as installed")
            t0 = time.monotonic()
            n = run_drc(workdir, design["gds"], a.threads)
            print(f"drc_violations = {n}")
            print(f"drc_minutes = {(time.monotonic() - t0) / 60.0:.2f}")
    except StageError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
