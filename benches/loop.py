#!/usr/bin/env python3
import functools
import math
import os
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.getcwd())
from benches import model_fit  # noqa: E402
from tools.kit import cell_library  # noqa: E402
from tools.together import WORKERS, together  # noqa: E402
from benches.start_codes import StartCodeError, find_start_codes, ring_bench  # noqa: E402
from tools.loop_figures import (check_figures, code_mismatch, compared_codes, compared_errors,  # noqa: E402
                                logic_power, loop_figures, step_mismatch, tracking_cycle)
from tools.model_figures import run_bench  # noqa: E402
from tools.waveform import WaveformError, column, crossings, edges, read_wrdata  # noqa: E402

ROOT = os.getcwd()
OUT = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
CORNER = os.environ["SIGNOFF_CORNER"]
VDD = float(os.environ["SIGNOFF_VDD"])
LOGIC = os.path.join(ROOT, "build", "cosim", "loop_host.so")
# The same logic and host with one cycle of phase settle, for the check run
LOGIC_CHECK = os.path.join(ROOT, "build", "cosim", "loop_host_check.so")
# The RTL's own levels at hold release, for the deck's start state
PRESET_LEVELS = os.path.join(ROOT, "build", "sim", "preset_levels.vvp")
MODEL = os.path.join(ROOT, "build", "model", "model_bench")
# The logic's power from the flow, which the power row adds to the analog top's
LOGIC_POWER = os.environ.get("LOOP_LOGIC_POWER", os.path.join(ROOT, "flow", "logic_power.txt"))
RING = ring_bench()

# two: the model's block fits and cold start, fit runs, the settling run, the check run from near the
# model's lock point and the model's step from the same start; transistor: the whole loop on transistors for
# LOOP_CYCLES, as make loop-n and loop-long run it
RUN = os.environ.get("LOOP_RUN", "two")
if RUN not in ("two", "transistor"):
    sys.exit(f"LOOP_RUN = {RUN}: two or transistor")
REF_PERIOD = 20e-9
LAST = 20
HUNT = 40
# The host's phase settle holds the integral path over the first 12 compared edges, and its step halves
# six times from 1 LSB to the tracking step of 1/64 LSB
HELD_EDGES = 12
HALVINGS = 6
CYCLES = int(os.environ.get("LOOP_CYCLES", "150" if RUN == "two" else "64"))
# N = 12 (1.2 GHz) in CI; make loop-n sets 8 and 10 at tt
DIVIDE = int(os.environ.get("LOOP_N", "12"))
MODES = {8: 0, 10: 1, 12: 2}
if DIVIDE not in MODES:
    sys.exit(f"LOOP_N = {DIVIDE}: the divider has N = 8, 10 and 12")
MODE = MODES[DIVIDE]
RING_HZ = DIVIDE / REF_PERIOD
TRIM_CODE = 15

# rst_n rises at RESET_RELEASE, the host writes the start codes on HOST_EDGES edges of pclk, and then
# the logic leaves reset. Its reset synchroniser and sequencer take a few reference edges, which come
# PRE_EDGE_SPACING apart, before the edge that sets load; that one comes ALIGN_TIME before the edge at
# REF_DELAY, which clears hold and load. The next edge, the first the phase detector compares, comes
# START_LAG early against a period, so the divider's first edge after its release is that much late.
RESET_RELEASE = 3e-9
HOST_START = 3.2e-9
HOST_PERIOD = 0.2e-9
HOST_EDGES = 24
PRE_EDGE_SPACING = 1.5e-9
ALIGN_TIME = 4e-9
REF_DELAY = 16e-9
START_LAG = 5e-9

FIT_STEP = 32          # integral LSBs each side of the centre code for the oscillator fit
FIT_TIME = 22e-9       # fit runs; the ring is read from FIT_FROM on
FIT_FROM = 8e-9
TAIL_DRAIN = 1.0       # held drain of the sensing tails: the ring's mean tail voltage is 0.98 V at tt
CHECK_CYCLES = 10
MAX_FITS = 4                # oscillator fits before the bench gives up on bracketing the target
# Feedback lag at the check run's first compared edge, beyond the settled static phase. In a run at tt
# with 100 ps the lag first grew by 40 ps while the filter's mean offset built up from hold, which hid
# the correction, so the lag is twice that.
CHECK_OFFSET = 200e-12
# The check run starts this many LSB below the model's lock code, so the integral path, at one LSB a
# cycle from the third edge, moves the code past the lock code within the ten cycles and shapes the
# phase as much as the proportional path does
CHECK_CODE_OFFSET = -6
CHECK_RELEASE = REF_DELAY    # the check run's releasing reference edge
MODEL_CODE_TOLERANCE = 0.5  # LSB between the moved model's lock code and the settling run's
MAX_MOVES = 4
RELEASE_MARGIN = 1e-9   # the first feedback edge at least this long after it starts the check

# The sensing tails' gates take vbb and vbn through a 2 ns RC, so that they read the lines' mean under
# the ring's ripple, which is what the settling run's quiet lines carry
SENSE = [
    "* TAIL SENSE",
    "Rsense_vbb vbb sense_vbb 10k",
    "Csense_vbb sense_vbb 0 0.2p",
    "Rsense_vbn vbn sense_vbn 10k",
    "Csense_vbn sense_vbn 0 0.2p",
    "Xsense sense_vbb sense_vbn sense_drain 0 tail_sense",
    f"Vsense_src sense_src 0 {TAIL_DRAIN}",
    "Vsense sense_src sense_drain 0",
]

