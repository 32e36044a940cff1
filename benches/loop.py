#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.getcwd())
from tools.lock_codes import lock_codes  # noqa: E402
from tools.loop_figures import loop_figures  # noqa: E402
from tools.waveform import WaveformError, column, edges, read_wrdata  # noqa: E402

ROOT = os.getcwd()
OUT = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
CORNER = os.environ["SIGNOFF_CORNER"]
VDD = float(os.environ["SIGNOFF_VDD"])
LOGIC = os.path.join(ROOT, "build", "cosim", "loop_logic.so")

REF_PERIOD = 20e-9
LAST = 20
HUNT = 40
CYCLES = int(os.environ.get("LOOP_CYCLES", "64"))
# N = 12 (1.2 GHz) in CI; make loop-n sets 8 and 10 at tt
DIVIDE = int(os.environ.get("LOOP_N", "12"))
MODES = {8: 0, 10: 1, 12: 2}
if DIVIDE not in MODES:
    sys.exit(f"LOOP_N = {DIVIDE}: the divider has N = 8, 10 and 12")
MODE = MODES[DIVIDE]
TRIM_UNITS = 15

# The divider starts from its operating-point state, so the error at the first reference edge is not set
# here. The start_error_ps row checks that it is large enough.
REF_DELAY = float(os.environ.get("LOOP_REF_DELAY", "10e-9"))


def bits(value, width):
    return [(value >> i) & 1 for i in reversed(range(width))]


def logic_lines(band, int_code):
    # d_cosim takes its vectors most significant bit first
    inputs = []
    for value, width in ((TRIM_UNITS, 5), (MODE, 2), (band, 5), (int_code, 10)):
        inputs += ["d_hi" if bit else "d_lo" for bit in bits(value, width)]
    inputs += ["d_early", "d_ref"]
    outputs = (["chop"] + [f"t{i}" for i in reversed(range(31))] + [f"u{i}" for i in reversed(range(7))]
               + [f"c{i}" for i in reversed(range(7))] + [f"b{i}" for i in reversed(range(5))]
               + ["m1", "m0", "hold", "en"])
    digital = [f"d_{name}" for name in outputs]
    running = [name for name in outputs if name == "hold" or name[0] in "cu"]
    return [
        "* LOGIC",
        "Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
        "aconst [hi lo] [d_hi d_lo] bridge_in",
        "asense [ref_clk early] [d_ref d_early] bridge_in",
        f".model bridge_in adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=1p fall_delay=1p",
        f"alogic [{' '.join(inputs)}] [{' '.join(digital)}] logic",
        f'.model logic d_cosim simulation="{LOGIC}"',
        f"adrive [{' '.join(f'd_{name}' for name in running)}] [{' '.join(f'l_{name}' for name in running)}] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={VDD} t_rise=100p t_fall=100p",
    ], outputs


def static_lines(band):
    """Static codes at their preset, through kit buffers from bench sources.

    The co-simulated outputs only become valid about 1 ns into the run, and a wrong band code at the
    operating point would sit behind the band gate filter (tens of microseconds) for the whole run, so
    the static codes that the wrapper passes through unchanged are set here instead.
    """
    levels = {"en": 1, "chop": 0, "m0": MODE & 1, "m1": MODE >> 1}
    levels.update({f"b{i}": (band >> i) & 1 for i in range(5)})
    levels.update({f"t{i}": int(i < TRIM_UNITS) for i in range(31)})
    lines = ["* STATIC CODES"]
    for name, level in levels.items():
        lines.append(f"Xstatic_{name} {'vbench' if level else '0'} 0 0 vbench vbench l_{name} sky130_fd_sc_hd__buf_1")
    return lines


def preset_states(int_code):
    """Start state of the running-code registers; the static codes pass through buffers."""
    state = {"hold": 0}
    for i in range(7):
        state[f"c{i}"] = (int_code >> i) & 1
        state[f"u{i}"] = 1 if i < (int_code >> 7) else 0
    return state


