#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.getcwd())
from tools.dac_step import dac_step_figures, full_scale_codes, pair_codes  # noqa: E402
from tools.kit import cell_library  # noqa: E402
from tools.waveform import WaveformError  # noqa: E402

ROOT = os.getcwd()
OUT = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])

REF_PERIOD = 20e-9
FIRST_EDGE = 10e-9
BAND = 16
TAIL_V = 1.0

# Each pair has a transient of its own from an operating point at A: A is held, then B, then A and
# B alternate every cycle, so the filtered unit gate has only that pair's steps on it, as in the
# loop, where the code moves an LSB at a time. The boundaries of the seven thermometer units come
# first, then binary carries and the pairs that misbehaved in the first loop. The LSB comes from a
# run of code 0 and code 1023 with hold high, so the filters are bypassed and that large step settles.
PAIRS = [(128 * k - 1, 128 * k) for k in range(1, 8)] + [(63, 64), (340, 341)]
SETTLE = 1
HOLD = 2
DITHER = 6
FULL_HOLD = 3


def bit_points(codes):
    """PWL points of each register input, changed 1 ns after each rising reference edge."""
    names = [f"c{i}" for i in range(7)] + [f"u{i}" for i in range(7)]
    levels = {name: [] for name in names}
    for code in codes:
        units = code >> 7
        for i in range(7):
            levels[f"c{i}"].append((code >> i) & 1)
            levels[f"u{i}"].append(1 if i < units else 0)
    points = {}
    for name in names:
        points[name] = [f"0 {levels[name][0] * VDD:.3g}"]
        for n in range(1, len(codes)):
            if levels[name][n] != levels[name][n - 1]:
                t = FIRST_EDGE + n * REF_PERIOD + 1e-9
                points[name].append(f"{t:.6g} {levels[name][n - 1] * VDD:.3g}")
                points[name].append(f"{t + 100e-12:.6g} {levels[name][n] * VDD:.3g}")
    return points


def bit_sources(codes):
    """PWL sources for the register inputs, each through a kit buffer."""
    lines = []
    for name, points in bit_points(codes).items():
        lines.append(f"Vd_{name} d_{name}_src 0 PWL({' '.join(points)})")
        lines.append(f"Xd_{name} d_{name}_src vss vss vdd vdd {name} sky130_fd_sc_hd__buf_1")
    return lines


# Every kit cell that this deck and its blocks instantiate
KIT_CELLS = ("buf_1", "dfxtp_1", "inv_1", "inv_2", "inv_4", "nor2_1")


def kit_cells():
    return cell_library(NETLIST, KIT_CELLS)


def deck(codes, hold, title):
    """Netlist of the bench with the register inputs at codes and hold at hold, no control part."""
    band_bits = " ".join(f"b{i}" for i in range(5))
    lines = [
        f"almquad int_dac code steps from its registers, {title}",
        f".include {HEADER}",
        f".include {NETLIST}",
        *kit_cells(),
        "* gear: trap rings in the current through the ideal sources that hold the tail drains",
        ".option method=gear",
        "",
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Ven en 0 {vdd}",
        f"Vhold hold_src 0 {{{hold}*vdd}}",
        "Xhold hold_src vss vss vdd vdd hold sky130_fd_sc_hd__buf_1",
        "",
        "* REFERENCE AND REGISTER CLOCK",
        f"Vref_src ref_src 0 PULSE({{vdd}} 0 {FIRST_EDGE} 100p 100p {REF_PERIOD / 2 - 100e-12} {REF_PERIOD})",
        "Xref_drv ref_src vss vss vdd vdd ref_clk sky130_fd_sc_hd__inv_4",
        "Xreg_clock ref_clk vss vss vdd vdd reg_clk sky130_fd_sc_hd__inv_2",
        "Cw_reg_clk reg_clk 0 20f",
        "",
        "* CODE INPUTS",
        *bit_sources(codes),
        "",
        "* CODE REGISTERS",
        *[f"Xreg_{n} reg_clk {n} {n}_q vdd vss code_regs" for n in
          [f"c{i}" for i in range(7)] + [f"u{i}" for i in range(7)]],
        "",
        "* BIAS AND BAND",
        *[f"Vb{i} b{i} 0 {{{(BAND >> i) & 1}*vdd}}" for i in range(5)],
        "Xbias en iband_ref iprop_ref idbl0 idbl1 itap0 itap1 itap2 itap3 ibuf irep vdd 0 bias_gen",
        f"Xband {band_bits} iband_ref iband vdd 0 band_dac",
        "* unused bias outputs end in nfet diodes",
        *[f"Xdiode_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
          for net in ("iprop_ref", "icp_ref", "idbl0", "idbl1", "itap0", "itap1", "itap2", "itap3", "ibuf", "irep")],
        "",
        "* DEVICE UNDER TEST AND VTOI",
        "Xdut c0_q c1_q c2_q c3_q c4_q c5_q c6_q u0_q u1_q u2_q u3_q u4_q u5_q u6_q hold icopy vbn vdd 0 int_dac",
        "Xvtoi iband icopy icp_ref vprop vprop_ref hold vbb vbn vdd 0 vtoi",
        "Xref_top vdd vprop_ref 0 sky130_fd_pr__res_high_po_0p35 l=40",
        "Xref_bottom vprop_ref 0 0 sky130_fd_pr__res_high_po_0p35 l=40",
        "Xprop vprop_ref vprop 0 sky130_fd_pr__res_high_po_0p35 l=11",
        "",
        "* THE FOUR RING TAILS, DRAINS HELD AT THEIR OPERATING VOLTAGE",
        f"Vtail_fast tail_fast 0 {TAIL_V}",
        f"Vtail_band tail_band 0 {TAIL_V}",
        *[f"Xfast{k} tail_fast vbn 0 0 sky130_fd_pr__nfet_01v8 w=19.5 l=3 nf=2 ad=2.8275 as=5.655 pd=20.08 ps=40.16"
          for k in range(4)],
        *[f"Xband{k} tail_band vbb 0 0 sky130_fd_pr__nfet_01v8 w=34 l=2 nf=4 ad=4.93 as=7.395 pd=35.16 ps=52.74"
          for k in range(4)],
    ]
    return lines