PORTS = (["en", "hold", "load", "m0", "m1"] + [f"b{i}" for i in range(5)] + [f"c{i}" for i in range(7)]
         + [f"u{i}" for i in range(7)] + [f"t{i}" for i in range(31)] + ["chop"])
TRIM = [f"t{i}" for i in range(31)]


def bits(value, width):
    return [(value >> i) & 1 for i in reversed(range(width))]


# DECK PARTS

def logic_lines(library, band, int_code):
    """almquad_ctrl, behind its host, drives the integral code, hold and load; rst_n comes from the deck."""
    # d_cosim takes its vectors most significant bit first
    inputs = []
    for value, width in ((TRIM_CODE, 5), (MODE, 2), (band, 5), (int_code, 10)):
        inputs += ["d_hi" if bit else "d_lo" for bit in bits(value, width)]
    inputs += ["d_pclk", "d_rst_n", "d_fb", "d_early", "d_ref"]
    host_clock = ["0 0"]
    for edge in range(HOST_EDGES):
        at = HOST_START + edge * HOST_PERIOD
        host_clock += [f"{at:.6g} 0", f"{at + 10e-12:.6g} {{vdd}}", f"{at + HOST_PERIOD / 2:.6g} {{vdd}}",
                       f"{at + HOST_PERIOD / 2 + 10e-12:.6g} 0"]
    outputs = (["chop"] + [f"t{i}" for i in reversed(range(31))] + [f"u{i}" for i in reversed(range(7))]
               + [f"c{i}" for i in reversed(range(7))] + [f"b{i}" for i in reversed(range(5))]
               + ["m1", "m0", "load", "hold", "en"])
    digital = [f"d_{name}" for name in outputs]
    codes = [name for name in outputs if name[0] in "cu" and name[1:].isdigit()]
    return [
        "* LOGIC",
        "Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
        # The Verilator model sets hold and load on the falling edge of rst_n, and a level low from time
        # zero gives it none, so rst_n starts high and falls at 0.5 ns. The model's outputs follow its
        # inputs about 1.2 ns late, so a power-on level holds hold and load high until 2.5 ns, and the
        # operating point is found with them high, as the reset would set them.
        f"Vrst_n rst_n 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.6n 0 {RESET_RELEASE:.6g} 0 "
        f"{RESET_RELEASE + 100e-12:.6g} {{vdd}})",
        f"Vpclk pclk 0 PWL({' '.join(host_clock)})",
        "Vpower_on power_on 0 PWL(0 {vdd} 2.5n {vdd} 2.6n 0)",
        "aconst [hi lo power_on] [d_hi d_lo d_power_on] bridge_in",
        "asense [ref_clk early rst_n pclk fb] [d_ref d_early d_rst_n d_pclk d_fb] bridge_in",
        f".model bridge_in adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=1p fall_delay=1p",
        f"alogic [{' '.join(inputs)}] [{' '.join(digital)}] logic",
        f'.model logic d_cosim simulation="{library}"',
        "ahold_on [d_hold d_power_on] d_hold_on power_or",
        "aload_on [d_load d_power_on] d_load_on power_or",
        ".model power_or d_or rise_delay=1p fall_delay=1p",
        f"adrive [{' '.join(f'd_{name}' for name in codes)} d_hold_on d_load_on] "
        f"[{' '.join(f'l_{name}' for name in codes)} l_hold l_load] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={VDD} t_rise=100p t_fall=100p",
    ]