def kit_cells():
    with open(NETLIST) as handle:
        text = handle.read()
    if ".subckt sky130_fd_sc_hd__buf_1 " in text and ".subckt sky130_fd_sc_hd__inv_4 " in text:
        return []
    return [f".include {os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]


def deck(band, int_code):
    logic, outputs = logic_lines(band, int_code)
    ports = " ".join(f"l_{name}" for name in ["en", "hold", "m0", "m1"]
                     + [f"b{i}" for i in range(5)] + [f"c{i}" for i in range(7)]
                     + [f"u{i}" for i in range(7)] + [f"t{i}" for i in range(31)] + ["chop"])
    # Each register starts holding its preset. Its master latch is set, because the clock is high at
    # time zero and a node set on Q alone does not survive the operating point.
    states = preset_states(int_code)
    initial = []
    for name, state in states.items():
        flop = f"xtop.xreg_{name}.xflop"
        initial.append(f"v({flop}.a_634_159#)={VDD if state else 0}")
        initial.append(f"v({flop}.a_466_413#)={0 if state else VDD}")

    # Both PFD flip-flops start reset, so the pump is idle until the first edges
    for flop in ("xtop.xpfd.xff_up", "xtop.xpfd.xff_dn"):
        initial += [f"v({flop}.a_1108_47#)=0", f"v({flop}.a_1283_21#)={VDD}",
                    f"v({flop}.a_543_47#)={VDD}", f"v({flop}.a_761_289#)=0"]
    stop = CYCLES * REF_PERIOD + REF_DELAY
    return "\n".join([
        f"almquad closed loop at {CORNER}, N = {DIVIDE}",
        f".include {HEADER}",
        f".include {NETLIST}",
        *kit_cells(),
        f".include {ROOT}/analog/quad_core.sp",
        f".include {ROOT}/analog/almquad_analog.sp",
        ".option method=trap klu",
        "",
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "",
        "* REFERENCE THROUGH A KIT DRIVER",
        f"Vref_src ref_src 0 PULSE({{vdd}} 0 {REF_DELAY} 100p 100p {REF_PERIOD / 2 - 100e-12} {REF_PERIOD})",
        "Xref_drv ref_src 0 0 vbench vbench ref_clk sky130_fd_sc_hd__inv_4",
        "",
        *logic,
        "",
        *static_lines(band),
        "",
        "* ANALOG TOP",
        f"Xtop ref_clk {ports} clk_out fb early duty_high vdd 0 almquad_analog",
        "",
        "* CLOCK SPINE",
        "Xspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85",
        "",
        "* START STATE",
        *[f".ic {entry}" for entry in initial],
        ".ic v(xtop.xcore.ip)={vdd} v(xtop.xcore.in)={vdd-0.45}",
        "",
        ".control",
        "set num_threads=1",
        "* Keep the usual time-step control: XSPICE bridges otherwise drop trtol to 1 for the whole circuit.",
        "set xtrtol=7",
        f"tran 10p {stop:.4g} 0 40p",
        "let i_vdd = -i(vdd)",
        "let ref = v(ref_clk)",
        "let fb = v(fb)",
        "let vprop = v(xtop.vprop) - v(xtop.vprop_ref)",
        "let early = v(early)",
        "let hold = v(xtop.hold_q)",
        "let up = v(xtop.up)",
        "let dn = v(xtop.dn)",
        "let vbn = v(xtop.vbn)",
        "let code = (" + " + ".join(f"{1 << i}*v(xtop.c{i}_q)" for i in range(7)) + " + "
        + " + ".join(f"128*v(xtop.u{i}_q)" for i in range(7)) + ") / vdd",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata loop.txt ref fb i_vdd vprop early hold up dn vbn code",
        "rusage",
        ".endc",
        ".end",
    ]) + "\n"


def early_decisions(path):
    data = read_wrdata(path)
    t = data["time"]
    ref_edges = edges(t, column(data, "ref"), VDD / 2, "rise", 0.1 * VDD)
    if len(ref_edges) < LAST:
        raise WaveformError(f"{path}: fewer than {LAST} reference edges")
    early = column(data, "early")
    # early is retimed on the falling reference edge, so read it just before each rising edge
    samples = np.interp(ref_edges[-LAST:] - 1e-9, t, early)
    return [int(value > VDD / 2) for value in samples]


def main():
    if not os.path.exists(LOGIC):
        sys.exit(f"{LOGIC} is missing: run make first")
    band, int_code = lock_codes(CORNER, DIVIDE)
    path = os.path.join(OUT, "loop.sp")
    with open(path, "w") as handle:
        handle.write(deck(band, int_code))

    start = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run = subprocess.run(["ngspice", "-b", "-o", "loop.log", "loop.sp"], cwd=OUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if run.returncode != 0:
        sys.exit(f"ngspice failed with code {run.returncode}, see {OUT}/loop.log")

    try:
        figures = loop_figures(os.path.join(OUT, "loop.txt"), vdd=VDD, ref_period=REF_PERIOD,
                               last=LAST, hunt=HUNT)
        decisions = early_decisions(os.path.join(OUT, "loop.txt"))
    except WaveformError as error:
        sys.exit(f"loop figures: {error}")

    # A loop that never sees both decisions in the window is holding its preset, not locking
    if len(set(decisions)) < 2:
        sys.exit(f"early stayed {decisions[0]} over the last {LAST} reference cycles")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_minutes = {cpu / 60:.3g}", file=sys.stderr)
    print(f"wall_minutes = {(time.time() - start) / 60:.3g}", file=sys.stderr)


if __name__ == "__main__":
    main()
