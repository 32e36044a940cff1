#!/usr/bin/env python3
"""Closed-loop bench.

A whole transistor loop takes 36 to 52 CPU minutes a corner for 64 reference cycles, over the 30
minutes after which the specification asks for two runs in its place, and the hunting row needs about
150 cycles to reach the tracking step. So by default (LOOP_RUN=two) the bench makes:

  fit      two short runs of the whole analog top on transistors, loop held, at the preset integral
           code -+ FIT_STEP: ring frequency against the ring's sensed tail current;
  settle   the settling run: every block as transistors except the quadrature core, the output path
           and the divider, which the fitted behavioural oscillator and divider stand in for;
           start, lock, static phase and hunting figures;
  check    ten reference cycles of the whole top on transistors, started in lock at the settled code
           with the feedback CHECK_OFFSET late: the count of ring cycles in each feedback period, the
           correction of the offset, the sampler's first decision, and power. hold is high while the
           ring starts and is released a little before the first feedback edge, which the align run
           (the same deck, stopped before the reference's first rising edge) gives.

LOOP_RUN=transistor runs the whole loop on transistors for LOOP_CYCLES (64) cycles instead, as make
loop-n does at N = 8 and 10. Each figure names its run on stderr.
"""
import os
import resource
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.getcwd())
from tools.lock_codes import lock_codes  # noqa: E402
from tools.loop_figures import check_figures, loop_figures  # noqa: E402
from tools.waveform import WaveformError, column, crossings, edges, read_wrdata  # noqa: E402

ROOT = os.getcwd()
OUT = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
CORNER = os.environ["SIGNOFF_CORNER"]
VDD = float(os.environ["SIGNOFF_VDD"])
LOGIC = os.path.join(ROOT, "build", "cosim", "loop_logic.so")
# The same logic built with the tracking step from the first cycle and no hold, for the check run
LOGIC_TRACK = os.path.join(ROOT, "build", "cosim", "loop_logic_track.so")

RUN = os.environ.get("LOOP_RUN", "two")
if RUN not in ("two", "transistor"):
    sys.exit(f"LOOP_RUN = {RUN}: two or transistor")
REF_PERIOD = 20e-9
LAST = 20
HUNT = 40
CYCLES = int(os.environ.get("LOOP_CYCLES", "150" if RUN == "two" else "64"))
# N = 12 (1.2 GHz) in CI; make loop-n sets 8 and 10 at tt
DIVIDE = int(os.environ.get("LOOP_N", "12"))
MODES = {8: 0, 10: 1, 12: 2}
if DIVIDE not in MODES:
    sys.exit(f"LOOP_N = {DIVIDE}: the divider has N = 8, 10 and 12")
MODE = MODES[DIVIDE]
TRIM_UNITS = 15

# The reference's first rising edge. In the whole-transistor run the divider starts from its
# operating-point state, so the error at that edge is not set here; the start_error_ps row checks that
# it is large enough. In the settling run the model's first feedback edge comes START_LAG later.
REF_DELAY = float(os.environ.get("LOOP_REF_DELAY", "10e-9"))
START_LAG = 5e-9

FIT_STEP = 32          # integral LSBs each side of the preset for the oscillator fit
FIT_TIME = 24e-9       # fit runs; the ring is read from FIT_FROM on
FIT_FROM = 8e-9
TAIL_DRAIN = 1.0       # held drain of the sensing tails: the ring's mean tail voltage is 0.99 V at tt
CHECK_CYCLES = 10
# Feedback lag at the check run's first edge, beyond the settled static phase. In a run at tt with
# 100 ps the lag first grew by 40 ps while the filter's mean offset built up from hold, which hid the
# correction, so the lag is twice that.
CHECK_OFFSET = 200e-12
RELEASE = 15e-9         # hold falls on this falling reference edge of the check run
RELEASE_MARGIN = 1e-9   # the first feedback edge this long after it starts the check

# Instances of the analog top that the behavioural oscillator and divider replace in the settling run
OSCILLATOR_PATH = ("Xcore", "Xbuffer", "Xduty", "Xdiv2", "Xdiv456")
# The copies' gates take vbb and vbn through a 2 ns RC, so that they read the lines' mean under the
# ring's ripple, which is what the settling run's quiet lines carry
SENSE = [
    "* TAIL SENSE",
    "Rsense_vbb vbb sense_vbb 10k",
    "Csense_vbb sense_vbb vss 0.2p",
    "Rsense_vbn vbn sense_vbn 10k",
    "Csense_vbn sense_vbn vss 0.2p",
    "Xsense sense_vbb sense_vbn sense_drain vss tail_sense",
    f"Vsense_src sense_src vss {TAIL_DRAIN}",
    "Vsense sense_src sense_drain 0",
]