@functools.lru_cache(maxsize=None)
def rtl_levels(band, int_code):
    """Levels of almquad_ctrl's outputs at hold release with these start codes, from the RTL in Icarus.

    Also returns the count of reference edges up to and including the one that clears hold. Each deck
    asks for them three times, so one vvp run serves them all; callers must not change the levels.
    """
    command = ["vvp", "-n", PRESET_LEVELS, f"+band={band}", f"+code={int_code}", f"+mode={MODE}",
               f"+trim={TRIM_CODE}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"preset levels: vvp failed with code {result.returncode}\n{result.stdout}{result.stderr}")
    levels = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[1].isdigit():
            levels[fields[0]] = int(fields[1])
    expected = set(PORTS) - {"hold"} | {"release_edge"}
    if set(levels) != expected:
        sys.exit(f"preset levels: vvp printed {sorted(levels)}, expected {sorted(expected)}")
    release_edge = levels.pop("release_edge")
    if levels["load"] != 0:
        sys.exit("preset levels: load is still high after the edge that clears hold")
    return levels, release_edge


def static_levels(band, int_code, held=None):
    """Levels of the codes that come from bench sources.

    The co-simulated outputs only become valid about 1 ns into the run, and a wrong band code at the
    operating point would sit behind the band gate filter (tens of microseconds) for the whole run, so
    the static codes that the logic passes through unchanged are set here, at the RTL's own levels.
    Without the logic (fit runs) the integral code, hold and load come from here too.
    """
    rtl, _ = rtl_levels(band, int_code)
    levels = {name: rtl[name] for name in ["en", "chop", "m0", "m1"] + [f"b{i}" for i in range(5)] + TRIM}
    if held is not None:
        levels.update(preset_states(band, int_code))
        levels.update({"hold": int(held), "load": int(held)})
    return levels


def static_lines(levels):
    # A source through 500 Ohm stands for each logic output driver, about a kit buffer's output
    # resistance; kit buffers here would add 160 MOSFETs that hold still to every time step.
    lines = ["* STATIC CODES"]
    for name, level in levels.items():
        lines.append(f"Vstatic_{name} s_{name} 0 {'{vdd}' if level else 0}")
        lines.append(f"Rstatic_{name} s_{name} l_{name} 500")
    return lines


def preset_states(band, int_code):
    """State of the integral code registers at a code, as the RTL drives them."""
    rtl, _ = rtl_levels(band, int_code)
    return {name: rtl[name] for name in [f"c{i}" for i in range(7)] + [f"u{i}" for i in range(7)]}


# Every kit cell that the top, its blocks and this deck instantiate
KIT_CELLS = ("a21o_2", "a21oi_1", "a22oi_1", "and2b_1", "buf_1", "buf_2", "clkinv_2", "dfrtp_1", "dfstp_1",
             "dfxtp_1", "dlxtp_1", "inv_1", "inv_2", "inv_4", "nand2_1", "nor2_1", "or2_1", "xor2_1")


def kit_cells():
    return cell_library(NETLIST, KIT_CELLS)


def composites(oscillator):
    """Includes of the composite cells, with the transistor or the behavioural oscillator path."""
    if oscillator == "model":
        # The behavioural core's replica and tail copies are the schematic's cells, which an extracted
        # core does not bring
        cells = RING.schematic_includes(("ring_tail", "replica_bias"))
        paths = ["benches/models/osc_model.sp", "benches/models/osc_path.sp", "analog/almquad_analog.sp"]
    else:
        cells = RING.core_includes()
        paths = ["analog/osc_path.sp", "analog/almquad_analog.sp"]
    return cells + [f".include {os.path.join(ROOT, path)}" for path in paths]


def register_ics(states):
    # Each register starts holding its preset. Its master latch is set, because the clock is high at
    # time zero and a node set on Q alone does not survive the operating point.
    initial = []
    for name, state in states.items():
        flop = f"xtop.xreg_{name}.xflop"
        initial.append(f"v({flop}.a_634_159#)={VDD if state else 0}")
        initial.append(f"v({flop}.a_466_413#)={0 if state else VDD}")
    return initial


def listed_reference(toggles):
    """ref_clk low at first and toggling at each listed time, with 100 ps ramps on ref_src."""
    points = ["0 {vdd}"]
    level = VDD
    for at in toggles:
        points.append(f"{at:.6g} {level:.4g}")
        level = VDD - level
        points.append(f"{at + 100e-12:.6g} {level:.4g}")
    return ["* REFERENCE THROUGH A KIT DRIVER", f"Vref_src ref_src 0 PWL({' '.join(points)})"]


def pre_release(band, int_code, release):
    """Reference toggles ahead of the releasing edge at release, as many edges as the RTL takes."""
    _, release_edge = rtl_levels(band, int_code)
    edges_before = [release - ALIGN_TIME - PRE_EDGE_SPACING * k for k in reversed(range(release_edge - 1))]
    host_done = HOST_START + HOST_EDGES * HOST_PERIOD
    if edges_before and edges_before[0] < host_done:
        sys.exit(f"reference: {release_edge - 1} edges ahead of the release start at {edges_before[0]:.3g} s, "
                 f"before the host's writes end at {host_done:.3g} s")
    toggles = []
    for at in edges_before:
        toggles += [at, at + min(PRE_EDGE_SPACING, ALIGN_TIME) / 2]
    return toggles


def loop_reference(band, int_code, cycles):
    """The releasing edge at REF_DELAY, then cycles periods from START_LAG less than a period on."""
    first = REF_DELAY + REF_PERIOD - START_LAG
    toggles = pre_release(band, int_code, REF_DELAY)
    toggles += [REF_DELAY, REF_DELAY + REF_PERIOD / 2 - START_LAG / 2]
    toggles += list(first + REF_PERIOD / 2 * np.arange(2 * cycles))
    return listed_reference(toggles), first + (cycles - 0.25) * REF_PERIOD


def deck(title, includes, body, initial, control, reference):
    """A deck of the analog top with its bench around it."""
    ports = " ".join(f"l_{name}" for name in PORTS)
    return "\n".join([
        title,
        f".include {HEADER}",
        f".include {NETLIST}",
        *kit_cells(),
        *includes,
        ".option method=trap klu",
        "",
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "",
        *reference,
        "Xref_drv ref_src 0 0 vbench vbench ref_clk sky130_fd_sc_hd__inv_4",
        "",
        *body,
        "",
        "* ANALOG TOP",
        f"Xtop ref_clk {ports} clk_out fb early duty_high vdd 0 almquad_analog",
        "",
        "* CLOCK SPINE",
        "Xspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85",
        "",
        "* START STATE",
        *[f".ic {entry}" for entry in initial],
        "",
        ".control",
        "set num_threads=1",
        "* Keep the usual time-step control: XSPICE bridges otherwise drop trtol to 1 for the whole circuit.",
        "set xtrtol=7",
        *control,
        "rusage",
        ".endc",
        ".end",
    ]) + "\n"


# The ring starts off balance, so it oscillates from the first step
RING_IC = "v(xtop.xosc.xcore.ip)={vdd} v(xtop.xosc.xcore.in)={vdd-0.45}"
CODE = ("(" + " + ".join(f"{1 << i}*v(xtop.c{i}_q)" for i in range(7)) + " + "
        + " + ".join(f"128*v(xtop.u{i}_q)" for i in range(7)) + ") / vdd")


LOOP_PROBES = (["v(ref_clk)", "v(fb)", "i(vdd)", "v(vdd)", "v(early)", "v(xtop.vprop)", "v(xtop.vprop_ref)",
                "v(xtop.hold_q)", "v(xtop.up)", "v(xtop.dn)", "v(xtop.vbn)"]
               + [f"v(xtop.c{i}_q)" for i in range(7)] + [f"v(xtop.u{i}_q)" for i in range(7)])


def loop_control(stop, extra=(), probes=()):
    # Only the probed vectors are kept. Without the save, ngspice holds every node of the top for every
    # time point, 3.3 GB in the settling run, and the results are the same either way.
    return [
        "save " + " ".join(LOOP_PROBES + list(probes)),
        f"tran 10p {stop:.6g} 0 40p",
        "let i_vdd = -i(vdd)",
        "let ref = v(ref_clk)",
        "let fb = v(fb)",
        "let vprop = v(xtop.vprop) - v(xtop.vprop_ref)",
        "let early = v(early)",
        "let hold = v(xtop.hold_q)",
        "let up = v(xtop.up)",
        "let dn = v(xtop.dn)",
        "let vbn = v(xtop.vbn)",
        f"let code = {CODE}",
        *extra,
        "set wr_singlescale",
        "set wr_vecnames",
    ]


def run(name, text):
    path = os.path.join(OUT, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    # wait4 gives this run's own CPU time, also while the fit runs go two at a time
    process = subprocess.Popen(["ngspice", "-b", "-o", name + ".log", name + ".sp"], cwd=OUT)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        sys.exit(f"ngspice failed on {name} with code {process.returncode}, see {OUT}/{name}.log")
    print(f"{name}: {cpu / 60:.3g} CPU minutes", file=sys.stderr)
    return cpu


def read(name):
    try:
        return read_wrdata(os.path.join(OUT, name + ".txt"))
    except WaveformError as error:
        sys.exit(f"{name}: {error}")


# RUNS

def fit_deck(title, band, int_code):
    """The bias chain, the held proportional filter and the oscillator path, every code static."""
    levels = static_levels(band, int_code, held=True)
    levels.update({"up": 0, "dn": 0, "ref": 0})
    trim = " ".join(f"l_{name}" for name in TRIM)
    currents = "idbl0 idbl1 itap0 itap1 itap2 itap3 ibuf"
    return "\n".join([
        title,
        f".include {HEADER}",
        f".include {NETLIST}",
        *kit_cells(),
        *composites("transistor"),
        *RING.schematic_includes(("ring_tail",)),
        f".include {ROOT}/benches/models/osc_model.sp",
        ".option method=trap klu",
        "",
        "* SUPPLY",
        "Vdd vdd 0 {vdd}",
        "",
        *static_lines(levels),
        "",
        "* BIAS CHAIN AND HELD PROPORTIONAL FILTER",
        f"Xbias l_en iband_ref iprop_ref {currents} irep vdd 0 bias_gen",
        "Xband l_b0 l_b1 l_b2 l_b3 l_b4 iband_ref iband vdd 0 band_dac",
        "Xint " + " ".join(f"l_c{i}" for i in range(7)) + " " + " ".join(f"l_u{i}" for i in range(7))
        + " l_hold icopy vbn vdd 0 int_dac",
        "Xvtoi iband icopy icp_ref vprop vprop_ref l_hold vbb vbn vdd 0 vtoi",
        "Xcp l_up l_dn l_hold icp_ref iprop_ref vprop vprop_ref vdd 0 cp_filter",
        "",
        "* OSCILLATOR PATH",
        f"Xosc l_ref vbb vbn irep {currents} {trim} l_chop l_m0 l_m1 l_load fb clk_out duty_high vdd 0 osc_path",
        "Xspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85",
        "",
        *SENSE,
        "",
        "* WIRE ESTIMATES, AS IN THE ANALOG TOP",
        *[f"Cw_{net} {net} 0 5f" for net in ("iband_ref", "iprop_ref", "icp_ref", "idbl0", "idbl1", "itap0",
                                              "itap1", "itap2", "itap3", "ibuf", "iband", "icopy", "irep",
                                              "vprop", "vprop_ref")],
        "Cw_vbb vbb 0 20f",
        "Cw_vbn vbn 0 20f",
        "Cw_fb fb 0 15f",
        "Cw_clk_out clk_out 0 10f",
        "",
        "* START STATE",
        ".ic v(xosc.xcore.ip)={vdd} v(xosc.xcore.in)={vdd-0.45}",
        "",
        ".control",
        "set num_threads=1",
        f"tran 10p {FIT_TIME:.6g} 0 40p",
        "let ring = v(xosc.xcore.ip) - v(xosc.xcore.in)",
        "let isense = i(vsense)",
        f"let vtail = v(xosc.xcore.{RING.core_net('xring.xstage1.tail')})",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata {name}.txt ring isense vtail",
        "rusage",
        ".endc",
        ".end",
    ]) + "\n"


def fit_run(band, int_code):
    """Ring frequency from FIT_FROM on, the sensed tail current and the ring's mean tail voltage."""
    name = f"fit_{int_code}"
    text = fit_deck(f"almquad oscillator fit at {CORNER}, integral code {int_code}", band, int_code)
    run(name, text.replace("{name}", name))
    data = read(name)
    t = data["time"]
    rises = crossings(t, column(data, "ring"), 0.0, "rise")
    rises = rises[rises >= FIT_FROM]
    if len(rises) < 4:
        sys.exit(f"{name}: the ring made {len(rises)} cycles after {FIT_FROM * 1e9:g} ns")
    freq = (len(rises) - 1) / (rises[-1] - rises[0])
    inside = (t >= rises[0]) & (t <= rises[-1])

    def mean(name):
        y, x = column(data, name)[inside], t[inside]
        return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2 / (x[-1] - x[0]))

    return freq, mean("isense"), mean("vtail")


def fit_oscillator(band, centre):
    codes = (max(centre - FIT_STEP, 0), min(centre + FIT_STEP, 1023))
    points = together([lambda code=code: fit_run(band, code) for code in codes])
    (f_a, i_a, v_a), (f_b, i_b, v_b) = points
    if not (f_b > f_a and i_b > i_a):
        sys.exit(f"fit: frequency {f_a:.6e} to {f_b:.6e} Hz and tail current {i_a:.6e} to {i_b:.6e} A "
                 f"do not both rise from code {codes[0]} to {codes[1]}")
    return {"f_a": f_a, "i_a": i_a, "k_i": (f_b - f_a) / (i_b - i_a), "codes": codes, "f_b": f_b,
            "i_b": i_b, "tail_v": (v_a + v_b) / 2}


def fit_code(fit, freq):
    """Integral code at which the fit's two runs put the ring at freq, by interpolation."""
    (low, high), f_a, f_b = fit["codes"], fit["f_a"], fit["f_b"]
    return low + (high - low) * (freq - f_a) / (f_b - f_a)


def inside_fit(fit, code):
    low, high = fit["codes"]
    return low <= code <= high


def settle_run(band, int_code, fit, pole_hz):
    parameters = {"osc_f_a": fit["f_a"], "osc_i_a": fit["i_a"], "osc_k_i": fit["k_i"], "osc_n": DIVIDE,
                  "osc_t_first": REF_DELAY + REF_PERIOD, "osc_v_tail": TAIL_DRAIN, "osc_pole_hz": pole_hz}
    includes = [".param " + " ".join(f"{key}={value:.9g}" for key, value in parameters.items())]
    includes += composites("model")
    body = logic_lines(LOGIC, band, int_code) + [""] + static_lines(static_levels(band, int_code))
    initial = register_ics(preset_states(band, int_code)) + ["v(xtop.xosc.xmodel.phase)=0"]
    reference, stop = loop_reference(band, int_code, CYCLES)
    control = loop_control(stop) + ["wrdata settle.txt ref fb i_vdd vprop early hold up dn vbn code"]
    return run("settle", deck(f"almquad settling run at {CORNER}, N = {DIVIDE}", includes, body, initial,
                              control, reference))


def transistor_run(band, int_code):
    body = logic_lines(LOGIC, band, int_code) + [""] + static_lines(static_levels(band, int_code))
    initial = register_ics(preset_states(band, int_code)) + [RING_IC]
    reference, stop = loop_reference(band, int_code, CYCLES)
    control = loop_control(stop) + ["wrdata loop.txt ref fb i_vdd vprop early hold up dn vbn code"]
    return run("loop", deck(f"almquad closed loop at {CORNER}, N = {DIVIDE}", composites("transistor"), body,
                            initial, control, reference))


def check_run(band, int_code, first_rise=None, name="check"):
    """The whole top on transistors at int_code with the check run's logic.

    The ring starts from its initial condition with hold and load high from the logic's reset. The
    reference's rising edge at CHECK_RELEASE clears them, it falls half a period later, and then stays
    low until first_rise and runs on from there. With first_rise None (the align run) it stays low:
    that deck is the check deck up to its first rising edge after the release, so its first feedback
    edge after the release is the check run's, and its releasing edge gives the driver's delay.
    """
    body = logic_lines(LOGIC_CHECK, band, int_code) + [""] + static_lines(static_levels(band, int_code))
    initial = register_ics(preset_states(band, int_code)) + [RING_IC]
    toggles = pre_release(band, int_code, CHECK_RELEASE) + [CHECK_RELEASE, CHECK_RELEASE + REF_PERIOD / 2]
    if first_rise is None:
        stop = CHECK_RELEASE + REF_PERIOD + 3e-9
    else:
        toggles += list(first_rise + REF_PERIOD / 2 * np.arange(2 * CHECK_CYCLES + 1))
        stop = first_rise + (CHECK_CYCLES + 0.5) * REF_PERIOD
    control = loop_control(stop, ["let ring = v(xtop.xosc.xcore.ip) - v(xtop.xosc.xcore.in)",
                                  "let load = v(xtop.load_q)"],
                           ["v(xtop.xosc.xcore.ip)", "v(xtop.xosc.xcore.in)", "v(xtop.load_q)"])
    control += [f"wrdata {name}.txt ref fb i_vdd vprop early hold up dn vbn code ring load"]
    return run(name, deck(f"almquad {name} run at {CORNER}, N = {DIVIDE}", composites("transistor"), body,
                          initial, control, listed_reference(toggles)))


def check_start(static_phase):
    """Time of the check run's first compared reference edge on ref_src, from the align run.

    Also returns the ring cycles from the fall of load_q to that feedback edge.
    """
    data = read("align")
    t = data["time"]
    rises = edges(t, column(data, "ref"), VDD / 2, "rise", 0.1 * VDD)
    rises = rises[rises >= CHECK_RELEASE]
    if len(rises) != 1:
        sys.exit(f"align: {len(rises)} rising reference edges after the setup edges, 1 expected")
    # ref_clk crosses mid-supply this long after its source's ramp starts
    lag = rises[0] - CHECK_RELEASE
    fb_rises = edges(t, column(data, "fb"), VDD / 2, "rise", 0.1 * VDD)
    fb_rises = fb_rises[fb_rises >= CHECK_RELEASE + RELEASE_MARGIN]
    if len(fb_rises) == 0:
        sys.exit("align: no feedback edge after the release")
    released = edges(t, column(data, "load"), VDD / 2, "fall", 0.1 * VDD)
    released = released[released < fb_rises[0]]
    ring = crossings(t, column(data, "ring"), 0.0, "rise")
    cycles = None
    if len(released) > 0:
        cycles = int(np.count_nonzero((ring > released[-1]) & (ring <= fb_rises[0])))
    return fb_rises[0] - static_phase - CHECK_OFFSET - lag, cycles


# MODEL

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def model_run(name, case, params, arguments, required):
    """One run of the model bench at DIVIDE with the fitted parameters; returns its figures and steps."""
    try:
        values, steps, _ = run_bench(MODEL, OUT, name, case, DIVIDE, params, arguments)
    except WaveformError as error:
        sys.exit(str(error))
    missing = set(required) - set(values)
    if missing:
        sys.exit(f"{name}: the model bench printed no {', '.join(sorted(missing))}")
    return values, steps


def model_preset(name, params, band, int_code):
    """The model locked at DIVIDE from a preset band and code; its figures, or an exit when it does not
    lock in that band."""
    locked, steps = model_run(name, "preset", params, [f"+band={band}", f"+code={int_code}"],
                              ["lock_us", "band", "code_mean", "static_phase_ps"])
    if locked["lock_us"] < 0:
        sys.exit(f"model lock: no lock in the run, see {OUT}/{name}.log")
    if int(locked["band"]) != band:
        sys.exit(f"model lock: preset in band {band}, locked in band {int(locked['band'])}, see {OUT}/{name}.log")
    return locked, steps


def fit_model():
    """Block fits at this corner for DIVIDE; fit_blocks raises unless every input of the model is set.
    The oscillator's fit runs go with the block runs, at the lock point that the fits search."""
    try:
        params, fitted, fit = model_fit.fit_blocks(
            os.path.join(OUT, "model_fit"), ratios=(DIVIDE,),
            beside=lambda points: fit_oscillator(points[DIVIDE][0], points[DIVIDE][1]), workers=WORKERS)
    except model_fit.FitError as error:
        sys.exit(f"model fit: {error}")
    return params[DIVIDE], fitted, fit


# FIGURES

def early_decisions(data, last=None, start=0.0):
    """Decisions ahead of the last reference edges, or of every edge from start on."""
    t = data["time"]
    ref_edges = edges(t, column(data, "ref"), VDD / 2, "rise", 0.1 * VDD)
    ref_edges = ref_edges[ref_edges >= start]
    if last is not None:
        if len(ref_edges) < last:
            raise WaveformError(f"fewer than {last} reference edges")
        ref_edges = ref_edges[-last:]
    # early is retimed on the falling reference edge, so read it just before each rising edge
    samples = np.interp(ref_edges - 1e-9, t, column(data, "early"))
    return [int(value > VDD / 2) for value in samples]


def settled_code(data, cycles):
    """Mean integral code at the last reference edges, read half a period after each."""
    t = data["time"]
    ref_edges = edges(t, column(data, "ref"), VDD / 2, "rise", 0.1 * VDD)
    samples = np.interp(ref_edges[-cycles:] + REF_PERIOD / 2, t, column(data, "code"))
    return float(np.mean(samples))


def main():
    start = time.time()
    needed = (LOGIC, LOGIC_CHECK, PRESET_LEVELS) + ((MODEL,) if RUN == "two" else ())
    for library in needed:
        if not os.path.exists(library):
            sys.exit(f"{library} is missing: run make first")
    names = {}
    figures = {}
    try:
        logic_mw = logic_power(LOGIC_POWER)
    except WaveformError as error:
        sys.exit(f"logic power: {error}")

    before = child_cpu()
    if RUN == "transistor":
        try:
            codes = find_start_codes(os.path.join(OUT, "start"), RING_HZ)
        except StartCodeError as error:
            sys.exit(f"start codes: {error}")
        print(f"start codes: {(child_cpu() - before) / 60:.3g} CPU minutes in {len(codes['measured'])} runs",
              file=sys.stderr)
        band, int_code = codes["band"], codes["int_code"]
    else:
        # The block fits find the start codes as find_start_codes does, so they are not searched twice
        params, fitted, first_fit = fit_model()
        print(f"model fit, the oscillator's two fit runs included: {(child_cpu() - before) / 60:.3g} CPU "
              f"minutes", file=sys.stderr)
        band, int_code = int(fitted[f"start_band_n{DIVIDE}"]), int(fitted[f"start_code_n{DIVIDE}"])
    figures.update({"start_band": band, "start_code": int_code})
    names.update({"start_band": f"band search for {RING_HZ / 1e6:g} MHz at integral code 512 (ring deck)",
                  "start_code": "integral code interpolated between two ring deck runs in that band"})

    if RUN == "transistor":
        transistor_run(band, int_code)
        data_path = os.path.join(OUT, "loop.txt")
        try:
            loop = loop_figures(data_path, vdd=VDD, ref_period=REF_PERIOD, last=LAST, hunt=HUNT,
                                start=REF_DELAY + RELEASE_MARGIN)
            decisions = early_decisions(read("loop"), LAST)
        except WaveformError as error:
            sys.exit(f"loop figures: {error}")
        figures.update(loop)
        names.update({name: "whole loop on transistors" for name in loop})
        power_run = "whole loop on transistors, last 20 cycles"
    else:
        # SETTLING RUN
        fit = first_fit
        fits = 1
        predicted = fit_code(fit, RING_HZ)
        # Each refit moves to where the last one put the target, until a fit brackets it. A code
        # past the DAC's range is a ring that this band cannot reach.
        while not inside_fit(fit, predicted):
            if not 0 <= predicted <= 1023 or fits == MAX_FITS:
                sys.exit(f"fit: {RING_HZ / 1e6:g} MHz falls at code {predicted:.1f} after {fits} fits in band "
                         f"{band}, outside codes 0 to 1023 or not bracketed")
            print(f"fit: {RING_HZ / 1e6:g} MHz falls at code {predicted:.1f}, outside the fit, so it is "
                  f"fitted again around it", file=sys.stderr)
            fit = fit_oscillator(band, int(round(predicted)))
            fits += 1
            predicted = fit_code(fit, RING_HZ)
        settle_run(band, int_code, fit, params["replica_pole_hz"])
        try:
            settled = loop_figures(os.path.join(OUT, "settle.txt"), vdd=VDD, ref_period=REF_PERIOD,
                                   last=LAST, hunt=HUNT, start=REF_DELAY + RELEASE_MARGIN)
            data = read("settle")
            decisions = early_decisions(data, LAST)
            code = settled_code(data, HUNT)
        except WaveformError as error:
            sys.exit(f"settling run figures: {error}")
        del settled["power_mw"]  # the behavioural oscillator draws nothing
        figures.update(settled)
        names.update({name: "settling run (behavioural oscillator and divider)" for name in settled})
        # Where the schedule ends inside the hunting window, the hunting figure holds some of its last
        # halvings, so the edge is printed beside the window's first edge
        try:
            tracking = tracking_cycle(early_decisions(data, start=REF_DELAY + RELEASE_MARGIN), HELD_EDGES,
                                      HALVINGS)
            figures["tracking_edge"] = tracking
            names["tracking_edge"] = (f"compared reference edge from which the integral step is 1/64 LSB, the "
                                      f"{HALVINGS}th change of sign of early after the {HELD_EDGES} held edges; "
                                      f"the hunting window starts at edge {CYCLES - HUNT} (settling run)")
        except WaveformError as error:
            print(f"settling run: no tracking edge, {error}", file=sys.stderr)

        # MODEL LOCK POINT, SET ON THE SETTLING RUN'S
        # The ring deck's frequency at the lock code, which f_point takes, and the closed transistor
        # loop's lock code differ by a few LSB, and each LSB moves the phase by gamma * T (about 4 ps)
        # every cycle, 40 ps over the ten compared cycles. So the model's ring is moved by gamma times the
        # difference of the two lock codes, in the settling run's band, until the model locks on the
        # settling run's code. The check run and the model's step then start from the same band and code.
        before = child_cpu()
        first, _ = model_preset("model_preset_fit", params, band, int_code)
        gamma = fitted[f"fit_gamma_ppm_n{DIVIDE}"] * 1e-6
        locked = first
        trim = 1.0
        moves = 0
        failures = int(first["failures"])
        while abs(locked["code_mean"] - code) > MODEL_CODE_TOLERANCE and moves < MAX_MOVES:
            trim *= math.exp(gamma * (locked["code_mean"] - code))
            moves += 1
            locked, _ = model_preset(f"model_preset_{moves}", {**params, "f_point": params["f_point"] * trim},
                                     band, int(round(code)))
            failures += int(locked["failures"])
        if abs(locked["code_mean"] - code) > MODEL_CODE_TOLERANCE:
            print(f"model: {moves} moves leave its lock code at {locked['code_mean']:.2f} against the settling "
                  f"run's {code:.2f}, so the comparison starts off the model's lock point", file=sys.stderr)
        params = {**params, "f_point": params["f_point"] * trim}
        model_cpu = child_cpu() - before
        model_static = locked["static_phase_ps"] * 1e-12

        # CHECK RUN FROM NEAR THE MODEL'S LOCK POINT
        check_code = int(round(locked["code_mean"])) + CHECK_CODE_OFFSET
        check_run(band, check_code, None, "align")
        first_rise, release_cycles = check_start(model_static)
        check_run(band, check_code, first_rise)
        check_path = os.path.join(OUT, "check.txt")
        start_at = CHECK_RELEASE + RELEASE_MARGIN / 2
        try:
            checked = check_figures(check_path, DIVIDE, model_static, CHECK_CYCLES, vdd=VDD,
                                    ref_period=REF_PERIOD, start=start_at)
            transistor = compared_errors(check_path, CHECK_CYCLES + 1, vdd=VDD, ref_period=REF_PERIOD,
                                         start=start_at)
            transistor_codes = compared_codes(check_path, CHECK_CYCLES + 1, vdd=VDD, ref_period=REF_PERIOD,
                                              start=start_at)
        except WaveformError as error:
            sys.exit(f"check run figures: {error}")
        figures.update(checked)
        names.update({name: "check run (ten cycles on transistors)" for name in checked})
        power_run = "check run, third to tenth reference edge"

        # MODEL STEP FROM THE SAME START
        before = child_cpu()
        arguments = [f"+band={band}", f"+code={check_code}", f"+lag_ps={transistor[0] * 1e12:.4f}",
                     f"+cycles={CHECK_CYCLES}"]
        stepped_values, stepped = model_run("model_step", "step", params, arguments, [])
        model_cpu += child_cpu() - before
        print(f"model runs: {model_cpu / 60:.3g} CPU minutes", file=sys.stderr)
        model = np.array([error for error, _ in stepped]) * 1e-12
        model_codes = [code for _, code in stepped]
        step = transistor[0] - model_static
        try:
            mismatch = step_mismatch(transistor, model, step, CHECK_CYCLES)
            code_difference = code_mismatch(transistor_codes, model_codes, CHECK_CYCLES)
        except WaveformError as error:
            sys.exit(f"step comparison: {error}")
        print("step response, fb - ref in ps and integral code (k transistor model code_transistor "
              "code_model)", file=sys.stderr)
        for k, (ours, theirs, our_code, their_code) in enumerate(zip(transistor, model, transistor_codes,
                                                                     model_codes)):
            print(f"step {k} {ours * 1e12:.3f} {theirs * 1e12:.3f} {our_code:.0f} {their_code}", file=sys.stderr)

        compared = {"step_mismatch_pct": mismatch, "step_code_mismatch_lsb": code_difference,
                    "step_ps": step * 1e12, "check_code": check_code, "model_moves": moves,
                    "model_code": locked["code_mean"], "model_static_phase_ps": model_static * 1e12,
                    "settled_code": code, "model_fit_code": first["code_mean"],
                    "model_ring_trim_ppm": (trim - 1) * 1e6}
        figures.update(compared)
        names.update({
            "step_mismatch_pct": (f"largest |transistor - model| phase error over reference edges 1 to "
                                  f"{CHECK_CYCLES}, in % of step_ps, both started {CHECK_OFFSET * 1e12:g} "
                                  f"ps late at check_code with the integral path at one LSB a cycle "
                                  f"(check run and model)"),
            "step_code_mismatch_lsb": (f"largest |transistor - model| integral DAC code over reference edges "
                                       f"0 to {CHECK_CYCLES}, read 1 ns ahead of each (check run and model)"),
            "check_code": (f"integral start code of the check run and of the model's step in start_band, "
                           f"the moved model's lock code {CHECK_CODE_OFFSET:+d} LSB (model)"),
            "step_ps": "check run's first phase error less the model's static phase (check run and model)",
            "model_code": ("mean integral code of the model locked in start_band from preset codes, over its "
                           "last 64 cycles, with its ring moved by model_ring_trim_ppm (model)"),
            "model_fit_code": ("the same with the ring as fitted, before the move onto the settling run's "
                               "lock code (model)"),
            "model_ring_trim_ppm": ("move of the model's ring frequency, gamma times the model's lock code "
                                    "less settled_code at each move (model and settling run)"),
            "model_moves": (f"moves of the model's ring until its lock code is within "
                            f"{MODEL_CODE_TOLERANCE:g} LSB of settled_code, at most {MAX_MOVES} (model)"),
            "model_static_phase_ps": "mean fb - ref of the moved model's lock over its last 64 cycles (model)",
            "settled_code": "mean integral code over the settling run's last 40 cycles (settling run)",
        })
        for name, value in fitted.items():
            if name in figures:
                sys.exit(f"model fit: figure {name} is the loop bench's own")
            figures[name] = value
            names[name] = "block fits of the model (transistor block runs)"
        figures["model_failures"] = failures + int(stepped_values["failures"])
        names["model_failures"] = "assertion failures of the model's preset locks and step run (model)"

        extra = {"fit_code_a": fit["codes"][0], "fit_code_b": fit["codes"][1],
                 "fit_f_a_mhz": fit["f_a"] / 1e6, "fit_f_b_mhz": fit["f_b"] / 1e6,
                 "fit_k_i_mhz_per_ua": fit["k_i"] * 1e-12, "fit_tail_v": fit["tail_v"],
                 "fit_runs": 2 * fits}
        if inside_fit(fit, check_code):
            extra["check_fit_mhz"] = (fit["f_a"] + (fit["f_b"] - fit["f_a"]) * (check_code - fit["codes"][0])
                                      / (fit["codes"][1] - fit["codes"][0])) / 1e6
        else:
            print(f"fit: the check run's code {check_code} is outside the fit, so "
                  f"check_fit_mhz is not given", file=sys.stderr)
        if release_cycles is not None:
            extra["release_ring_cycles"] = release_cycles
        figures.update(extra)
        names.update({name: "fit runs (bias chain and oscillator path, loop held) and settling run"
                      for name in extra})
        names["check_fit_mhz"] = "ring frequency at the check run's code, interpolated between fit runs"
        names["release_ring_cycles"] = ("ring cycles from the fall of load_q to the first feedback edge "
                                        "(align run)")

    # POWER OF THE WHOLE IP
    analog_mw = figures.pop("power_mw")
    figures.update({"analog_power_mw": analog_mw, "logic_power_mw": logic_mw, "power_mw": analog_mw + logic_mw})
    names.update({"analog_power_mw": f"supply power of the analog top into the 200 fF spine ({power_run})",
                  "logic_power_mw": f"power of the logic from the flow ({os.path.relpath(LOGIC_POWER, ROOT)})",
                  "power_mw": "analog_power_mw plus logic_power_mw"})

    # A loop that never sees both decisions in the window may be holding its preset, not locking: the
    # project row settle_decisions holds this count to 2
    figures["early_values"] = len(set(decisions))
    names["early_values"] = (f"values that early took over the last {LAST} reference cycles of the "
                             + ("run" if RUN == "transistor" else "settling run"))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
        print(f"{name}: {names[name]}", file=sys.stderr)
    print(f"cpu_minutes = {child_cpu() / 60:.3g}", file=sys.stderr)
    print(f"wall_minutes = {(time.time() - start) / 60:.3g}", file=sys.stderr)


if __name__ == "__main__":
    main()
