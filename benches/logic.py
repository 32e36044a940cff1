#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
import tempfile
import time

ROOT = os.getcwd()
BUILD = os.path.join(ROOT, "build", "logic")
BENCH = os.path.join(BUILD, "logic_bench")
RESET = os.path.join(BUILD, "logic_reset.vvp")
OUT = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")

# The bench's own watchdog ends a run that hangs after 20 ms of simulated time, so no time limit
# is set here.
RUNS = (
    ("logic_bench", [BENCH], "failures"),
    ("logic_reset", ["vvp", "-n", RESET], "reset_unknowns"),
)

# CASE GROUPS
# Each group's failures are printed as a figure of their own, so a miss in one group leaves the
# others judged.
GROUPS = {
    "cold_start": "cold_start",
    "mode_start": "mode_change",
    "mode_change": "mode_change",
    "late_reference": "reference",
    "reference_loss": "reference",
    "dead_reference": "reference",
    "load_stop": "reference",
    "band_edge": "band_edge",
    "cal_error": "cal_error",
    "cal_reach": "cal_error",
    "duty": "duty",
    "drift": "drift",
    "drift_walk": "drift",
    "drift_end": "drift",
    "early_runs": "loss_of_lock",
    "frequency_step": "loss_of_lock",
    "frequency_ramp": "loss_of_lock",
}
CASE_LINE = re.compile(r"^case (\S+) .* (pass|FAIL) failures=(\d+) model=(\d+)")


def run(name, command, figure):
    if not os.path.isfile(command[-1]):
        sys.exit(f"{command[-1]} is missing, build it with make logic")
    log = os.path.join(OUT, name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=OUT, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    with open(log) as handle:
        text = handle.read()
    sys.stderr.write(text)
    print(f"{name}: {cpu / 60:.3g} CPU minutes", file=sys.stderr)

    if result.returncode != 0:
        sys.exit(f"{name} exited with code {result.returncode}, see {log}")
    totals = re.findall(rf"^{figure} = (\d+)\s*$", text, re.MULTILINE)
    if len(totals) != 1:
        sys.exit(f"{name} printed {len(totals)} lines of {figure}, see {log}")
    if "$finish" not in text:
        sys.exit(f"{name} did not reach its $finish, see {log}")
    return int(totals[0]), text


def group_failures(text, total):
    """Failures of each case group, from the bench's case lines, which must add up to its total."""
    groups = dict.fromkeys(GROUPS.values(), 0)
    seen = set()
    for line in text.splitlines():
        if not line.startswith("case "):
            continue
        match = CASE_LINE.match(line)
        if not match:
            sys.exit(f"logic_bench: unparsed case line: {line}")
        case, verdict, failures = match.group(1), match.group(2), int(match.group(3))
        if case not in GROUPS:
            sys.exit(f"logic_bench: case {case} belongs to no group")
        if (verdict == "pass") != (failures == 0):
            sys.exit(f"logic_bench: verdict and count disagree: {line}")
        groups[GROUPS[case]] += failures
        seen.add(GROUPS[case])
    missing = set(groups) - seen
    if missing:
        sys.exit(f"logic_bench: no case line of {', '.join(sorted(missing))}")
    if sum(groups.values()) != total:
        sys.exit(f"logic_bench: the case lines add up to {sum(groups.values())} failures, the total is {total}")
    return groups


def main():
    start = time.time()
    os.makedirs(OUT, exist_ok=True)
    failures, text = run(*RUNS[0])
    groups = group_failures(text, failures)
    unknowns, _ = run(*RUNS[1])

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    for group, count in groups.items():
        print(f"{group}_failures = {count}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.3g}", file=sys.stderr)
    print(f"wall_minutes = {(time.time() - start) / 60:.3g}", file=sys.stderr)


if __name__ == "__main__":
    main()