PORTS = (["en", "hold", "m0", "m1"] + [f"b{i}" for i in range(5)] + [f"c{i}" for i in range(7)]
         + [f"u{i}" for i in range(7)] + [f"t{i}" for i in range(31)] + ["chop"])


def bits(value, width):
    return [(value >> i) & 1 for i in reversed(range(width))]


# DECK PARTS

def logic_lines(library, band, int_code, drive_hold=True):
    """The co-simulated logic drives the running codes (integral code and, if drive_hold, hold)."""
    # d_cosim takes its vectors most significant bit first
    inputs = []
    for value, width in ((TRIM_UNITS, 5), (MODE, 2), (band, 5), (int_code, 10)):
        inputs += ["d_hi" if bit else "d_lo" for bit in bits(value, width)]
    inputs += ["d_early", "d_ref"]
    outputs = (["chop"] + [f"t{i}" for i in reversed(range(31))] + [f"u{i}" for i in reversed(range(7))]
               + [f"c{i}" for i in reversed(range(7))] + [f"b{i}" for i in reversed(range(5))]
               + ["m1", "m0", "hold", "en"])
    digital = [f"d_{name}" for name in outputs]
    running = [name for name in outputs
               if (name == "hold" and drive_hold) or (name[0] in "cu" and name[1:].isdigit())]
    return [
        "* LOGIC",
        "Vhi hi 0 {vdd}",
        "Vlo lo 0 0",
        "aconst [hi lo] [d_hi d_lo] bridge_in",
        "asense [ref_clk early] [d_ref d_early] bridge_in",
        f".model bridge_in adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=1p fall_delay=1p",
        f"alogic [{' '.join(inputs)}] [{' '.join(digital)}] logic",
        f'.model logic d_cosim simulation="{library}"',
        f"adrive [{' '.join(f'd_{name}' for name in running)}] [{' '.join(f'l_{name}' for name in running)}] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={VDD} t_rise=100p t_fall=100p",
    ]


def static_levels(band, int_code=None, hold=None):
    """Levels of the codes that come through kit buffers from bench sources.

    The co-simulated outputs only become valid about 1 ns into the run, and a wrong band code at the
    operating point would sit behind the band gate filter (tens of microseconds) for the whole run, so
    the static codes that the wrapper passes through unchanged are set here. Without the logic (fit and
    runs) the integral code and hold come from here too.
    """
    levels = {"en": 1, "chop": 0, "m0": MODE & 1, "m1": MODE >> 1}
    levels.update({f"b{i}": (band >> i) & 1 for i in range(5)})
    levels.update({f"t{i}": int(i < TRIM_UNITS) for i in range(31)})
    if int_code is not None:
        levels.update(preset_states(int_code, hold))
    return levels


def static_lines(levels):
    # A source through 500 Ohm stands for each logic output driver, about a kit buffer's output
    # resistance; kit buffers here would add 160 MOSFETs that hold still to every time step.
    lines = ["* STATIC CODES"]
    for name, level in levels.items():
        lines.append(f"Vstatic_{name} s_{name} 0 {'{vdd}' if level else 0}")
        lines.append(f"Rstatic_{name} s_{name} l_{name} 500")
    return lines


def preset_states(int_code, hold=0):
    """State of the running-code registers at the preset integral code."""
    state = {"hold": hold}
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


def top_variant(name, drop=(), add=()):
    """The analog top renamed, less the instances in drop and with the lines in add.

    Wire loads and ports left with nothing on them are tied off, so no node floats.
    """
    with open(os.path.join(ROOT, "analog", "almquad_analog.sp")) as handle:
        lines = handle.read().splitlines()
    header = lines[0].split()
    if header[:2] != [".subckt", "almquad_analog"]:
        sys.exit("analog/almquad_analog.sp does not start with its .subckt line")
    ports = header[2:]
    kept = [f".subckt {name} " + " ".join(ports)]
    for instance in drop:
        found = [line for line in lines if line.split()[:1] == [instance]]
        if len(found) != 1:
            sys.exit(f"analog/almquad_analog.sp has {len(found)} instances {instance}")
    body = [line for line in lines[1:] if line.split()[:1] not in ([d] for d in drop) and line.strip() != ".ends"]
    used = set()
    for line in body + list(add):
        fields = line.split()
        if fields and fields[0][0] in "XxVvRr" and not fields[0].startswith("Cw"):
            used.update(fields[1:])
    for line in body:
        fields = line.split()
        if fields and fields[0].startswith("Cw_") and fields[1] not in used:
            continue
        kept.append(line)
    kept += list(add)
    for port in ports:
        if port not in used and port not in ("vdd", "vss"):
            kept.append(f"Rtie_{port} {port} vss 1e9 $ unused in this run")
    kept.append(".ends")
    return kept


