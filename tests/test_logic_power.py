"""benches/logic_power.py's measurement on a netlist whose answer is computed by hand
from the kit's typical Liberty: two sg13g2_inv_1 in a chain, input a toggling every
5 ns over a window that starts at 100 ns (VCD written here, of known toggle rate), the
output loaded with 23.4 fF, a 96.6 ps input slew.

By hand, D = 80 transitions / 400 ns = 2e8 /s, duty 0.5, V = 1.2 V:
  switching  0.5 C V^2 D a net driven by a cell: n1 (u2's A, its largest capacitance of
             the Liberty's ranges) and y (23.4 fF)
  internal   each inverter: (E(Y rise) + E(Y fall)) D / 2, E from the Liberty's
             rise_power / fall_power tables at the cell's input slew and load
             (bilinear); u2's input slews are u1's rise_transition / fall_transition
  leakage    each inverter: the states' leakage weighted by duty 0.5
With a made a clock, OpenSTA takes its net's rate from the clock's period, not from
the VCD (it warns when they differ): logic_power sets each clock's period from the
window's own count of its edges (clock_periods), which this checks on the VCD here.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic_power as lp  # noqa: E402

V = 1.2
T0_PS, HALF_PS, N_TOGGLES = 100_000, 5_000, 80
D = N_TOGGLES / (N_TOGGLES * HALF_PS * 1e-12)      # transitions a second
SLEW_NS, LOAD_PF = 0.0966, 0.0234

NETLIST = """module tiny (a, y);
  input a;
  output y;
  wire a, y, n1;
  sg13g2_inv_1 u1 (.A(a), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(y));