def run_lines(codes, hold, record):
    """Control lines of one run: the register inputs and hold are set by alter, so every run
    starts from its own operating point, and the run is written out and dropped."""
    stop = FIRST_EDGE + len(codes) * REF_PERIOD
    lines = [f"alter @vd_{name}[pwl] = [ {' '.join(points)} ]" for name, points in bit_points(codes).items()]
    return lines + [
        f"alter @vhold[dc] = {hold * VDD!r}",
        f"tran 10p {stop:.6g} 0 100p",
        "let i_fast = -i(vtail_fast) / 4",
        "let i_band = -i(vtail_band) / 4",
        "let reg = v(reg_clk)",
        f"wrdata {record} reg i_fast i_band",
        "destroy all",
    ]


def simulate(runs):
    """Every run in one ngspice process, one thread, so the models and netlist are parsed once.

    runs maps a name to (codes, hold); returns the path of each run's record.
    """
    first_codes, first_hold = next(iter(runs.values()))
    control = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(reg_clk) i(vtail_fast) i(vtail_band)",
    ]
    for name, (codes, hold) in runs.items():
        control += run_lines(codes, hold, f"{name}.txt")
    control += [".endc", ".end"]
    with open(os.path.join(OUT, "steps.sp"), "w") as handle:
        handle.write("\n".join(deck(first_codes, first_hold, "every run") + [""] + control) + "\n")
    run = subprocess.run(["ngspice", "-b", "-o", "steps.log", "steps.sp"], cwd=OUT)
    if run.returncode != 0:
        sys.exit(f"ngspice failed with code {run.returncode}, see {OUT}/steps.log")
    # A failed alter leaves the previous run's sources in place and the run goes on, so any error fails.
    with open(os.path.join(OUT, "steps.log")) as handle:
        errors = [line for line in handle if line.startswith("Error")]
    if errors:
        sys.exit(f"ngspice: {errors[0].strip()}, see {OUT}/steps.log")
    return {name: os.path.join(OUT, f"{name}.txt") for name in runs}


def main():
    start = time.time()
    runs = {"step_full_scale": (full_scale_codes(FULL_HOLD), 1)}
    runs.update({f"step_{a}_{b}": (pair_codes(a, b, SETTLE, HOLD, DITHER), 0) for a, b in PAIRS})
    records = simulate(runs)
    pairs = {(a, b): records[f"step_{a}_{b}"] for a, b in PAIRS}
    try:
        figures = dac_step_figures(records["step_full_scale"], FULL_HOLD, pairs, SETTLE, HOLD, DITHER,
                                   vdd=VDD, ref_period=REF_PERIOD)
    except WaveformError as error:
        sys.exit(f"int_dac step figures: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.3g}", file=sys.stderr)
    print(f"wall_minutes = {(time.time() - start) / 60:.3g}", file=sys.stderr)


if __name__ == "__main__":
    main()
