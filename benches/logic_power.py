"""The logic's power: switching activity from a gate-level simulation of the locked
loop, and OpenSTA's report_power on the netlist with that activity.

    logic_power(workdir, netlist_v, spef, regs, dco=..., ...) -> dict

1. activity(): the netlist of clkgen (the kit's sg13g2_stdcell Verilog models, Icarus,
   zero delay) in the wrapper tb/clkgen_power.v, closed against the fitted loop model's
   DCO, divider and detector through cocotb as the logic's cocotb tests close it
   (tb/models.py's ClkgenEnv, model/loop.py's Dco), started as the loop bench starts it:
   the registers `regs` that differ from their reset values (the bench's preload:
   PRELOAD, PRE_C, PRE_INT, PRE_FRAC) written through APB while en is low, pclk at the
   SDC's 50 MHz. The run goes to the lock, LOCK_DELAY reference cycles more (the loop
   bench's analog power window starts 2 reference cycles after the lock), then dumps a
   VCD of u_clkgen over a window of `window` reference cycles only (tb/power_window.py).
2. sta_power(): OpenSTA with the typical Liberty, the netlist, the SPEF when given, the
   SDC when given, the SDC's three clocks at the periods the window's own edges give
   (clock_periods(): clk_fb locked at 125 MHz, clk_ref 125 MHz, pclk 50 MHz; OpenSTA
   takes a clock network's rate from its clock, not from the VCD), read_vcd of the
   window, then report_activity_annotation (pins with activity from the VCD against
   all pins) and report_power: the total and its split (internal, switching, leakage;
   sequential, combinational, clock).
The netlist's run is checked edge for edge against the RTL's from the same start (a race
of zero-delay cells would part them). Every step raises RuntimeError when it fails or
its report can't be parsed; a pin left without activity from the VCD is a missing
measurement and fails the run too.

By hand, on a netlist of your own (default: Yosys synthesis of clkgen with
tb/synth.sh's script into the run folder, no SPEF), with the DCO of the extracted cell's
typical bench figures (docs/blocks/dco.md) and the preload of its 4.0 GHz code:
    python3 benches/logic_power.py [--netlist V] [--spef S] [--sdc SDC] [--dir D]
                                   [--window 128]
prints power_logic_mw and its split, the pins annotated, and the times of both steps.
"""
import argparse
import atexit
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))
import registers  # noqa: E402

T_REF_PS = 8000            # reference period
PCLK_PS = 20000            # the SDC's pclk (50 MHz, the datasheet's least APB clock)
LOCK_DELAY = 2             # reference cycles from the lock to the window (benches/loop.py's power window)
START_OFFSET_PS = 2000     # the window starts a quarter period after a reference edge: no edge on it
LOCK_LIMIT = 1000          # reference cycles from en within which the lock must come
RESIDUE_PS = 300.0         # clk_fb's first edge after the re-phase, after the reference (tb/models.py)
WRAPPER = "clkgen_power"   # tb/clkgen_power.v
SCOPE = f"{WRAPPER}/u_clkgen"