endmodule
"""


def vcd_text():
    """tb.dut's nets and its cells' pins, as Icarus dumps them: a, y, n1; u1.A, u1.Y;
    u2.A, u2.Y, from T0 to T0 + 80 half periods."""
    head = ["$timescale 1ps $end", "$scope module tb $end", "$scope module dut $end",
            "$var wire 1 ! a $end", "$var wire 1 \" y $end", "$var wire 1 # n1 $end",
            "$scope module u1 $end", "$var wire 1 ! A $end", "$var wire 1 # Y $end", "$upscope $end",
            "$scope module u2 $end", "$var wire 1 # A $end", "$var wire 1 \" Y $end", "$upscope $end",
            "$upscope $end", "$upscope $end", "$enddefinitions $end",
            f"#{T0_PS}", "$dumpvars", "0!", "1#", "0\"", "$end"]
    body, a = [], 0
    for k in range(1, N_TOGGLES + 1):
        a ^= 1
        body += [f"#{T0_PS + k * HALF_PS}", f"{a}!", f"{1 - a}#", f"{a}\""]
    return "\n".join(head + body) + "\n"


# ---- the Liberty, read by hand ----

def cell_text(lib_text, cell):
    i = lib_text.index(f"cell ({cell})")
    depth, j = 0, lib_text.index("{", i)
    for k in range(j, len(lib_text)):
        depth += {"{": 1, "}": -1}.get(lib_text[k], 0)
        if depth == 0:
            return lib_text[i:k + 1]
    raise ValueError(cell)


def table(text, name):
    """The first table `name (template) { index_1 ... index_2 ... values ... }` in text."""
    m = re.search(name + r"\s*\(\w+\)\s*\{(.*?)\}", text, re.DOTALL)
    body = m.group(1)
    nums = lambda s: [float(x) for x in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", s)]  # noqa: E731
    i1 = nums(re.search(r"index_1\s*\(\"(.*?)\"\)", body).group(1))
    i2 = nums(re.search(r"index_2\s*\(\"(.*?)\"\)", body).group(1))
    vals = nums(re.search(r"values\s*\((.*?)\);", body, re.DOTALL).group(1))
    return np.array(i1), np.array(i2), np.array(vals).reshape(len(i1), len(i2))


def bilinear(tab, x, y):
    i1, i2, v = tab
    a = int(np.clip(np.searchsorted(i1, x) - 1, 0, len(i1) - 2))
    b = int(np.clip(np.searchsorted(i2, y) - 1, 0, len(i2) - 2))
    fx = (x - i1[a]) / (i1[a + 1] - i1[a])
    fy = (y - i2[b]) / (i2[b + 1] - i2[b])
    return ((1 - fx) * (1 - fy) * v[a, b] + fx * (1 - fy) * v[a + 1, b]
            + (1 - fx) * fy * v[a, b + 1] + fx * fy * v[a + 1, b + 1])


def by_hand():
    """{internal, switching, leakage} in W of the two inverters, from the Liberty."""
    inv = cell_text(lp.kit_paths()["lib"].read_text(), "sg13g2_inv_1")
    pin_a = inv[inv.index("pin (A)"):]
    # the largest of A's rise and fall capacitance ranges (OpenSTA's max analysis)
    c_a = max(float(x) for pair in re.findall(r"_capacitance_range \(([\d.]+), ([\d.]+)\)", pin_a)
              for x in pair)
    e_rise, e_fall = table(inv, "rise_power"), table(inv, "fall_power")
    tr_rise, tr_fall = table(inv, "rise_transition"), table(inv, "fall_transition")
    # u1: input slew SLEW_NS, load u2's A
    u1 = bilinear(e_rise, SLEW_NS, c_a) + bilinear(e_fall, SLEW_NS, c_a)
    # u2: n1 rises (u1's Y rise) for u2's Y fall and falls for u2's Y rise
    u2 = bilinear(e_fall, bilinear(tr_rise, SLEW_NS, c_a), LOAD_PF) + \
        bilinear(e_rise, bilinear(tr_fall, SLEW_NS, c_a), LOAD_PF)
    internal = (u1 + u2) * 1e-12 * D / 2                  # pJ a transition pair
    switching = 0.5 * (c_a + LOAD_PF) * 1e-12 * V ** 2 * D
    leak = [float(x) for x in re.findall(r"leakage_power \(\) \{\s*value : ([\d.]+);", inv)]
    leakage = 2 * 0.5 * sum(leak) * 1e-12
    return dict(internal=internal, switching=switching, leakage=leakage)


@pytest.fixture(scope="module")
def tiny_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("tiny")
    (work / "tiny.v").write_text(NETLIST)
    (work / "tiny.vcd").write_text(vcd_text())
    (work / "tiny.sdc").write_text(f"set_input_transition {SLEW_NS} [get_ports a]\n"
                                   f"set_load {LOAD_PF} [get_ports y]\n")
    res = lp.sta_power(work, work / "tiny.v", None, work / "tiny.vcd", "tb/dut", sdc=work / "tiny.sdc",
                       top="tiny", clocks={"vclk": (None, 10.0)})
    return work, res


def clocked(work, period_ns):
    return lp.sta_power(work, work / "tiny.v", None, work / "tiny.vcd", "tb/dut", sdc=work / "tiny.sdc",
                        top="tiny", clocks={"a_clk": ("a", period_ns)})["groups"]


def test_every_pin_from_the_vcd(tiny_run):
    _, res = tiny_run
    assert res["annotation"] == {"vcd": 6, "unannotated": 0}
    assert res["unannotated"] == []


def test_power_by_hand(tiny_run):
    _, res = tiny_run
    want = by_hand()
    got = res["groups"]["combinational"]
    for k in ("internal", "switching", "leakage"):
        assert got[k] == pytest.approx(want[k], rel=0.01), k
    assert res["groups"]["total"]["total"] == pytest.approx(sum(want.values()), rel=0.01)
    assert res["groups"]["sequential"]["total"] == 0.0


def test_a_clock_net_runs_at_its_clock_period(tiny_run):
    """a as a clock: the period clock_periods() takes from the VCD gives the hand answer;
    another period is refused."""
    work, _ = tiny_run
    periods = lp.clock_periods(work / "tiny.vcd", "tb/dut", T0_PS, T0_PS + N_TOGGLES * HALF_PS,
                               clocks={"a_clk": ("a", 10.0)})
    assert periods["a_clk"][1] == pytest.approx(10.0)
    want = by_hand()["switching"]
    assert clocked(work, periods["a_clk"][1])["clock"]["switching"] == pytest.approx(want, rel=0.01)
    # a clock period off the VCD's: OpenSTA warns (1452) and takes the period's rate;
    # logic_power refuses any warning
    with pytest.raises(RuntimeError, match="1452"):
        clocked(work, 20.0)
    with pytest.raises(RuntimeError):
        lp.clock_periods(work / "tiny.vcd", "tb/dut", T0_PS, T0_PS + N_TOGGLES * HALF_PS,
                         clocks={"a_clk": ("a", 8.0)})


def test_vcd_span(tiny_run):
    work, _ = tiny_run
    assert lp.vcd_span(work / "tiny.vcd") == (T0_PS, T0_PS + N_TOGGLES * HALF_PS)


def test_a_pin_without_activity_is_reported(tmp_path):
    """y's and u2's pins left out of the VCD: OpenSTA propagates an activity to them,
    and the parse lists them as unannotated (logic_power fails on them)."""
    (tmp_path / "tiny.v").write_text(NETLIST)
    text = vcd_text().replace("$var wire 1 \" y $end", "").replace(
        "$scope module u2 $end\n$var wire 1 # A $end\n$var wire 1 \" Y $end\n$upscope $end\n", "")
    text = "\n".join(ln for ln in text.splitlines() if not ln.endswith("\""))
    (tmp_path / "tiny.vcd").write_text(text + "\n")
    res = lp.sta_power(tmp_path, tmp_path / "tiny.v", None, tmp_path / "tiny.vcd", "tb/dut",
                       top="tiny", clocks={"vclk": ("a", 10.0)})
    assert res["annotation"]["unannotated"] == 3
    assert sorted(res["unannotated"]) == ["u2/A", "u2/Y", "y"]


def test_reports_that_do_not_parse():
    with pytest.raises(RuntimeError):
        lp.parse_power("Group Internal\nSequential 1 2 3 4\n")
    with pytest.raises(RuntimeError):
        lp.parse_annotation("@@annotation\nvcd 3\nunannotated 0\nUnannotated pins:\n@@power\n")
    good = "Annotated 3 pin activities.\n@@annotation\nvcd 3\nunannotated 1\nUnannotated pins:\n x/A\n@@power\n"
    assert lp.parse_annotation(good) == ({"vcd": 3, "unannotated": 1}, ["x/A"])
    with pytest.raises(RuntimeError):
        lp.parse_annotation(good.replace("vcd 3", "vcd 2"))


def test_spef_cells_left_out(tmp_path):
    """A SPEF instance the netlist lacks passes only when it is an antenna diode; any
    other warning fails."""
    spef = tmp_path / "x.spef"
    spef.write_text("*NAME_MAP\n*5 ANTENNA_1\n*6 u9\n*PORTS\n*D_NET *7 0.01\n*CONN\n"
                    "*I *5:A I *D sg13g2_antennanp\n*I *6:A I *D sg13g2_inv_1\n*END\n")
    diode = [f"Warning 1648: {spef} line 9, instance ANTENNA_1:A not found.",
             f"Warning 1650: {spef} line 12, net ANTENNA_1 not found."]
    assert lp.spef_left_out(diode, spef) == ["ANTENNA_1"]
    with pytest.raises(RuntimeError):
        lp.spef_left_out([f"Warning 1648: {spef} line 10, instance u9:A not found."], spef)
    with pytest.raises(RuntimeError):
        lp.spef_left_out(["Warning 2: something else."], spef)
    assert lp.spef_left_out([], None) == []
