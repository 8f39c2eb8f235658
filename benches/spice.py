"""Runs ngspice decks for the project's own benches, inside and outside signoff.

Inside a signoff command bench the models, corner and cells come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST; outside it (while designing, and for the
project's own tests) the same header is written here from the corner table of
signoff/shrewdclock.limits.toml and the cells are read from analog/.

The corners' own parameters (params = {coil_l_scale = ...} in that table) reach
every deck as `.param` lines of the header: signoff writes them into
$SIGNOFF_HEADER, corner_header() writes them from the same table. The coil model has
no default, so a deck without the parameter stops in ngspice ("Undefined parameter").

    python3 benches/spice.py DECK.sp --corner typ [--cells dco div2_ms ...] [--dir RUN]

prints what ngspice printed and exits non-zero when the simulation fails.
"""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"

LIMITS = ROOT / "signoff" / "shrewdclock.limits.toml"
# Parameters that every corner must give the decks: the coils' inductance against its
# design value (analog/coil_pi.sp reads it; it has no default there either).
CORNER_PARAMS = ("coil_l_scale",)


def read_corners(path=LIMITS):
    """The corners of the locked limits file: process, supply, temperature, passives,
    and their own parameters. The diode section follows the process as signoff's does."""
    with open(path, "rb") as fh:
        table = tomllib.load(fh)
    found = {}
    for c in table.get("corner", []):
        params = dict(c.get("params", {}))
        missing = [name for name in CORNER_PARAMS if name not in params]
        if missing:
            raise SystemExit(f"spice.py: corner '{c['name']}' of {path} gives no {', '.join(missing)}")
        p = c["process"]
        found[c["name"]] = dict(process=p, vdd=c["vdd"], temp=c["temp"], res=c.get("res", "typ"),
                                cap=c.get("cap", "typ"), hbt=c.get("hbt", "typ"),
                                dio=p if p in ("ss", "ff") else "tt", params=params)
    return found


CORNERS = read_corners()

# Every analog block, one file each; the coil model is an ideal R-L-C network
# (the kit has no inductor model), so it rides along as an include.
BLOCKS = ["bias_cgm", "dco", "div2_ms", "c2c", "spine_gate", "tspc_div2", "retime", "bbpd", "refbuf"]
INCLUDES = ["analog/coil_pi.sp"]


def corner_header(corner, seed=1):
    """The .lib lines, temperature, supply and the corner's own parameters (coil_l_scale),
    as signoff writes them."""
    if corner not in CORNERS:
        raise SystemExit(f"spice.py: unknown corner '{corner}' ({', '.join(CORNERS)})")
    c = CORNERS[corner]
    p = c["process"]
    return "\n".join([
        f"* {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{p}",
        f".lib {MODELS}/cornerMOShv.lib mos_{p}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{c['dio']}",
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        *(f".param {name}={value}" for name, value in c["params"].items()),
        "",
    ])


def corner_vdd(corner=None):
    """Supply voltage of the corner in force (signoff's, else the named one)."""
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    return CORNERS[corner or "typ"]["vdd"]


def spiceinit():
    """ngspice start-up file: the kit's compiled models, one thread, enough digits."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {OSDI}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return "\n".join(lines) + "\n"


def header_and_cells(corner="typ", cells=None, seed=1):
    """Model header and cell netlist: signoff's when it runs us, else our own."""
    head, net = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    text, have = "", ""
    if head and net:
        have = Path(head).read_text()
        text += f".include {head}\n.include {net}\n"
    else:
        text += corner_header(corner, seed)
        for name in (BLOCKS if cells is None else cells):
            text += f".include {ROOT / 'analog' / (name + '.sp')}\n"
    for inc in INCLUDES:
        # signoff's header already includes [spice] include (the coil model): once is enough
        if (ROOT / inc).exists() and str(ROOT / inc) not in have:
            text += f".include {ROOT / inc}\n"
    return text


def run(deck, workdir, corner="typ", cells=None, seed=1, timeout_s=None, name="deck"):
    """Write DECK (text, whose first line is its title) with the header spliced in after
    the title into WORKDIR and run ngspice in batch. Returns stdout; raises RuntimeError
    when ngspice fails or prints an error."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())
    title, _, body = deck.partition("\n")
    text = title + "\n" + header_and_cells(corner, cells, seed) + body
    copy_includes(text, workdir)
    path = workdir / f"{name}.sp"
    path.write_text(text)
    return batch(workdir, name, timeout_s)


def copy_includes(text, workdir):
    """Copy into WORKDIR/analog/ each project file that TEXT includes as
    `.include analog/NAME` (the levels above the cells), so that the run folder holds what
    ran and ngspice, run there, finds it."""
    local = Path(workdir) / "analog"
    if local.is_symlink():
        local.unlink()   # a run folder of an earlier version linked analog/ itself
    for inc in re.findall(r"^\.include\s+analog/(\S+)\s*$", text, re.M | re.I):
        local.mkdir(exist_ok=True)
        (local / inc).write_text((ROOT / "analog" / inc).read_text())


def write_bench(deck, workdir, files, name):
    """Write a plain bench deck of benches/ (DECK: its path, or its text) into WORKDIR as
    NAME.sp, with the files it .includes there: FILES (file name -> text: cells.sp,
    parameters, PWL sources, the transient's settings) and, under analog/, a copy of each
    project file that the deck includes as `.include analog/NAME` (the levels above the
    cells), so that the run folder holds what ran. Returns the deck's path."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())
    for fname, text in files.items():
        (workdir / fname).write_text(text)
    text = deck.read_text() if isinstance(deck, Path) else deck
    copy_includes(text, workdir)
    path = workdir / f"{name}.sp"
    path.write_text(text)
    return path


def run_bench(deck, workdir, files, name, timeout_s=None):
    """Run a plain bench deck of benches/ in WORKDIR (write_bench) in batch. Returns stdout;
    raises RuntimeError when ngspice fails or prints an error."""
    write_bench(deck, workdir, files, name)
    return batch(workdir, name, timeout_s)


def batch(workdir, name, timeout_s=None):
    """Run WORKDIR/NAME.sp in ngspice's batch mode there; its output goes to NAME.log.
    Returns stdout; raises RuntimeError when ngspice fails or prints an error."""
    workdir = Path(workdir)
    env = dict(os.environ, PDK_ROOT=str(PDK.parent), PDK="ihp-sg13g2")
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True, text=True,
                          timeout=timeout_s, env=env)
    out = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(out)
    bad = [line for line in out.splitlines()
           if re.search(r"\berror\b|could not find|simulation\(s\) aborted|Timestep too small", line, re.I)
           and "no error" not in line.lower()]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {workdir / name}.sp:\n" + "\n".join(bad[:20] or out.splitlines()[-20:]))
    return out


def figures(text):
    """Every 'name = number' line printed, as a dict (the last value of a name wins)."""
    found = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", text, re.M):
        found[m.group(1)] = float(m.group(2))
    return found


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("deck")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    ap.add_argument("--cells", nargs="*", default=None)
    ap.add_argument("--dir", default=None)
    a = ap.parse_args()
    deck = Path(a.deck).read_text()
    workdir = Path(a.dir or ROOT / "build" / "runs" / f"{Path(a.deck).stem}_{a.corner}")
    try:
        out = run(deck, workdir, a.corner, a.cells, name=Path(a.deck).stem)
    except RuntimeError as err:
        print(err, file=sys.stderr)
        return 1
    print(out)
    print(f"# run folder: {workdir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
