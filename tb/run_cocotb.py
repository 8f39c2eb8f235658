#!/usr/bin/env python3
"""Runs the cocotb regression of the logic on Icarus and prints its counts.

    python3 tb/run_cocotb.py [--build DIR] [--only test_monitor,test_regs] [--figure]

Each tb/test_*.py names its toplevel in a module-level line `TOPLEVEL = "monitor"`
(default clkgen). rtl/*.sv is built once a toplevel (iverilog -g2012), with
rtl/reg_defaults_pkg.sv first, since the modules import it; every test module
then runs on its toplevel's build. Prints `tests = N`, `failures = M` and exits
non-zero when a test failed or none ran. With --figure (signoff's bench `rtl`, whose
figure is `failures`) a run whose tests all ran exits 0 whatever M is, so that M is
judged; a build that fails or a run with no test still exits non-zero.
"""
import argparse
import os
import re
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
PACKAGE = ROOT / "rtl" / "reg_defaults_pkg.sv"


def sources():
    """rtl/*.sv with the register-defaults package first."""
    rest = sorted(p for p in (ROOT / "rtl").glob("*.sv") if p != PACKAGE)
    return [PACKAGE] + rest


def toplevel(test_file):
    """The TOPLEVEL a test module names (clkgen when it names none)."""
    m = re.search(r'^TOPLEVEL\s*=\s*["\'](\w+)["\']', test_file.read_text(), re.MULTILINE)
    return m.group(1) if m else "clkgen"


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    # signoff's bench `rtl` runs it with $SIGNOFF_DIR as its folder
    default_build = Path(os.environ["SIGNOFF_DIR"]) / "cocotb" if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "runs" / "rtl_cocotb"
    ap.add_argument("--build", default=str(default_build), help="build and run folder")
    ap.add_argument("--only", default="", help="comma-separated test modules to run (default: all)")
    ap.add_argument("--figure", action="store_true",
                    help="exit 0 when the tests ran, failed or not: the count of failures is the figure")
    args = ap.parse_args()
    build = Path(args.build)
    files = sorted(TB.glob("test_*.py"))
    if args.only:
        wanted = {w.strip() for w in args.only.split(",") if w.strip()}
        files = [f for f in files if f.stem in wanted]
    by_top = {}
    for f in files:
        by_top.setdefault(toplevel(f), []).append(f.stem)
    runner = get_runner("icarus")
    total = failed = 0
    for top, modules in sorted(by_top.items()):
        top_build = build / top
        # the loop bench's d_cosim wrapper is a test-bench file, not rtl/: add it for its tests
        extra = [TB / f"{top}.v"] if (TB / f"{top}.v").exists() else []
        runner.build(sources=sources() + extra, hdl_toplevel=top, build_args=["-g2012"],
                     timescale=("1ns", "1ps"), build_dir=top_build, always=True)
        for module in modules:
            xml = runner.test(test_module=module, hdl_toplevel=top, build_dir=top_build,
                              test_dir=top_build, seed=1, extra_env={"PYTHONPATH": str(TB)},
                              results_xml=str(top_build / f"{module}.xml"))
            n, f = get_results(xml)
            total += n
            failed += f
    print(f"tests = {total}")
    print(f"failures = {failed}")
    if total == 0:
        return 1
    return 0 if args.figure else (1 if failed else 0)


if __name__ == "__main__":
    sys.exit(main())
