#!/usr/bin/env python3
import csv
import os
import resource
import sys
import time

sys.path.insert(0, os.getcwd())
from benches.start_codes import ring_bench  # noqa: E402
from tools.loop_gain import margins, read_injection, return_ratio, worst  # noqa: E402
from tools.waveform import WaveformError  # noqa: E402

OUT = os.environ["SIGNOFF_DIR"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])

# The loop gain rises as the band current falls, so each low band is taken at its lowest code.
POINTS = [(band, 0) for band in range(5)] + [(16, 512), (31, 1023)]
SWEEP = "dec 20 1e5 3e9"

ring = ring_bench()


# BREAK POINT
# Every path around the replica's loop passes the OTA's replica-side gate, so the loop is broken
# there: a series source between that gate (x) and the follower output (y), and a shunt source
# into y. The drawn core is flat and writes xreplica.n as xreplica_n.

def broken_netlist(path):
    """A copy of the netlist with the break sources in the subcircuit that holds the OTA, and the
    names by which the deck reaches them from the top."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    flat = ring.extracted_core()
    block, prefix, probe = ("quad_core", "xreplica_", "xcore.") if flat else \
        ("replica_bias", "", "xcore.xreplica.")
    follower, mirror = prefix + "sh_rep", prefix + "mirror"

    inside, start, end, found = False, None, None, []
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == block
            start = number if inside else start
        elif words[0].lower() == ".ends" and inside:
            end, inside = number, False
        elif inside and words[0][0] in "xX" and len(words) > 5 and "pfet" in words[5] \
                and words[2] == follower and mirror in (words[1], words[3]):
            found.append(number)
    if start is None or end is None:
        sys.exit(f"no subcircuit {block} in the netlist")
    if len(found) != 1:
        sys.exit(f"{len(found)} pfets in {block} with gate {follower} and a terminal on {mirror}, not one")

    gate = prefix + "loop_x"
    words = lines[found[0]].split()
    words[2] = gate
    lines[found[0]] = " ".join(words)
    lines[end:end] = [f"Vloop {gate} {follower} dc 0 ac 0", f"Iloop 0 {follower} dc 0 ac 0"]
    copy = os.path.join(OUT, "broken.spice")
    with open(copy, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    names = {"x": f"v({probe}{gate})", "y": f"v({probe}{follower})", "i": f"i(v.{probe}vloop)",
             "vloop": f"@v.{probe}vloop[acmag]", "iloop": f"@i.{probe}iloop[acmag]"}
    return copy, names


def injection_lines(tag, names, series, shunt):
    record = f"{tag}.txt"
    lines = [f"alter {names['vloop']} = {series}", f"alter {names['iloop']} = {shunt}", f"ac {SWEEP}"]
    for part in ("x", "y", "i"):
        lines += [f"let {part}_re = real({names[part]})", f"let {part}_im = imag({names[part]})"]
    return lines + [f"wrdata {record} x_re x_im y_re y_im i_re i_im", "destroy all"]


def main():
    start = time.time()
    copy, names = broken_netlist(NETLIST)
    ring.NETLIST = copy

    control = ["set wr_singlescale", "set wr_vecnames"]
    for band, code in POINTS:
        tag = f"loop_{band}_{code}"
        control += ring.code_alters(band, code, VDD)
        control += injection_lines(tag + "_v", names, 1, 0) + injection_lines(tag + "_i", names, 0, 1)
    ring.run_deck("loop", ring.circuit(*POINTS[0]), control)
    errors = ring.run_errors("loop")
    if errors:
        sys.exit(f"loop: {errors[0]}")

    points = []
    try:
        for band, code in POINTS:
            tag = os.path.join(OUT, f"loop_{band}_{code}")
            frequency, gain = return_ratio(read_injection(tag + "_v.txt"), read_injection(tag + "_i.txt"))
            points.append(((band, code), *margins(frequency, gain)))
        (band_code, phase_margin, unity, _), gain_margin = worst(points)
    except WaveformError as error:
        sys.exit(f"replica loop gain: {error}")

    with open(os.path.join(OUT, "replica_loop.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "int_code", "phase_margin_deg", "unity_mhz", "gain_margin_db"])
        for (band, code), margin, frequency, gain_db in points:
            writer.writerow([band, code, f"{margin:.2f}", f"{frequency / 1e6:.2f}",
                             "" if gain_db is None else f"{gain_db:.2f}"])

    print(f"phase_margin_deg = {phase_margin:.2f}")
    print(f"phase_margin_band = {band_code[0]}")
    print(f"phase_margin_code = {band_code[1]}")
    print(f"unity_mhz = {unity / 1e6:.2f}")
    print(f"unity_min_mhz = {min(point[2] for point in points) / 1e6:.2f}")
    print(f"unity_max_mhz = {max(point[2] for point in points) / 1e6:.2f}")
    if gain_margin is not None:
        print(f"gain_margin_db = {gain_margin:.2f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_minutes = {(time.time() - start) / 60:.3g}", file=sys.stderr)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.3g}", file=sys.stderr)


if __name__ == "__main__":
    main()
