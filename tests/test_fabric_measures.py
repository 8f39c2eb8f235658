"""Bench fabric's measures (the CONTROL section of benches/fabric.sp) on ideal signals with
known answers: the deck's own parameters and CONTROL, its supplies, stimulus and DUT
replaced by pulse sources of stated duty and edges, a known capacitor on the spine copy's
input and known resistors on the block supplies. Needs ngspice, not the kit."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "fabric.sp"

VDD = 1.2
PER_PS = 500.0                        # 2.0 GHz, as fin_hz = 4.0 GHz / 2
# PULSE(0 vdd td tr tf pw per): high time at mid-rail = tr/2 + pw + tf/2
SPINE = dict(tr=50.0, tf=30.0, pw=160.0)      # (25 + 160 + 15) / 500 = 40 %
CKS = dict(tr=20.0, tf=20.0, pw=255.0)        # (10 + 255 + 10) / 500 = 55 %
CKG = dict(tr=40.0, tf=40.0, pw=210.0)        # (20 + 210 + 20) / 500 = 50 %
DIV = dict(tr=60.0, tf=60.0, pw=180.0)        # OUTP - OUTN > 0: (30 + 180 + 30) / 500 = 48 %
CIN_FF = 15.0
R_OHM = {"VDD_DIV": 1200.0, "VDD_C2CS": 2400.0, "VDD_C2CG": 4800.0, "VDD_GATE": 800.0}


def pulse(p, lo=0.0, hi=VDD, td=0.0):
    return f"PULSE({lo} {hi} {td}p {p['tr']}p {p['tf']}p {p['pw']}p {PER_PS}p)"


def known_deck():
    text = DECK.read_text()
    start = re.search(r"^\*+ SUPPLIES\s*$", text, re.M)
    end = re.search(r"^\*+ MEASURES\s*$", text, re.M)
    assert start and end, "benches/fabric.sp has lost its SUPPLIES or MEASURES banner"
    # the CML pair: OUTP a pulse about 0.9 V, OUTN its exact complement
    divp = pulse(DIV, 0.75, 1.05)
    divn = pulse(DIV, 1.05, 0.75)
    stand_in = [
        f"VDIV VDD_DIV 0 {VDD}", f"VC2CS VDD_C2CS 0 {VDD}",
        f"VC2CG VDD_C2CG 0 {VDD}", f"VGATE VDD_GATE 0 {VDD}",
        *(f"R{n} {n} 0 {r}" for n, r in R_OHM.items()),
        f"VSPINE SPINE 0 {pulse(SPINE, td=100.0)}",
        f"VCKS CKS 0 {pulse(CKS, td=30.0)}",
        f"VCKG CKG 0 {pulse(CKG, td=70.0)}",
        f"VDP DIVP 0 {divp}", f"VDN DIVN 0 {divn}",
        "VSP DIVP DIVP_S 0", f"CIN DIVP_S 0 {CIN_FF}f",
        "VSN DIVN DIVN_S 0", f"CINN DIVN_S 0 {CIN_FF}f",
    ]
    head = text[:start.start()].replace(".options", f".param vdd={VDD}\n.options", 1)
    return head + "\n".join(stand_in) + "\n" + text[end.start():]


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    work = tmp_path_factory.mktemp("fabric_measures")
    (work / "known.sp").write_text(known_deck())
    proc = subprocess.run(["ngspice", "-b", "known.sp"], cwd=work, capture_output=True,
                          text=True, timeout=300)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out[-2000:]
    found = {}
    for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", out, re.M):
        found[m.group(1)] = float(m.group(2))
    return found


def test_duty_of_each_node(figures):
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.01)
    assert figures["duty_half1_pct"] == pytest.approx(40.0, abs=0.01)
    assert figures["duty_half2_pct"] == pytest.approx(40.0, abs=0.01)
    assert figures["duty_c2c_pct"] == pytest.approx(55.0, abs=0.01)
    assert figures["duty_ck2g_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["duty_div_pct"] == pytest.approx(48.0, abs=0.01)


def test_spine_edges_and_frequency(figures):
    # a linear ramp passes 20 to 80 % in 0.6 of its length
    assert figures["tr_spine_ps"] == pytest.approx(0.6 * SPINE["tr"], abs=0.1)
    assert figures["tf_spine_ps"] == pytest.approx(0.6 * SPINE["tf"], abs=0.1)
    assert figures["f_spine_ghz"] == pytest.approx(2.0, rel=1e-6)


def test_input_load_and_power(figures):
    assert figures["c_in_c2c_spine_ff"] == pytest.approx(CIN_FF, rel=0.01)
    for name, supply in (("power_div_mw", "VDD_DIV"), ("power_c2c_spine_mw", "VDD_C2CS"),
                         ("power_c2c_ck2g_mw", "VDD_C2CG"), ("power_gate_mw", "VDD_GATE")):
        assert figures[name] == pytest.approx(1e3 * VDD ** 2 / R_OHM[supply], rel=1e-4)
