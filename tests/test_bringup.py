import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIMULATOR = ROOT / "build" / "bringup" / "bringup_sim"
CASE_LINE = re.compile(r"^case (\S+)\s+(pass|FAIL) result=(\S+) ")


def listed_cases():
    """Cases as the harness lists them, a known failure with its reason after a tab"""
    if not SIMULATOR.is_file():
        return [pytest.param(None, id="harness-missing")]
    listing = subprocess.run([str(SIMULATOR), "+case=list"], cwd=SIMULATOR.parent, capture_output=True,
                             text=True, check=False)
    cases = []
    for line in listing.stdout.splitlines():
        if not line or line.startswith("- "):
            continue
        name, _, reason = line.partition("\t")
        marks = [pytest.mark.xfail(reason=reason, strict=True)] if reason else []
        cases.append(pytest.param(name, id=name, marks=marks))
    if listing.returncode != 0 or not cases:
        return [pytest.param(None, id="harness-list-failed")]
    return cases


def case_verdict(text, name):
    """The verdict of the one case line that the run printed for name"""
    lines = [line for line in text.splitlines() if line.startswith("case ")]
    matches = [CASE_LINE.match(line) for line in lines]
    if len(lines) != 1 or matches[0] is None or matches[0].group(1) != name:
        raise ValueError(f"expected one case line for {name}, got {lines}")
    return matches[0].group(2)


@pytest.mark.parametrize("name", listed_cases())
def test_bringup_case(name):
    assert name is not None, f"{SIMULATOR} is missing or gives no case list, build it with make bringup"
    run = subprocess.run([str(SIMULATOR), f"+case={name}"], cwd=SIMULATOR.parent, capture_output=True,
                         text=True, check=False)
    output = run.stdout + run.stderr
    assert case_verdict(run.stdout, name) == "pass" and run.returncode == 0, output


# CASE LINE READING
LINE = "case start_n8           pass result=ok retries=0 errors=0 time_us=15.85 lock=1 state=6 band=5"


def test_case_line_is_read():
    assert case_verdict(LINE + "\n- Verilator: $finish\n", "start_n8") == "pass"
    assert case_verdict(LINE.replace(" pass ", " FAIL "), "start_n8") == "FAIL"


def test_missing_case_line_fails():
    with pytest.raises(ValueError):
        case_verdict("- Verilator: $finish\n", "start_n8")


def test_case_line_of_another_case_fails():
    with pytest.raises(ValueError):
        case_verdict(LINE, "start_n10")


def test_garbled_or_repeated_case_line_fails():
    with pytest.raises(ValueError):
        case_verdict("case start_n8 result=ok", "start_n8")
    with pytest.raises(ValueError):
        case_verdict(LINE + "\n" + LINE, "start_n8")