def kit_paths():
    """The kit's typical Liberty and the standard cells' Verilog models."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    ref = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    out = dict(lib=ref / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
               cells=ref / "verilog" / "sg13g2_stdcell.v", udp=ref / "verilog" / "sg13g2_udp.v")
    for p in out.values():
        if not p.is_file():
            raise RuntimeError(f"kit file missing: {p}")
    return out


def rtl_sources():
    pkg = ROOT / "rtl" / "reg_defaults_pkg.sv"
    return [pkg] + sorted(p for p in (ROOT / "rtl").glob("*.sv") if p != pkg)


def run(cmd, cwd, log, timeout_s):
    """Runs cmd, its output into log; raises when it fails or outlasts timeout_s."""
    try:
        proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as err:
        raise RuntimeError(f"{cmd[0]} timed out after {timeout_s} s (log {log})") from err
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        tail = "\n".join((proc.stdout + proc.stderr).splitlines()[-15:])
        raise RuntimeError(f"{cmd[0]} failed ({proc.returncode}), log {log}:\n{tail}")
    return proc.stdout + proc.stderr


# ----------------------------------------------------------------------------------
# The development netlist: tb/synth.sh's synthesis, written out
# ----------------------------------------------------------------------------------

def synthesise(workdir):
    """clkgen synthesised by Yosys to sg13g2_stdcell at typ with tb/synth.sh's script
    (read_slang, flatten, dfflibmap, abc, no latch outside the kit's clock gate), written to
    workdir/clkgen.v."""
    workdir.mkdir(parents=True, exist_ok=True)
    lib = kit_paths()["lib"]
    netlist = workdir / "clkgen.v"
    srcs = " ".join(str(p) for p in rtl_sources())
    # the kit's cells as blackboxes first: rtl/clk_gate.sv instantiates its clock gate
    # under SYNTHESIS, as ORFS's read_slang defines it
    script = f"""
      read_liberty -lib {lib}
      read_slang -D SYNTHESIS {srcs} --top clkgen
      hierarchy -check -top clkgen
      proc
      check -assert
      select -assert-none t:$dlatch t:$adlatch t:$dlatchsr
      synth -top clkgen -flatten
      select -assert-none t:$_DLATCH_* t:$_DLATCHSR_*
      dfflibmap -liberty {lib}
      abc -liberty {lib}
      opt_clean
      select -assert-none t:sg13g2_dlh* t:sg13g2_dll* t:sg13g2_lgcp*
      tee -q -o {workdir / 'clkgen.stat'} stat -liberty {lib}
      write_verilog -noattr {netlist}
    """
    (workdir / "synth.ys").write_text(script)
    env = dict(os.environ, TMPDIR="/tmp")    # abc's scratch files
    proc = subprocess.run(["yosys", "-q", "-l", str(workdir / "synth.log"), "-s", str(workdir / "synth.ys")],
                          capture_output=True, text=True, env=env, timeout=600)
    if proc.returncode != 0 or not netlist.is_file():
        raise RuntimeError(f"yosys failed, log {workdir / 'synth.log'}")
    return netlist


# ----------------------------------------------------------------------------------
# 1. Activity: the locked window in a gate-level simulation
# ----------------------------------------------------------------------------------

def register_writes(regs):
    """The registers of `regs` that differ from their reset values, as APB writes; a
    register that differs but has no APB address (fixed at build) raises."""
    import models
    defaults = registers.defaults()
    writes, fixed = {}, []
    for name, value in regs.items():
        if name not in defaults:
            raise RuntimeError(f"unknown register {name}")
        if int(value) == defaults[name]:
            continue
        if name in models.INDEX:
            writes[name] = int(value)
        else:
            fixed.append(name)
    if fixed:
        raise RuntimeError(f"registers fixed at build differ from the netlist's: {fixed}")
    return writes


def dco_fields(dco):
    d = dict(dco.__dict__)
    d["coarse_steps_hz"] = {str(k): float(v) for k, v in d.get("coarse_steps_hz", {}).items()}
    return d


def vcd_span(vcd):
    """First and last time stamps of a VCD, in its own units."""
    first = last = None
    with open(vcd, "rb") as fh:
        for line in fh:
            if line.startswith(b"#"):
                first = int(line[1:])
                break
        if first is None:
            raise RuntimeError(f"{vcd}: no time stamp")
        fh.seek(0, os.SEEK_END)
        size = fh.tell()
        fh.seek(max(0, size - 65536))
        stamps = [ln for ln in fh.read().split(b"\n") if ln.startswith(b"#")]
    last = int(stamps[-1][1:]) if stamps else first
    return first, last


def activity(workdir, netlist_v, regs, dco, window=128, rtl=False):
    """The locked window's VCD of the netlist (or of rtl/ when rtl is True); returns
    dict(vcd, scope, run facts of tb/power_window.py, activity_s)."""
    from cocotb_tools.runner import Icarus, get_results

    class IcarusVcd(Icarus):
        """cocotb's Icarus runner with vvp's VCD writer: it passes -none (no waves)
        or -fst, either of which would override tb/clkgen_power.v's $dumpfile."""

        def _test_command(self):
            return [[("-vcd" if a == "-none" else a) for a in cmd] for cmd in super()._test_command()]

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    kit = kit_paths()
    vcd = workdir / "window.vcd"
    result = workdir / "window.json"
    for p in (vcd, result):
        p.unlink(missing_ok=True)
    cfg = dict(dco=dco_fields(dco), writes=register_writes(regs), window=int(window), lock_delay=LOCK_DELAY,
               lock_limit=LOCK_LIMIT, pclk_ps=PCLK_PS, residue_ps=RESIDUE_PS, start_offset_ps=START_OFFSET_PS,
               result=str(result))
    (workdir / "window_cfg.json").write_text(json.dumps(cfg, indent=1) + "\n")
    if rtl:
        sources = rtl_sources()
    else:
        sources = [kit["cells"], kit["udp"], Path(netlist_v).resolve()]
    sources = sources + [ROOT / "tb" / f"{WRAPPER}.v"]
    t0 = time.time()
    runner = IcarusVcd()
    build = workdir / "sim_build"
    try:
        runner.build(sources=sources, hdl_toplevel=WRAPPER, build_args=["-g2012"], timescale=("1ns", "1ps"),
                     build_dir=build, always=True, log_file=workdir / "build.log")
        xml = runner.test(test_module="power_window", hdl_toplevel=WRAPPER, build_dir=build, test_dir=workdir,
                          seed=1, plusargs=[f"+vcd={vcd}"], results_xml=str(workdir / "window.xml"),
                          extra_env={"PYTHONPATH": str(ROOT / "tb"),
                                     "LOGIC_POWER_CFG": str(workdir / "window_cfg.json")},
                          log_file=workdir / "window.log")
    except (SystemExit, Exception) as err:   # the runner exits on a failed build or simulator
        raise RuntimeError(f"activity simulation failed ({err}); logs in {workdir}") from err
    n, failed = get_results(xml)
    if n != 1 or failed:
        raise RuntimeError(f"activity simulation: {n} tests, {failed} failed (log {workdir / 'window.log'})")
    if not result.is_file() or not vcd.is_file():
        raise RuntimeError(f"activity simulation wrote no {'result' if not result.is_file() else 'VCD'}")
    facts = json.loads(result.read_text())
    # The window is [t0, t1]: the dump starts at t0, and its last stamp is the
    # simulation's end; OpenSTA takes the activity over the file's first to last stamp
    # (tests/test_logic_power.py), so the last stamp must be t1.
    first, last = vcd_span(vcd)
    t0_ps, t1_ps = round(facts["t0_ps"]), round(facts["t1_ps"])
    if first != t0_ps or last > t1_ps:
        raise RuntimeError(f"VCD spans {first}..{last} ps, the window {t0_ps}..{t1_ps} ps")
    if last < t1_ps:
        with open(vcd, "a") as fh:
            fh.write(f"#{t1_ps}\n")
    facts.update(vcd=vcd, scope=SCOPE, activity_s=time.time() - t0, window_cycles=int(window))
    return facts


# ----------------------------------------------------------------------------------
# 2. OpenSTA: report_power with the window's activity
# ----------------------------------------------------------------------------------

GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
FLOAT = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def parse_power(text):
    """report_power's group table: {group: {internal, switching, leakage, total}} in W."""
    out = {}
    for g in GROUPS:
        m = re.search(rf"^{g}\s+{FLOAT}\s+{FLOAT}\s+{FLOAT}\s+{FLOAT}", text, re.MULTILINE)
        if not m:
            raise RuntimeError(f"report_power: no line for {g}")
        out[g.lower()] = dict(zip(("internal", "switching", "leakage", "total"), map(float, m.groups())))
    return out


def parse_annotation(text):
    """read_vcd's "Annotated N pin activities." and report_activity_annotation's table:
    ({source: pins}, e.g. {'vcd': 37497, 'unannotated': 0}, [unannotated pin names])."""
    m = re.search(r"^Annotated (\d+) pin activities\.\s*$", text, re.MULTILINE)
    if not m:
        raise RuntimeError("read_vcd: no 'Annotated N pin activities.' line")
    if "@@annotation" not in text or "Unannotated pins:" not in text:
        raise RuntimeError("report_activity_annotation: no report")
    table, tail = text.split("@@annotation")[1].split("Unannotated pins:")
    counts = {}
    for ln in table.splitlines():
        mm = re.match(r"^(\w+)\s+(\d+)$", ln.strip())
        if mm:
            counts[mm.group(1)] = int(mm.group(2))
        elif ln.strip():
            raise RuntimeError(f"report_activity_annotation: line not understood: {ln!r}")
    if "unannotated" not in counts or counts.get("vcd") != int(m.group(1)):
        raise RuntimeError(f"report_activity_annotation: counts {counts} against read_vcd's {m.group(1)}")
    missing = [ln.strip() for ln in tail.split("@@power")[0].splitlines() if ln.strip()]
    if len(missing) != counts["unannotated"]:
        raise RuntimeError(f"report_activity_annotation: {len(missing)} pins listed, {counts['unannotated']} counted")
    return counts, missing


# The SDC's clocks (flow/clkgen.sdc) with clk_fb at its locked 125 MHz: {name: (port, ns)}.
# OpenSTA takes a clock network's activity from its clock's period, not from the VCD
# (tests/test_logic_power.py), so clock_periods() sets each period from the window's own
# count of the clock's edges, and checks it against these.
CLOCKS = dict(clk_fb=("clk_fb", 8.0), clk_ref=("clk_ref", 8.0), pclk=("pclk", PCLK_PS / 1000))
CLOCK_TOL = 0.02            # a clock's rate in the window against its nominal


def clock_periods(vcd, scope, t0_ps, t1_ps, clocks=CLOCKS):
    """Each clock's period from the VCD: 2 (t1 - t0) / its port's transitions in the
    window; raises when a clock is missing or off its nominal by more than CLOCK_TOL."""
    want = scope.split("/")
    ids, path = {}, []
    with open(vcd) as fh:
        for line in fh:
            tok = line.split()
            if not tok:
                continue
            if tok[0] == "$scope":
                path.append(tok[2])
            elif tok[0] == "$upscope":
                path.pop()
            elif tok[0] == "$var" and path == want and tok[4] in {p for p, _ in clocks.values()}:
                ids[tok[3]] = tok[4]
            elif tok[0] == "$enddefinitions":
                break
        count = dict.fromkeys(ids.values(), 0)
        for line in fh:
            if len(line) > 1 and line[0] in "01xz" and line[1:].strip() in ids:
                count[ids[line[1:].strip()]] += 1
    out = {}
    for name, (port, ns) in clocks.items():
        n = count.get(port, 0) - 1 if port in count else 0   # the $dumpvars value is no transition
        if n <= 0:
            raise RuntimeError(f"VCD: no transitions of clock {name} (port {port}) in {scope}")
        period_ns = 2 * (t1_ps - t0_ps) / n / 1000
        if abs(period_ns / ns - 1) > CLOCK_TOL:
            raise RuntimeError(f"clock {name}: {period_ns:.4f} ns in the window, nominal {ns} ns")
        out[name] = (port, period_ns)
    return out


def sta_tcl(lib, netlist_v, spef, sdc, vcd, scope, top="clkgen", clocks=CLOCKS):
    """OpenSTA's script: the design, the SDC when given, then the clocks (a clock of the
    SDC's name is made again at the period given here), the SPEF, the VCD, the reports."""
    lines = [f"read_liberty {lib}", f"read_verilog {netlist_v}", f"link_design {top}"]
    if sdc:
        lines.append(f"read_sdc {sdc}")
    for name, (port, ns) in clocks.items():
        lines.append(f"create_clock -name {name} -period {ns:.6g}" + (f" [get_ports {port}]" if port else ""))
    if spef:
        # the routed netlist has its clock tree: the clocks' slews from it, not ideal
        lines += [f"read_spef {spef}", "set_propagated_clock [all_clocks]"]
    lines += [f"read_vcd -scope {scope} {vcd}",
              "puts \"@@annotation\"",
              "report_activity_annotation -report_unannotated",
              "puts \"@@power\"",
              "report_power -digits 6",
              "puts \"@@end\""]
    return "\n".join(lines) + "\n"


def sta_power(workdir, netlist_v, spef, vcd, scope, sdc=None, top="clkgen", clocks=CLOCKS, timeout_s=900):
    """OpenSTA's power of the netlist with the VCD's activity: {groups (W), annotation
    (pins by source), unannotated (names), sta_s, warnings}; raises on any failure."""
    workdir = Path(workdir).resolve()
    kit = kit_paths()
    tcl = workdir / "power.tcl"
    tcl.write_text(sta_tcl(kit["lib"], Path(netlist_v).resolve(), Path(spef).resolve() if spef else None,
                           Path(sdc).resolve() if sdc else None, Path(vcd).resolve(), scope, top, clocks))
    t0 = time.time()
    out = run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(tcl)], workdir,
              workdir / "power.log", timeout_s)
    errors = [ln for ln in out.splitlines() if re.match(r"^(Error|\[ERROR)", ln)]
    if errors or "@@end" not in out:
        raise RuntimeError("sta: " + ("\n".join(errors[:10]) or "the script stopped early") +
                           f" (log {workdir / 'power.log'})")
    counts, missing = parse_annotation(out)
    groups = parse_power(out.split("@@power")[1])
    warnings = [ln for ln in out.splitlines() if ln.startswith("Warning")]
    left_out = spef_left_out(warnings, spef)
    return dict(groups=groups, annotation=counts, unannotated=missing, sta_s=time.time() - t0,
                warnings=warnings, spef_left_out=left_out)


