#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time

sys.path.insert(0, os.getcwd())
from tools.duty import burst_codes, mean_code, search_step, threshold, track_burst, window, worst  # noqa: E402
from tools.kit import cell_library  # noqa: E402
from tools.waveform import WaveformError, column, edges, read_wrdata  # noqa: E402

ROOT = os.getcwd()
OUT = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
VDD = float(os.environ["SIGNOFF_VDD"])

# OUTPUT FREQUENCIES AND STIMULUS
# The comparator offset is referred to the chopper's inputs, where it has the sign of the chop state:
# the clk_out filter nodes are preset that much below the mean of clk_out in chop state 0 and above
# it in chop state 1. Each sign is applied at one frequency and none at the third.
FREQUENCIES = (1.2e9, 1.0e9, 0.8e9)
OFFSETS = {1.2e9: 0.0, 1.0e9: 0.025, 0.8e9: -0.025}
RESET_CODE = 15            # duty_trim's code with the search off, where the fixed units balance
START_CODE = 16
START_BIT = 16

# BIAS SEARCH
# Ring frequency goes about as the tail current to the 0.85. The first guess at the sign-off corners
# comes from their earlier runs, since a guess 2% off costs a whole probe, and any other corner
# starts from the typical one.
IBAND_GUESSES = {"tt": 68.3e-6, "ss_hot": 79.0e-6, "ff_cold": 64.5e-6}   # 1.2 GHz out, extracted core
IBAND_GUESS = IBAND_GUESSES.get(os.environ["SIGNOFF_CORNER"], IBAND_GUESSES["tt"])
TUNING_EXPONENT = 0.85
FREQUENCY_TOLERANCE = 0.015
ATTEMPTS = 5
BAND_SHARE = 0.78          # vtoi's band reference current, a quarter of one band tail
FAST_SHARE = 0.955         # int_dac at mid-code and half the proportional pair, into one fast tail

# TIMING
# 30 steps a period moved the duty by up to 0.15% against 50, so 40 are taken.
STEPS_PER_PERIOD = 40
PROBE_PERIODS = 11
RING_RISES = 3             # ring periods at the end of the probe
UNTRIMMED_PERIODS = 4
INPUT_SETTLE = 12          # periods from the operating point until the buffer's inputs have settled
SETTLE = 1.2e-9            # trim or chop change to the window, the flop's read included
FINAL_SETTLE = 4e-9        # before the trimmed window, which may follow a move of several units
WINDOW_PERIODS = 2         # one ring cycle, so both doubler edges count
PRESET = 0.35e-9           # also lets the comparator inputs follow through the chopper
# The comparator is clocked for at most half a 50 MHz reference period, as in the design. The clock
# ends early once the chop decode shows the comparator's result, which the latch then holds to the
# design's clock end; a decision near threshold at the slow-cold crossing took 1.23 ns.
CLOCK_HIGH = 10e-9
CLOCK_STEP = 1.2e-9
MARGIN = 0.15              # of a period, after the window's predicted last rise
EXTENSIONS = 3
READ = 0.8e-9              # the retiming flop's clock to output at ss_hot
TRIMMED_PERIODS = 2
PRESET_NODES = ("avg_1", "avg", "mid", "ref")
SAVE = "save clk_out xcore.ip xcore.in high xduty.avg xduty.avg_1 xduty.mid xduty.ref xduty.out_p xduty.out_m xduty.decision"

# TRACKING
# Bursts follow the trimmed window at the first frequency. Their decision windows wait
# FINAL_SETTLE, as the trimmed window does, because their duties are figures and the design holds
# each code for a whole decision.
TRACK_FREQUENCY = FREQUENCIES[0]

# WARMING
# The die's temperature moves far more slowly than a burst, so each temperature is a new transient
# from the codes that tracking left at the last one, with the bias found again for the first
# frequency as the integral path would hold it.
SEARCH_TEMP = float(os.environ.get("SIGNOFF_TEMP", "27"))


# Every kit cell that this deck and its blocks instantiate
KIT_CELLS = ("buf_1", "dfxtp_1", "inv_1", "inv_2", "nand2_1", "xor2_1")