def register_ics(states):
    # Each register starts holding its preset. Its master latch is set, because the clock is high at
    # time zero and a node set on Q alone does not survive the operating point.
    initial = []
    for name, state in states.items():
        flop = f"xtop.xreg_{name}.xflop"
        initial.append(f"v({flop}.a_634_159#)={VDD if state else 0}")
        initial.append(f"v({flop}.a_466_413#)={0 if state else VDD}")
    # Both PFD flip-flops start reset, so the pump is idle until the first edges
    for flop in ("xtop.xpfd.xff_up", "xtop.xpfd.xff_dn"):
        initial += [f"v({flop}.a_1108_47#)=0", f"v({flop}.a_1283_21#)={VDD}",
                    f"v({flop}.a_543_47#)={VDD}", f"v({flop}.a_761_289#)=0"]
    return initial


def periodic_reference(delay):
    """ref_clk low until delay, then a 50% clock; ref_src is its inverse before the kit driver."""
    return ["* REFERENCE THROUGH A KIT DRIVER",
            f"Vref_src ref_src 0 PULSE({{vdd}} 0 {delay:.6g} 100p 100p {REF_PERIOD / 2 - 100e-12} {REF_PERIOD})"]


def listed_reference(toggles):
    """ref_clk low at first and toggling at each listed time, with 100 ps ramps on ref_src."""
    points = ["0 {vdd}"]
    level = VDD
    for at in toggles:
        points.append(f"{at:.6g} {level:.4g}")
        level = VDD - level
        points.append(f"{at + 100e-12:.6g} {level:.4g}")
    return ["* REFERENCE THROUGH A KIT DRIVER", f"Vref_src ref_src 0 PWL({' '.join(points)})"]


HELD_REFERENCE = ["* REFERENCE HELD LOW", "Vref_src ref_src 0 {vdd}"]