# Cells the flow places that its netlist leaves out: the antenna diodes (no function and
# no power of their own; only their pin capacitance is lost, a few fF on a few nets)
PHYSICAL_ONLY = ("sg13g2_antennanp",)


def spef_left_out(warnings, spef):
    """OpenSTA's warnings must all be the SPEF's instances that the netlist leaves out
    ("instance X:A not found", "net X not found"), and each of those a physical-only
    cell (PHYSICAL_ONLY, its type read from the SPEF); returns their names. Any other
    warning raises."""
    names, other = set(), []
    for ln in warnings:
        m = re.match(r"Warning 16(?:48|50): .*?, (?:instance (\S+):\S+|net (\S+)) not found\.$", ln)
        if m and spef:
            names.add(m.group(1) or m.group(2))
        else:
            other.append(ln)
    if other:
        raise RuntimeError("sta: " + " | ".join(other[:5]))
    if not names:
        return []
    text = Path(spef).read_text()
    ids = {name: key for key, name in re.findall(r"^(\*\d+) (\S+)$", text.split("*PORTS")[0], re.MULTILINE)
           if name in names}
    bad = []
    for name in sorted(names):
        cell = re.search(rf"^\*I \{ids[name]}:\S+ \w \*D (\S+)$", text, re.MULTILINE) if name in ids else None
        if not cell or cell.group(1) not in PHYSICAL_ONLY:
            bad.append(f"{name} ({cell.group(1) if cell else 'not in the SPEF'})")
    if bad:
        raise RuntimeError(f"sta: the SPEF holds cells the netlist has not: {bad[:5]}")
    return sorted(names)


