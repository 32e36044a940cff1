import os
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "core_symmetry.py"

# ip 30 + 8 + 3 + 2 = 43 fF, qp 32 + 7 + 3 = 42 fF, in 25 + 8 + 1.5 = 34.5 fF, qn 27 + 7 = 34 fF
KNOWN = """* quad_core, hand-written
.subckt other ip qp
C0 ip vss 50f
.ends
.subckt quad_core ip in qp qn vdd vss
X0 ip in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
C1 ip vss 3e-14
C2 in ip 8e-15
C3 qp ip 3f
C4 ip s2p 2.0e-15
C5 qp vss 32f
C6 qn qp 7e-15
C7 in vss 25f
C8 xtap_inn_ls in 1.5e-15
C9 vss qn 2.7e-14
.ends
"""


def run(netlist_path=None, environment=None):
    arguments = [sys.executable, str(SCRIPT)] + ([str(netlist_path)] if netlist_path else [])
    return subprocess.run(arguments, capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, **(environment or {})})


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def write(tmp_path, text, name="cells.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_known_answer_from_signoff_netlist(tmp_path):
    done = run(environment={"SIGNOFF_NETLIST": str(write(tmp_path, KNOWN))})
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["ip_ff"] == pytest.approx(43.0)
    assert values["qp_ff"] == pytest.approx(42.0)
    assert values["in_ff"] == pytest.approx(34.5)
    assert values["qn_ff"] == pytest.approx(34.0)
    assert values["ip_qp_difference_ff"] == pytest.approx(1.0)
    assert values["in_qn_difference_ff"] == pytest.approx(0.5)
    assert values["iq_difference_ff"] == pytest.approx(1.0)


def test_i_larger_then_q_larger(tmp_path):
    heavy_i = KNOWN.replace("C7 in vss 25f", "C7 in vss 31.5f")
    values = figures(run(write(tmp_path, heavy_i, "heavy_i.spice")).stdout)
    assert values["in_qn_difference_ff"] == pytest.approx(7.0)
    assert values["iq_difference_ff"] == pytest.approx(7.0)
    heavy_q = KNOWN.replace("C9 vss qn 2.7e-14", "C9 vss qn 3.55e-14")
    values = figures(run(write(tmp_path, heavy_q, "heavy_q.spice")).stdout)
    assert values["in_qn_difference_ff"] == pytest.approx(-8.0)
    assert values["iq_difference_ff"] == pytest.approx(8.0)


@pytest.mark.parametrize("text", [
    KNOWN.replace("C5 qp vss 32f", "C5 qp vss 32x"),
    KNOWN.replace("C5 qp vss 32f", "C5 qp vss"),
    KNOWN.replace("C5 qp vss 32f", "C5 qp vss 32f\n+ 4f"),
    KNOWN.replace(".subckt quad_core", ".subckt quad_core_old"),
    KNOWN.replace("qn", "qx"),
    "",
])
def test_garbled_netlist_fails(tmp_path, text):
    done = run(write(tmp_path, text))
    assert done.returncode != 0
    assert "iq_difference_ff" not in done.stdout


def test_missing_netlist_fails(tmp_path):
    assert run(tmp_path / "absent.spice").returncode != 0
    assert run(environment={"SIGNOFF_NETLIST": ""}).returncode != 0