def defined_cells():
    with open(NETLIST) as handle:
        return set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.M | re.I))


def includes():
    cells = defined_cells()
    lines = []
    if "quad_core" not in cells:
        lines += [f".include {ROOT}/analog/ring.sp", f".include {ROOT}/analog/quad_core.sp"]
    return lines + cell_library(NETLIST, KIT_CELLS)


def trim_level(code, unit):
    return VDD if code > unit else 0.0


def deck():
    lines = [
        "almquad duty trim search on the quadrature core, output buffer and duty detector",
        f".include {HEADER}",
        f".include {NETLIST}",
        *includes(),
        ".option method=trap",
        "",
        "* SUPPLY AND BIAS",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        "Xbias en iband_ref iprop_ref idbl0 idbl1 itap0 itap1 itap2 itap3 ibuf irep vdd 0 bias_gen",
    ]
    for net in ("iband_ref", "iprop_ref"):
        lines.append(f"Xdiode_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    lines += [
        "",
        "* TAIL BIAS",
        f"Iband vdd vbb {BAND_SHARE * IBAND_GUESS:.6g}",
        "Xband_ref vbb vbb 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=2 ad=2.465 as=2.465 pd=17.58 ps=17.58",
        "Cband vbb 0 3.2p",
        f"Ifast vdd vbn {FAST_SHARE * IBAND_GUESS:.6g}",
        "Xfast_ref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=19.5 l=3 nf=2 ad=2.8275 as=5.655 pd=20.08 ps=40.16",
        "",
        "* CORE, BUFFER AND SPINE",
        "Xcore vbb vbn irep idbl0 idbl1 itap0 itap1 itap2 itap3 dbl_p dbl_n tap_out vdd 0 quad_core",
        "Xdiv_load tap_out 0 0 vdd vdd div_clk sky130_fd_sc_hd__inv_2",
        "Cw_dbl_p dbl_p 0 5f",
        "Cw_dbl_n dbl_n 0 5f",
        "Xbuffer dbl_p dbl_n " + " ".join(f"t{unit}" for unit in range(31)) + " ibuf clk_out vdd 0 out_buffer",
        "* The MIM model adds 0.15 um to each side at 2 fF/um2, so 9.85 um square gives 200 fF",
        "XCspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85",
    ]
    lines += [f"Vt{unit} t{unit} 0 {trim_level(RESET_CODE, unit):g}" for unit in range(31)]
    lines += [
        "",
        "* DETECTOR, ITS CLOCK AND CHOP",
        "* The sources step when altered, so an RC gives the drivers a 50 ps edge",
        "Vclk_src clk_src 0 {vdd}",
        "Rclk_edge clk_src clk_edge 1k",
        "Cclk_edge clk_edge 0 50f",
        "Xclk_drv clk_edge 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2",
        "Vchop_src chop_src 0 {vdd}",
        "Rchop_edge chop_src chop_edge 1k",
        "Cchop_edge chop_edge 0 50f",
        "Xchop_drv chop_edge 0 0 vdd vdd chop sky130_fd_sc_hd__inv_1",
        "Xduty clk_out clk chop high vdd 0 duty_detector",
        "Xhigh_load 0 high 0 0 vdd vdd high_q sky130_fd_sc_hd__dfxtp_1",
        "",
        "* RC PRESET",
        "* Before each decision both clk_out filter nodes are set to the mean of clk_out over the last ring",
        "* cycle, where they would settle after about 300 ns, and both reference nodes to their operating",
        "* point, which the last decision's kickback has moved.",
        "Vpreset_on preset_on 0 0",
    ]
    for node in PRESET_NODES:
        lines += [f"Vpreset_{node} preset_{node} 0 {{vdd/2}}",
                  f"Spreset_{node} preset_{node} xduty.{node} preset_on 0 preset_switch"]
    lines += [
        ".model preset_switch sw vt={vdd/2} vh=0 ron=10 roff=1e14",
        "",
        ".ic v(xcore.ip)={vdd} v(xcore.in)={vdd-0.4} v(xduty.avg_1)={vdd/2} v(xduty.avg)={vdd/2}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# NGSPICE SESSION

class SimulationError(RuntimeError):
    pass


class Session:
    """ngspice in pipe mode, so that the trim search can stop the transient, read and go on."""

    FAILURES = ("error", "timestep too small", "aborted", "singular matrix", "no convergence")

    def __init__(self, path, transcript):
        self.transcript = open(transcript, "w")
        self.process = subprocess.Popen(["ngspice", "-p", path], cwd=OUT, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                        bufsize=1)
        self.send("set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames")

    def send(self, *commands):
        for command in commands:
            self.process.stdin.write(command + "\n")
        self.process.stdin.write("echo @@done\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.transcript.write("".join(lines))
                raise SimulationError("ngspice ended during: " + "; ".join(commands))
            if line.strip() == "@@done":
                break
            lines.append(line)
        self.transcript.write("".join(lines))
        self.transcript.flush()
        for line in lines:
            lowered = line.lower()
            if not line.startswith("ngspice ") and any(word in lowered for word in self.FAILURES):
                raise SimulationError(f"{line.strip()} (after: {'; '.join(commands)})")
        return lines

    def values(self, *names):
        """Read vectors of the current plot; each must have been set since the last read."""
        lines = self.send(*[f"print {name}" for name in names])
        found = {}
        for line in lines:
            fields = line.split()
            if len(fields) == 3 and fields[0] in names and fields[1] == "=":
                found[fields[0]] = float(fields[2])
        missing = [name for name in names if name not in found]
        if missing:
            raise SimulationError(f"not read: {', '.join(missing)}")
        self.send(*[f"unlet {name}" for name in names])
        return [found[name] for name in names]

    def run_to(self, stop):
        self.send("delete all", f"stop when time > {stop:.6e}", "resume")
        return self.now()

    def now(self):
        self.send("let now_time = time[length(time)-1]")
        return self.values("now_time")[0]

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        code = self.process.wait()
        self.transcript.close()
        return code


# SEARCH

def set_code(session, code):
    session.send(*[f"alter vt{unit} dc = {trim_level(code, unit):g}" for unit in range(31)])


def set_chop(session, chop):
    # the kit inverter between source and pin inverts
    session.send(f"alter vchop_src dc = {0.0 if chop else VDD:g}")


def record(session, name):
    session.send(f"wrdata {name} v(clk_out)")
    try:
        data = read_wrdata(os.path.join(OUT, name))
        return data["time"], column(data, "clk_out")
    except WaveformError as error:
        raise SimulationError(str(error)) from None


def start(session, iband, period, step, name):
    """Start a transient at RESET_CODE, stop after PROBE_PERIODS of the target and return the
    frequency and the last rise of clk_out, None where it has not toggled."""
    session.send(f"alter iband dc = {BAND_SHARE * iband:.6e}", f"alter ifast dc = {FAST_SHARE * iband:.6e}",
                 "alter vpreset_on dc = 0", f"alter vclk_src dc = {VDD:g}")
    set_code(session, RESET_CODE)
    set_chop(session, False)
    session.send("delete all", SAVE, f"stop when time > {PROBE_PERIODS * period:.6e}",
                 f"tran {step:.4e} 1e-6 0 {step:.4e}")
    session.send("let mid_op = v(xduty.mid)[0]", "let ref_op = v(xduty.ref)[0]")
    mid, ref = session.values("mid_op", "ref_op")
    session.send(f"alter vpreset_mid dc = {mid:.9g}", f"alter vpreset_ref dc = {ref:.9g}")

    # The frequency comes from the ring, so that a bias far too high, where the buffer cannot
    # follow, still gives a measure to correct it by.
    session.send("let ring_diff = v(xcore.ip) - v(xcore.in)", "wrdata ring.txt ring_diff")
    try:
        ring_data = read_wrdata(os.path.join(OUT, "ring.txt"))
        ring_rises = edges(ring_data["time"], column(ring_data, "ring_diff"), 0.0, "rise", 0.0)
    except WaveformError as error:
        raise SimulationError(f"ring: {error}") from None
    if len(ring_rises) < RING_RISES + 1:
        raise SimulationError(f"{len(ring_rises)} ring rises in {PROBE_PERIODS} periods of the target")
    frequency = 2 * RING_RISES / (ring_rises[-1] - ring_rises[-1 - RING_RISES])

    t, v = record(session, name)
    try:
        rises = edges(t, v, VDD / 2, "rise", 0.0)
    except WaveformError as error:
        raise SimulationError(f"clk_out: {error}") from None
    return frequency, rises[-1] if len(rises) > UNTRIMMED_PERIODS else None


def bias_for(target, history):
    """Band current for the target from the runs so far, a power law through the last two."""
    if not history:
        return IBAND_GUESS
    exponent = TUNING_EXPONENT
    current, frequency = history[-1]
    if len(history) > 1:
        current_1, frequency_1 = history[-2]
        if current != current_1:
            fitted = math.log(frequency / frequency_1) / math.log(current / current_1)
            if 0.3 < fitted < 1.5:
                exponent = fitted
    return current * (target / frequency) ** (1 / exponent)


def window_after(session, name, first, periods, period):
    """Run past the predicted last rise of a window and measure it, running on by a period at a
    time while the ring's frequency drifts from the probe's."""
    stop = first + (periods + MARGIN) * period
    for extra in range(EXTENSIONS + 1):
        session.run_to(stop + extra * period)
        try:
            return window(*record(session, name), VDD / 2, first - MARGIN * period, periods)
        except WaveformError as error:
            problem = error
    raise SimulationError(f"clk_out: {problem}")


def first_rise(last_rise, changed, period):
    """The first rise predicted from an earlier one at least SETTLE after the trim or chop changed."""
    return last_rise + max(math.ceil((changed + SETTLE - last_rise) / period), 1) * period


def evaluate(session, code, chop, changed, period, name, offset, last_rise):
    """One decision up to the comparator's result: settle, window, preset the filters and clock.

    The window starts at the first rise after the settling time, predicted from an earlier rise,
    so that the run stops just after the window's last rise. The decision is read once the chop
    decode has settled, and the next code can be set while the retiming flop's output is read.
    """
    first = first_rise(last_rise, changed, period)
    slot = window_after(session, name, first, WINDOW_PERIODS, period)
    preset = slot["mean"] + (offset if chop else -offset)
    session.send(f"alter vpreset_avg_1 dc = {preset:.9g}", f"alter vpreset_avg dc = {preset:.9g}",
                 f"alter vpreset_on dc = {VDD:g}")
    now = session.run_to(session.now() + PRESET)
    session.send("alter vpreset_on dc = 0", "alter vclk_src dc = 0")
    now, decision = clock_decision(session, now, chop)
    slot.update(code=code, chop=chop, high=decision)
    return slot, now


def clock_decision(session, now, chop):
    """Hold the clock high in CLOCK_STEP steps until the decode equals the comparator's result.

    The latch is set when out_m falls, and the decode inverts it in chop state 1.
    """
    clock_end = now + CLOCK_HIGH
    while True:
        now = session.run_to(min(now + CLOCK_STEP, clock_end))
        session.send("let out_p_level = v(xduty.out_p)[length(time)-1]",
                     "let out_m_level = v(xduty.out_m)[length(time)-1]",
                     "let decision_level = v(xduty.decision)[length(time)-1]")
        out_p, out_m, level = session.values("out_p_level", "out_m_level", "decision_level")
        resolved = min(out_p, out_m) < VDD / 2 < max(out_p, out_m)
        decision = level > VDD / 2
        if resolved and decision == ((out_p > out_m) != bool(chop)):
            return now, decision
        if now >= clock_end * (1 - 1e-9):
            state = "unresolved" if not resolved else "resolved, decode not settled"
            raise SimulationError(f"comparator {state} at {now:.6e} (out_p {out_p:.3f} V, "
                                  f"out_m {out_m:.3f} V, decision {level:.3f} V)")


def confirm(session, now, decision):
    """Let the clock fall, read the retiming flop after READ and fail unless it holds the decision."""
    session.send(f"alter vclk_src dc = {VDD:g}")
    now = session.run_to(now + READ)
    session.send("let high_level = v(high)[length(time)-1]",
                 "let decision_level = v(xduty.decision)[length(time)-1]")
    level, settled = session.values("high_level", "decision_level")
    if (level > VDD / 2) != decision or (settled > VDD / 2) != decision:
        raise SimulationError(f"detector output not settled at {now:.6e} (high {level:.3f} V, "
                              f"decision {settled:.3f} V, {int(decision)} at the clock's end)")
    return now


def frequency_run(session, target, history, bursts):
    name = f"clk_out_{tag(target)}.txt"
    iband, measured, last_rise = find_bias(session, target, history, name)

    # UNTRIMMED DUTY
    # The buffer's coupling caps start from the operating point, so the probe's own cycles still
    # carry the inputs' settling and the untrimmed window opens INPUT_SETTLE periods from the start.
    period = 1 / measured
    first = last_rise + max(math.ceil((INPUT_SETTLE * period - last_rise) / period), 0) * period
    untrimmed = window_after(session, name, first, UNTRIMMED_PERIODS, period)
    result = {"iband": iband, "frequency": measured, "untrimmed": untrimmed["duty"], "slots": []}
    last_rise = untrimmed["end"]

    # SEARCH IN EACH CHOP STATE
    # The next trial code is set as soon as the comparator has decided, so the buffer settles
    # while the retiming flop is read. The chop changes only after that read.
    now = session.now()
    set_code(session, START_CODE)
    set_chop(session, False)
    changed = now
    for chop in (False, True):
        code, bit = START_CODE, START_BIT
        while bit:
            slot, now = evaluate(session, code, chop, changed, period, name, OFFSETS[target], last_rise)
            last_rise = slot["end"]
            period = (slot["end"] - slot["start"]) / WINDOW_PERIODS
            result["slots"].append(slot)
            code, bit = search_step(code, bit, slot["high"])
            if bit:
                set_code(session, code)
            changed = now
            now = confirm(session, now, slot["high"])
        result["chop1" if chop else "chop0"] = code
        if not chop:
            set_code(session, START_CODE)
            set_chop(session, True)
            changed = now
    result["code"] = mean_code(result["chop0"], result["chop1"])
    set_code(session, result["code"])
    set_chop(session, False)
    first = first_rise(last_rise, now + FINAL_SETTLE - SETTLE, period)
    trimmed = window_after(session, name, first, TRIMMED_PERIODS, period)
    result["trimmed"] = trimmed["duty"]
    result["thresholds"] = [threshold([(slot["duty"], slot["high"]) for slot in result["slots"]
                                       if slot["chop"] == chop]) for chop in (False, True)]
    if target == TRACK_FREQUENCY:
        result["track"] = track(session, result, trimmed, period, name, bursts)
    return result


def find_bias(session, target, history, name):
    """Probe runs until the ring is within FREQUENCY_TOLERANCE of the target."""
    period = 1 / target
    step = period / STEPS_PER_PERIOD
    for attempt in range(ATTEMPTS):
        iband = bias_for(target, history)
        measured, last_rise = start(session, iband, period, step, name)
        history.append((iband, measured))
        print(f"{target / 1e9:g} GHz: {iband * 1e6:.3f} uA gives {measured / 1e9:.4f} GHz", file=sys.stderr)
        if abs(measured / target - 1) < FREQUENCY_TOLERANCE and last_rise is not None:
            return iband, measured, last_rise
    raise SimulationError(f"no bias within {FREQUENCY_TOLERANCE:.1%} of {target / 1e9:g} GHz in {ATTEMPTS} runs")


def warm(session, temperature, tracked, history, bursts):
    """Tracking at a new die temperature from the codes that it left at the last one.

    The first applied duty is the held code's before any burst.
    """
    session.send(f"option temp={temperature:g}")
    name = "clk_out_warm.txt"
    iband, measured, last_rise = find_bias(session, TRACK_FREQUENCY, history, name)
    period = 1 / measured
    set_code(session, tracked["code"])
    changed = session.now()
    first = first_rise(last_rise, max(changed + FINAL_SETTLE - SETTLE, INPUT_SETTLE * period), period)
    held = window_after(session, name, first, TRIMMED_PERIODS, period)
    result = track(session, tracked, held, period, name, bursts)
    result.update(temperature=temperature, iband=iband, frequency=measured)
    return result


def track(session, result, trimmed, period, name, bursts):
    """duty_trim's tracking bursts from the searched codes, and the window at the code applied after them.

    The applied codes and their duties start with the trimmed window's.
    """
    chop0, chop1 = result["chop0"], result["chop1"]
    applied = [(result["code"], trimmed["duty"])]
    slots = []
    last_rise = trimmed["end"]
    now = session.now()
    set_code(session, burst_codes(chop0, chop1)[0])
    changed = now
    for burst in range(bursts):
        codes = burst_codes(chop0, chop1)
        highs = []
        for chop, code in zip((False, True), codes):
            slot, now = evaluate(session, code, chop, changed + FINAL_SETTLE - SETTLE, period, name,
                                 OFFSETS[TRACK_FREQUENCY], last_rise)
            last_rise = slot["end"]
            period = (slot["end"] - slot["start"]) / WINDOW_PERIODS
            slot["burst"] = burst
            slots.append(slot)
            applied.append((code, slot["duty"]))
            highs.append(slot["high"])
            # The next burst's first code is set at once, because the design's gap at the mean is not run.
            if chop:
                chop0, chop1, mean = track_burst(chop0, chop1, *highs)
                set_code(session, burst_codes(chop0, chop1)[0] if burst + 1 < bursts else mean)
            else:
                set_code(session, codes[1])
            now = confirm(session, now, slot["high"])
            set_chop(session, not chop)
            changed = now

    first = first_rise(last_rise, changed + FINAL_SETTLE - SETTLE, period)
    final = window_after(session, name, first, TRIMMED_PERIODS, period)["duty"]
    applied.append((mean, final))
    return {"chop0": chop0, "chop1": chop1, "code": mean, "final": final, "slots": slots, "applied": applied}


def tag(target):
    return f"{target / 1e9:.1f}".replace(".", "p")


def figures(results):
    """The sample's own figures. The spread over the samples is left to the rows' statistic, so no
    figure depends on which samples ran before."""
    report = {}
    untrimmed_all, trimmed_all, thresholds = [], [], []
    for target in FREQUENCIES:
        result = results[target]
        name = tag(target)
        untrimmed_all.append(result["untrimmed"])
        trimmed_all.append(result["trimmed"])
        report[f"frequency_{name}_ghz"] = result["frequency"] / 1e9
        report[f"iband_{name}_ua"] = result["iband"] * 1e6
        report[f"offset_{name}_mv"] = OFFSETS[target] * 1e3
        report[f"untrimmed_{name}_pct"] = result["untrimmed"]
        report[f"trimmed_{name}_pct"] = result["trimmed"]
        report[f"code_{name}"] = result["code"]
        report[f"code_chop0_{name}"] = result["chop0"]
        report[f"code_chop1_{name}"] = result["chop1"]
        for chop, value in enumerate(result["thresholds"]):
            if value is not None:
                report[f"threshold_chop{chop}_{name}_pct"] = value
        if None not in result["thresholds"]:
            report[f"threshold_{name}_pct"] = sum(result["thresholds"]) / 2
            thresholds.append(report[f"threshold_{name}_pct"])
    track = results[TRACK_FREQUENCY]["track"]
    name = tag(TRACK_FREQUENCY)
    report[f"track_code_{name}"] = track["code"]
    report[f"track_code_chop0_{name}"] = track["chop0"]
    report[f"track_code_chop1_{name}"] = track["chop1"]
    report[f"track_final_{name}_pct"] = track["final"]
    report["tracking_pct"] = worst([duty for _, duty in track["applied"]])
    report["untrimmed_pct"] = worst(untrimmed_all)
    report["trimmed_pct"] = worst(trimmed_all)
    if thresholds:
        report["threshold_pct"] = worst(thresholds)
    return report


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bursts", type=int, default=3, help="tracking bursts after the search at 1.2 GHz")
    parser.add_argument("--warming", default="",
                        help="temperatures in C, comma separated: search at 1.2 GHz alone, then track at each")
    return parser.parse_args()


def warming_main(temperatures, bursts):
    begin = time.time()
    path = os.path.join(OUT, "duty.sp")
    with open(path, "w") as handle:
        handle.write(deck())
    session = Session(path, os.path.join(OUT, "duty_session.log"))
    runs = []
    try:
        history = []
        searched = frequency_run(session, TRACK_FREQUENCY, history, bursts)
        tracked = searched["track"]
        runs.append(dict(tracked, temperature=SEARCH_TEMP))
        for temperature in temperatures:
            tracked = warm(session, temperature, tracked, history, bursts)
            runs.append(tracked)
    except SimulationError as error:
        session.close()
        sys.exit(f"duty bench: {error}")
    session.close()

    for run in runs:
        print(f"{run['temperature']:g} C applied: "
              + ", ".join(f"code {code} duty {duty:.3f}" for code, duty in run["applied"]), file=sys.stderr)
        for slot in run["slots"]:
            print(f"{run['temperature']:g} C burst {slot['burst']}: chop {int(slot['chop'])} code {slot['code']} "
                  f"duty {slot['duty']:.3f} mean {slot['mean']:.5f} high {int(slot['high'])}", file=sys.stderr)
    report = {"search_temp_c": SEARCH_TEMP, "trimmed_1p2_pct": searched["trimmed"],
              "code_1p2": searched["code"], "code_chop0_1p2": searched["chop0"],
              "code_chop1_1p2": searched["chop1"]}
    # The sweep passes some temperatures twice, so each step's figures carry its place in the sweep.
    for place, run in enumerate(runs):
        name = f"{place:02d}_" + f"{run['temperature']:g}".replace("-", "m")
        report[f"held_{name}c_pct"] = run["applied"][0][1]
        report[f"worst_{name}c_pct"] = worst([duty for _, duty in run["applied"]])
        report[f"code_{name}c"] = run["code"]
    report["warming_pct"] = worst([duty for run in runs for _, duty in run["applied"]])
    for name, value in report.items():
        print(f"{name} = {value:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.3g}", file=sys.stderr)
    print(f"wall_minutes = {(time.time() - begin) / 60:.3g}", file=sys.stderr)


def main():
    options = arguments()
    if options.warming:
        warming_main([float(value) for value in options.warming.split(",")], options.bursts)
        return
    begin = time.time()
    path = os.path.join(OUT, "duty.sp")
    with open(path, "w") as handle:
        handle.write(deck())
    session = Session(path, os.path.join(OUT, "duty_session.log"))
    try:
        history = []
        results = {}
        for target in FREQUENCIES:
            results[target] = frequency_run(session, target, history, options.bursts)
    except SimulationError as error:
        session.close()
        sys.exit(f"duty bench: {error}")
    session.close()

    for target in FREQUENCIES:
        for index, slot in enumerate(results[target]["slots"]):
            print(f"{tag(target)} decision {index}: chop {int(slot['chop'])} code {slot['code']} "
                  f"duty {slot['duty']:.3f} mean {slot['mean']:.5f} high {int(slot['high'])}", file=sys.stderr)
    track = results[TRACK_FREQUENCY]["track"]
    for index, slot in enumerate(track["slots"]):
        print(f"{tag(TRACK_FREQUENCY)} track {slot['burst']} decision {index}: chop {int(slot['chop'])} "
              f"code {slot['code']} duty {slot['duty']:.3f} mean {slot['mean']:.5f} high {int(slot['high'])}",
              file=sys.stderr)
    print(f"{tag(TRACK_FREQUENCY)} track applied: "
          + ", ".join(f"code {code} duty {duty:.3f}" for code, duty in track["applied"]), file=sys.stderr)
    for name, value in figures(results).items():
        print(f"{name} = {value:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.3g}", file=sys.stderr)
    print(f"wall_minutes = {(time.time() - begin) / 60:.3g}", file=sys.stderr)


if __name__ == "__main__":
    main()