# ----------------------------------------------------------------------------------
# Both
# ----------------------------------------------------------------------------------

def logic_power(workdir, netlist_v, spef, regs, dco=None, window=128, sdc=None, timeout_s=900):
    """The logic's power in the locked state: activity() then sta_power(). Returns the
    figures in mW (total, internal, switching, leakage; sequential, combinational,
    clock), the pins annotated from the VCD against all, and both steps' times.
    Raises RuntimeError when a step fails, a report can't be parsed, or a pin has no
    activity from the VCD."""
    if dco is None:
        raise RuntimeError("logic_power: no DCO (the fitted loop model's)")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    act = activity(workdir / "activity", netlist_v, regs, dco, window=window)
    # The zero-delay netlist against the RTL, edge for edge from the same start: a race
    # of zero-delay cells (a clock tree's buffers) would show as a different run
    ref = activity(workdir / "rtl", netlist_v, regs, dco, window=window, rtl=True)
    if act["trace"] != ref["trace"]:
        k = next((i for i, (a, b) in enumerate(zip(act["trace"], ref["trace"])) if a != b),
                 min(len(act["trace"]), len(ref["trace"])))
        raise RuntimeError(f"the netlist's run departs from the RTL's at clk_fb edge {k} "
                           f"(netlist {act['trace'][k:k + 1]}, RTL {ref['trace'][k:k + 1]})")
    clocks = clock_periods(act["vcd"], act["scope"], act["t0_ps"], act["t1_ps"])
    sta = sta_power(workdir / "activity", netlist_v, spef, act["vcd"], act["scope"], sdc=sdc, clocks=clocks,
                    timeout_s=timeout_s)
    ann = sta["annotation"]
    pins = sum(ann.values())
    if ann.get("unannotated", 0):
        raise RuntimeError(f"{ann['unannotated']} of {pins} pins have no activity from the VCD "
                           f"(first: {sta['unannotated'][:5]}); log {workdir / 'activity' / 'power.log'}")
    g = sta["groups"]
    mw = lambda w: 1e3 * w  # noqa: E731
    out = dict(
        power_logic_mw=mw(g["total"]["total"]),
        internal_mw=mw(g["total"]["internal"]), switching_mw=mw(g["total"]["switching"]),
        leakage_mw=mw(g["total"]["leakage"]),
        sequential_mw=mw(g["sequential"]["total"]), combinational_mw=mw(g["combinational"]["total"]),
        clock_mw=mw(g["clock"]["total"]), macro_mw=mw(g["macro"]["total"]), pad_mw=mw(g["pad"]["total"]),
        groups_w=g, pins_vcd=ann.get("vcd", 0), pins_total=pins, window_cycles=act["window_cycles"],
        lock_ref_cycles=act["lock_ref_cycles"], window_fb_edges=act["window_fb_edges"],
        fb_edges_matching_rtl=len(act["trace"]), rtl_s=ref["activity_s"],
        clock_periods_ns={k: v[1] for k, v in clocks.items()}, spef_left_out=sta["spef_left_out"],
        activity_s=act["activity_s"], sta_s=sta["sta_s"], spef=str(spef) if spef else None,
        sdc=str(sdc) if sdc else None, netlist=str(netlist_v), run_dir=str(workdir))
    (workdir / "logic_power.json").write_text(json.dumps(out, indent=1, default=str) + "\n")
    return out