def deck(title, top_lines, top_name, body, initial, control, reference):
    """A deck of the analog top (or a variant) with its bench around it."""
    ports = " ".join(f"l_{name}" for name in PORTS)
    return "\n".join([
        title,
        f".include {HEADER}",
        f".include {NETLIST}",
        *kit_cells(),
        f".include {ROOT}/analog/quad_core.sp",
        f".include {ROOT}/benches/models/osc_model.sp",
        *top_lines,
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
        f"Xtop ref_clk {ports} clk_out fb early duty_high vdd 0 {top_name}",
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
RING_IC = "v(xtop.xcore.ip)={vdd} v(xtop.xcore.in)={vdd-0.45}"
CODE = ("(" + " + ".join(f"{1 << i}*v(xtop.c{i}_q)" for i in range(7)) + " + "
        + " + ".join(f"128*v(xtop.u{i}_q)" for i in range(7)) + ") / vdd")


def loop_control(stop, extra=()):
    return [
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
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", "-o", name + ".log", name + ".sp"], cwd=OUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {name} with code {result.returncode}, see {OUT}/{name}.log")
    print(f"{name}: {cpu / 60:.3g} CPU minutes", file=sys.stderr)
    return cpu


def read(name):
    try:
        return read_wrdata(os.path.join(OUT, name + ".txt"))
    except WaveformError as error:
        sys.exit(f"{name}: {error}")


# RUNS

def fit_run(name, band, int_code):
    """The whole top on transistors with the loop held, the reference low and every code static.

    Returns the ring frequency from FIT_FROM on, the sensed tail current and the ring's mean tail
    voltage over the same time.
    """
    top = top_variant("almquad_held", add=SENSE)
    body = static_lines(static_levels(band, int_code, hold=1))
    initial = register_ics(preset_states(int_code, hold=1)) + [RING_IC]
    control = [
        f"tran 10p {FIT_TIME:.6g} 0 40p",
        "let ring = v(xtop.xcore.ip) - v(xtop.xcore.in)",
        "let isense = i(v.xtop.vsense)",
        "let vtail = v(xtop.xcore.xring.xstage1.tail)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt ring isense vtail",
    ]
    run(name, deck(f"almquad {name} at {CORNER}", top, "almquad_held", body, initial, control,
                   HELD_REFERENCE))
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


def fit_oscillator(band, int_code):
    codes = (max(int_code - FIT_STEP, 0), min(int_code + FIT_STEP, 1023))
    points = [fit_run(f"fit_{code}", band, code) for code in codes]
    (f_a, i_a, v_a), (f_b, i_b, v_b) = points
    if not (f_b > f_a and i_b > i_a):
        sys.exit(f"fit: frequency {f_a:.6e} to {f_b:.6e} Hz and tail current {i_a:.6e} to {i_b:.6e} A "
                 f"do not both rise from code {codes[0]} to {codes[1]}")
    return {"f_a": f_a, "i_a": i_a, "k_i": (f_b - f_a) / (i_b - i_a), "codes": codes, "f_b": f_b,
            "i_b": i_b, "tail_v": (v_a + v_b) / 2}


def settle_run(band, int_code, fit):
    add = [
        "* BEHAVIOURAL OSCILLATOR AND DIVIDER, FITTED AT THIS CORNER",
        f"Xosc vbb vbn irep fb vdd vss osc_model f_a={fit['f_a']:.9g} i_a={fit['i_a']:.9g} "
        f"k_i={fit['k_i']:.9g} n={DIVIDE} t_first={REF_DELAY + START_LAG:.6g} v_tail={TAIL_DRAIN}",
    ]
    top = top_variant("almquad_settle", drop=OSCILLATOR_PATH, add=add)
    body = logic_lines(LOGIC, band, int_code) + [""] + static_lines(static_levels(band))
    initial = register_ics(preset_states(int_code)) + ["v(xtop.xosc.phase)=0"]
    stop = CYCLES * REF_PERIOD + REF_DELAY
    control = loop_control(stop) + ["wrdata settle.txt ref fb i_vdd vprop early hold up dn vbn code"]
    cpu = run("settle", deck(f"almquad settling run at {CORNER}, N = {DIVIDE}", top, "almquad_settle",
                             body, initial, control, periodic_reference(REF_DELAY)))
    return cpu


def transistor_run(band, int_code):
    top = top_variant("almquad_loop")
    body = logic_lines(LOGIC, band, int_code) + [""] + static_lines(static_levels(band))
    initial = register_ics(preset_states(int_code)) + [RING_IC]
    stop = CYCLES * REF_PERIOD + REF_DELAY
    control = loop_control(stop) + ["wrdata loop.txt ref fb i_vdd vprop early hold up dn vbn code"]
    return run("loop", deck(f"almquad closed loop at {CORNER}, N = {DIVIDE}", top, "almquad_loop",
                            body, initial, control, periodic_reference(REF_DELAY)))


def check_run(band, int_code, first_rise=None, name="check"):
    """The whole top on transistors at int_code with the tracking logic, hold high at the start.

    The ring starts from its initial condition with hold high, so the bias filters that hold bypasses
    take the start's charge on vbb and the tails' gates at once. A rising reference edge at
    RELEASE - REF_PERIOD / 2 and a falling one at RELEASE clock hold low, and the reference then
    stays low until first_rise and runs on from there. With first_rise None (the align run) it stays
    low: that deck is the check deck up to its first rising edge after RELEASE, so its first feedback
    edge after RELEASE is the check run's, and its early rising reference edge gives the driver's
    delay.
    """
    top = top_variant("almquad_loop")
    levels = static_levels(band)
    levels["hold"] = 0
    body = logic_lines(LOGIC_TRACK, band, int_code, drive_hold=False) + [""] + static_lines(levels)
    initial = register_ics(preset_states(int_code, hold=1)) + [RING_IC]
    toggles = [RELEASE - REF_PERIOD / 2, RELEASE]
    if first_rise is None:
        stop = RELEASE + REF_PERIOD + 2e-9
    else:
        toggles += list(first_rise + REF_PERIOD / 2 * np.arange(2 * CHECK_CYCLES + 1))
        stop = first_rise + (CHECK_CYCLES + 0.5) * REF_PERIOD
    control = loop_control(stop, ["let ring = v(xtop.xcore.ip) - v(xtop.xcore.in)"])
    control += [f"wrdata {name}.txt ref fb i_vdd vprop early hold up dn vbn code ring"]
    return run(name, deck(f"almquad {name} run at {CORNER}, N = {DIVIDE}", top, "almquad_loop",
                          body, initial, control, listed_reference(toggles)))


def check_start(static_phase):
    """Time of the check run's first rising reference edge on ref_src, from the align run."""
    data = read("align")
    t = data["time"]
    rises = edges(t, column(data, "ref"), VDD / 2, "rise", 0.1 * VDD)
    if len(rises) != 1:
        sys.exit(f"align: {len(rises)} rising reference edges, 1 expected")
    # ref_clk crosses mid-supply this long after its source's ramp starts
    lag = rises[0] - (RELEASE - REF_PERIOD / 2)
    fb_rises = edges(t, column(data, "fb"), VDD / 2, "rise", 0.1 * VDD)
    fb_rises = fb_rises[fb_rises >= RELEASE + RELEASE_MARGIN]
    if len(fb_rises) == 0:
        sys.exit("align: no feedback edge after hold is released")
    return fb_rises[0] - static_phase - CHECK_OFFSET - lag


# FIGURES

def early_decisions(data, last):
    t = data["time"]
    ref_edges = edges(t, column(data, "ref"), VDD / 2, "rise", 0.1 * VDD)
    if len(ref_edges) < last:
        raise WaveformError(f"fewer than {last} reference edges")
    # early is retimed on the falling reference edge, so read it just before each rising edge
    samples = np.interp(ref_edges[-last:] - 1e-9, t, column(data, "early"))
    return [int(value > VDD / 2) for value in samples]


def settled_code(data, cycles):
    """Mean integral code at the last reference edges, read half a period after each."""
    t = data["time"]
    ref_edges = edges(t, column(data, "ref"), VDD / 2, "rise", 0.1 * VDD)
    samples = np.interp(ref_edges[-cycles:] + REF_PERIOD / 2, t, column(data, "code"))
    return float(np.mean(samples))


def main():
    start = time.time()
    for library in (LOGIC, LOGIC_TRACK):
        if not os.path.exists(library):
            sys.exit(f"{library} is missing: run make first")
    band, int_code = lock_codes(CORNER, DIVIDE)
    names = {}
    figures = {}

    if RUN == "transistor":
        transistor_run(band, int_code)
        data_path = os.path.join(OUT, "loop.txt")
        try:
            figures = loop_figures(data_path, vdd=VDD, ref_period=REF_PERIOD, last=LAST, hunt=HUNT)
            decisions = early_decisions(read("loop"), LAST)
        except WaveformError as error:
            sys.exit(f"loop figures: {error}")
        names = {name: "whole loop on transistors" for name in figures}
    else:
        fit = fit_oscillator(band, int_code)
        settle_run(band, int_code, fit)
        try:
            settled = loop_figures(os.path.join(OUT, "settle.txt"), vdd=VDD, ref_period=REF_PERIOD,
                                   last=LAST, hunt=HUNT)
            data = read("settle")
            decisions = early_decisions(data, LAST)
            code = settled_code(data, HUNT)
        except WaveformError as error:
            sys.exit(f"settling run figures: {error}")
        del settled["power_mw"]  # the behavioural oscillator draws nothing
        figures.update(settled)
        names.update({name: "settling run (behavioural oscillator and divider)" for name in settled})

        check_code = int(round(code))
        check_run(band, check_code, None, "align")
        check_run(band, check_code, check_start(settled["static_phase_ps"] * 1e-12))
        try:
            checked = check_figures(os.path.join(OUT, "check.txt"), DIVIDE,
                                    settled["static_phase_ps"] * 1e-12, CHECK_CYCLES, vdd=VDD,
                                    ref_period=REF_PERIOD, start=RELEASE + RELEASE_MARGIN / 2)
        except WaveformError as error:
            sys.exit(f"check run figures: {error}")
        figures.update(checked)
        names.update({name: "check run (ten cycles on transistors)" for name in checked})
        extra = {"fit_f_a_mhz": fit["f_a"] / 1e6, "fit_f_b_mhz": fit["f_b"] / 1e6,
                 "fit_k_i_mhz_per_ua": fit["k_i"] * 1e-12, "fit_tail_v": fit["tail_v"],
                 "settled_code": code}
        figures.update(extra)
        names.update({name: "fit and settling runs" for name in extra})

    # A loop that never sees both decisions in the window may be holding its preset, not locking: the
    # project row settle_decisions holds this count to 2
    figures["early_values"] = len(set(decisions))
    names["early_values"] = (f"values that early took over the last {LAST} reference cycles of the "
                             + ("run" if RUN == "transistor" else "settling run"))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
        print(f"{name}: {names[name]}", file=sys.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.3g}", file=sys.stderr)
    print(f"wall_minutes = {(time.time() - start) / 60:.3g}", file=sys.stderr)


if __name__ == "__main__":
    main()