# ----------------------------------------------------------------------------------
# Beside the loop bench: the flow, then the window, in one background process
# ----------------------------------------------------------------------------------

def start_beside(workdir):
    """Starts, in the background, the routed netlist (benches/flow.py's run_flow, 1
    thread) and then logic_power() on it with the registers and DCO that send() gives
    it on its standard input. For the loop bench at typ: it runs beside the transistor
    run; join() takes its figures."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "logic_power.json").unlink(missing_ok=True)
    log = open(workdir / "beside.log", "w")
    proc = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), "--beside", "--dir", str(workdir)],
                            stdin=subprocess.PIPE, stdout=log, stderr=subprocess.STDOUT, text=True)
    atexit.register(lambda: proc.poll() is None and proc.kill())   # never outlives the bench
    return dict(proc=proc, dir=workdir, log=log)


def send(job, regs, dco):
    """The loop bench's registers (with its preload) and fitted DCO, to the background run."""
    try:
        job["proc"].stdin.write(json.dumps(dict(regs=dict(regs), dco=dco_fields(dco))))
        job["proc"].stdin.close()
    except (BrokenPipeError, OSError):
        pass                                   # it has stopped: join() says why


def stop(job):
    """Ends the background run (the loop bench stopped before its end)."""
    if job["proc"].poll() is None:
        job["proc"].kill()
    job["proc"].wait()
    job["log"].close()


def join(job, timeout_s=1200):
    """Waits for the background run at most timeout_s; returns (figures, None) or
    (None, why)."""
    proc = job["proc"]
    try:
        if proc.stdin and not proc.stdin.closed:
            proc.stdin.close()
        proc.wait(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        stop(job)
        return None, f"the flow and the logic's window outlasted the transistor run by {timeout_s} s"
    job["log"].close()
    result = job["dir"] / "logic_power.json"
    if proc.returncode != 0 or not result.is_file():
        tail = [ln for ln in (job["dir"] / "beside.log").read_text().splitlines() if ln.strip()][-3:]
        return None, f"exit {proc.returncode}, log {job['dir'] / 'beside.log'}: " + " | ".join(tail)
    return json.loads(result.read_text()), None


def beside(workdir):
    """start_beside()'s process: run_flow, then the registers and DCO from stdin, then
    logic_power() on the routed netlist with its SPEF and SDC."""
    import loop as loop_model
    sys.path.insert(0, str(HERE))
    import flow                                # benches/flow.py
    t0 = time.time()
    design = flow.run_flow(workdir / "flow", threads=1, drc=False)
    print(f"# flow: {time.time() - t0:.0f} s, netlist {design['netlist']}", flush=True)
    msg = sys.stdin.read()
    if not msg.strip():
        raise RuntimeError("no registers from the loop bench (its probe failed?)")
    msg = json.loads(msg)
    d = dict(msg["dco"])
    d["coarse_steps_hz"] = {int(k): v for k, v in d.get("coarse_steps_hz", {}).items()}
    res = logic_power(workdir / "power", design["netlist"], design["spef"], msg["regs"],
                      dco=loop_model.Dco(**d), sdc=design["sdc"])
    res["flow_minutes"] = design.get("minutes")
    (workdir / "logic_power.json").write_text(json.dumps(res, indent=1, default=str) + "\n")
    print_figures(res)
    return 0


def typ_dco():
    """For runs by hand: the DCO of the extracted cell's typical bench figures
    (docs/blocks/dco.md, bench dco in the clean-clone CI run of 0b2dfd9): code 32 for
    4.0 GHz at fine 16 with the cell parked, fine unit 0.9807 MHz (15 to 16), kp_acq
    356.5 kHz, kp_trk 100.3 kHz, coarse step 13 MHz."""
    import loop as loop_model
    kfine = 0.9807e6
    return loop_model.Dco(f0_hz=4.0e9 - 16 * kfine, code0=32, kfine_hz=kfine, kp_acq_hz=356.5e3,
                          kp_trk_hz=100.3e3, coarse_step_hz=13e6)


def print_figures(res):
    for k in ("power_logic_mw", "internal_mw", "switching_mw", "leakage_mw", "sequential_mw",
              "combinational_mw", "clock_mw"):
        print(f"{k} = {res[k]:.4f}")
    print(f"pins_vcd = {res['pins_vcd']}")
    print(f"pins_total = {res['pins_total']}")
    print(f"window_cycles = {res['window_cycles']}")
    print(f"lock_ref_cycles = {res['lock_ref_cycles']}")
    for name, ns in res["clock_periods_ns"].items():
        print(f"{name}_period_ns = {ns:.4f}")
    print(f"fb_edges_matching_rtl = {res['fb_edges_matching_rtl']}")
    print(f"spef_cells_left_out = {len(res['spef_left_out'])}")
    print(f"activity_s = {res['activity_s']:.1f}")
    print(f"sta_s = {res['sta_s']:.1f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlist", default=None, help="netlist of clkgen (default: Yosys into the run folder)")
    ap.add_argument("--spef", default=None)
    ap.add_argument("--sdc", default=None)
    ap.add_argument("--window", type=int, default=128, help="reference cycles of the locked window")
    ap.add_argument("--dir", default=str(ROOT / "build" / "runs" / "logic_power"))
    ap.add_argument("--beside", action="store_true",
                    help="the loop bench's background run: the flow, then the registers from stdin")
    a = ap.parse_args()
    workdir = Path(a.dir).resolve()
    t0 = time.time()
    if a.beside:
        try:
            return beside(workdir)
        except (RuntimeError, OSError, ValueError, ImportError) as err:
            print(f"logic_power.py: {type(err).__name__}: {err}", file=sys.stderr)
            return 1
    try:
        netlist = Path(a.netlist) if a.netlist else synthesise(workdir / "synth")
        dco = typ_dco()
        regs = dict(registers.defaults(), PRELOAD=1, PRE_C=dco.code0,
                    PRE_INT=round((4.0e9 - dco.f0_hz) / dco.kfine_hz * 1024), PRE_FRAC=0)
        res = logic_power(workdir, netlist, a.spef, regs, dco=dco, window=a.window, sdc=a.sdc)
    except RuntimeError as err:
        print(f"logic_power.py: {err}", file=sys.stderr)
        return 1
    print_figures(res)
    print(f"# wall time {time.time() - t0:.0f} s, run folder {workdir}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
