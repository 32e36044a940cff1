#!/usr/bin/env python3
import csv
import math
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.getcwd()
OUT = os.environ["SIGNOFF_DIR"]
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]

CHAIN = ("bias_gen", "band_dac", "int_dac", "vtoi", "quad_core")
# The schematic's cells under quad_core, included with it when the netlist has no core of its own
CORE_LEAVES = ("ring_tail", "delay_cell", "replica_bias", "doubler", "tap", "ring")
IU = 2e-6
BANDS = range(32)
INT_CODES = (0, 1023)
WINDOW = (64, 959)         # integral codes in which lock_detect declares lock
MID_CODE = 512
MID_BAND = 16
PROP_STEP_V = 0.1
F_LOCK = 600e6
SEARCH_COUNT = 64
TEMPS = (-40, 125)
SUPPLIES = (1.71, 1.89)
STEPS_PER_CYCLE = 50
STEP_MARGIN = 1.1          # time step of a step run set for this multiple of its start frequency
MID_MARGIN = 1.4           # the same for the mid-band run, which starts from a guess
STEP_SETTLE = 60e-9        # past the 20 cycles after a step, 7 time constants of the slowest pole in all


def tail_reference(band, int_code):
    return IU * (11 + band) * (0.88 + 0.28 * int_code / 1023)


# CIRCUIT

def netlist_cells():
    with open(NETLIST) as handle:
        return set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.M | re.I))


def extracted_core():
    """True when the netlist holds the drawn quadrature core, which Magic writes flat."""
    defined = netlist_cells()
    return "quad_core" in defined and "ring" not in defined


def core_net(path):
    """A net inside quad_core by its schematic path (xreplica.rep), as the netlist in use names it.

    The extracted core is flat and keeps the schematic's net names, with x1.n written x1_n.
    """
    return path.replace(".", "_") if extracted_core() else path


def schematic_includes(cells):
    """Includes of the schematic files of the cells that the netlist does not define."""
    defined = netlist_cells()
    # RING_EXTRA_CELLS names folders of stand-in cells, searched before analog/
    folders = [f for f in os.environ.get("RING_EXTRA_CELLS", "").split(":") if f] + [os.path.join(ROOT, "analog")]
    includes = []
    for cell in cells:
        if cell in defined:
            continue
        paths = [os.path.join(folder, cell + ".sp") for folder in folders]
        found = [path for path in paths if os.path.exists(path)]
        if not found:
            sys.exit(f"no netlist for {cell}")
        includes.append(f".include {found[0]}")
    return includes


def core_includes():
    """The schematic quadrature core and its cells, where the netlist has no core."""
    return [] if "quad_core" in netlist_cells() else schematic_includes(CORE_LEAVES + ("quad_core",))


def chain_includes():
    defined = netlist_cells()
    includes = core_includes() + schematic_includes(CHAIN)
    if "sky130_fd_sc_hd__inv_2" not in defined:
        includes.append(f".include {os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    return includes


def circuit(band, int_code, step_at=None, temp=None, supply=None):
    bits = [(band >> i) & 1 for i in range(5)]
    binary = [(int_code >> i) & 1 for i in range(7)]
    units = int_code >> 7
    thermo = [1 if i < units else 0 for i in range(7)]
    lines = [
        f".include {HEADER}",
        f".include {NETLIST}",
        *chain_includes(),
        ".option method=trap",
        *([f".temp {temp}"] if temp is not None else []),
        "",
        f"Vdd vdd 0 {{{supply or 'vdd'}}}",
        f"Ven en 0 {{{supply or 'vdd'}}}",
        "Vhold hold 0 0",
    ]
    for i, bit in enumerate(bits):
        lines.append(f"Vb{i} b{i} 0 {{{bit}*{supply or 'vdd'}}}")
    for i, bit in enumerate(binary):
        lines.append(f"Vc{i} c{i} 0 {{{bit}*{supply or 'vdd'}}}")
    for i, bit in enumerate(thermo):
        lines.append(f"Vu{i} u{i} 0 {{{bit}*{supply or 'vdd'}}}")
    lines += [
        "",
        "Xbias en iband_ref iprop_ref idbl0 idbl1 itap0 itap1 itap2 itap3 ibuf irep vdd 0 bias_gen",
        "Xband b0 b1 b2 b3 b4 iband_ref iband vdd 0 band_dac",
        "Xint c0 c1 c2 c3 c4 c5 c6 u0 u1 u2 u3 u4 u5 u6 hold icopy vbn vdd 0 int_dac",
        "Xvtoi iband icopy icp_ref vprop vprop_ref hold vbb vbn vdd 0 vtoi",
        "Xcore vbb vbn irep idbl0 idbl1 itap0 itap1 itap2 itap3 outp outn tap_out vdd 0 quad_core",
        "",
        "* unused bias outputs end in their usual nfet diodes",
    ]
    for net in ("iprop_ref", "icp_ref", "ibuf"):
        lines.append(f"Xdiode_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    lines += [
        "",
        "* out_buffer input pair and div2 clock input as loads",
        "Xbuf_p 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Xbuf_n 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "Xdiv tap_out 0 0 vdd vdd div_clk sky130_fd_sc_hd__inv_2",
        "",
        "* proportional path at vdd/2, stepped through the 10 kOhm filter resistor",
        "Xref_top vdd vprop_ref 0 sky130_fd_pr__res_high_po_0p35 l=40",
        "Xref_bottom vprop_ref 0 0 sky130_fd_pr__res_high_po_0p35 l=40",
        "Eprop prop_base 0 vprop_ref 0 1",
    ]
    if step_at is None:
        lines.append("Vstep prop_src prop_base 0")
    else:
        lines.append(f"Vstep prop_src prop_base PULSE(0 {PROP_STEP_V} {step_at:.4g} 100p 100p 1 2)")
    lines += [
        "Xprop prop_src vprop 0 sky130_fd_pr__res_high_po_0p35 l=11",
        "",
        "* kick the ring off its balanced operating point",
        f".ic v(xcore.ip)={{{supply or 'vdd'}}} v(xcore.in)={{{supply or 'vdd'}-0.4}}",
    ]
    return lines


def run_deck(name, lines, control):
    deck = os.path.join(OUT, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(f"almquad ring {name}\n")
        handle.write("\n".join(lines) + "\n\n.control\nset num_threads=1\n")
        handle.write("\n".join(control) + "\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=OUT, capture_output=True, text=True)
    with open(os.path.join(OUT, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {name}")
    return result.stdout


def values(text, key):
    return [float(v) for v in re.findall(rf"^{key} = (\S+)", text, re.M)]


def run_errors(name):
    """Error lines in a run's log, less those of a failed measure, which the caller checks.

    A failed alter leaves the previous point's source in place, so a run that moves its deck by
    alter must have none.
    """
    with open(os.path.join(OUT, name + ".log")) as handle:
        lines = handle.read().splitlines()
    measure = ("measure", "divide", "Can't evaluate")
    return [line for line in lines if line.startswith("Error") and not any(word in line for word in measure)]


def frequency_lines(tag, f_step, f_stop, cycles=(5, 9), margin=2):
    """Transient at STEPS_PER_CYCLE steps a cycle of f_step, run to margin cycles of f_stop past the
    last rise, and the mean frequency between the two rises of the oscillator's stage 1 output."""
    first, last = cycles
    return [
        f"tran {1 / f_step / STEPS_PER_CYCLE:.4g} {(1 / f_stop) * (last + margin):.4g}",
        "let diff = v(xcore.ip) - v(xcore.in)",
        "let t_first = -1",
        "let t_last = -1",
        f"meas tran t_first when diff=0 rise={first}",
        f"meas tran t_last when diff=0 rise={last}",
        f"let freq = {last - first} / (t_last - t_first)",
        "if t_first < 0 or t_last < 0",
        "  let freq = -1",
        "end",
        f'echo "{tag} = $&freq"',
    ]


def period_control(tag, f_est, cycles=(5, 9)):
    return frequency_lines(tag, f_est, f_est, cycles, margin=4)


def code_alters(band, int_code, supply):
    """alter lines that move the code sources of circuit() to another band and integral code."""
    units = int_code >> 7
    levels = [(f"vb{i}", (band >> i) & 1) for i in range(5)]
    levels += [(f"vc{i}", (int_code >> i) & 1) for i in range(7)]
    levels += [(f"vu{i}", int(i < units)) for i in range(7)]
    return [f"alter @{name}[dc] = {bit * supply!r}" for name, bit in levels]


def corner_setup(temp, supply):
    """Control lines that move a circuit() deck, written with supply and temp left at None, to
    another temperature and supply; the reset applies the supply to every source and to the .ic."""
    return [f"alterparam vdd={supply!r}", "reset", f"option temp={temp!r}"]


def step_lines(step_at, f_start, record):
    """Proportional step on a running oscillator, written out from the start to STEP_SETTLE past
    20 cycles after the step."""
    return [
        f"alter @vstep[pulse] = [ 0 {PROP_STEP_V} {step_at:.4g} 100p 100p 1 2 ]",
        f"tran {1 / (f_start * STEP_MARGIN) / STEPS_PER_CYCLE:.4g} {step_at + 20 / f_start + STEP_SETTLE:.4g}",
        "let diff = v(xcore.ip) - v(xcore.in)",
        f"wrdata {record} diff",
        "destroy all",
    ]


def sweep(name, lines, points, after=()):
    """Frequencies of many points from one ngspice run, so the models and netlist are parsed once.

    points are (tag, setup, f_step, f_stop), setup being the control lines that move the deck to the
    point; after is run last. A point whose measure failed is run again over a longer window, and
    one that ran faster than f_step again at a finer step.
    """
    def control(batch):
        found = []
        for tag, setup, f_step, f_stop in batch:
            found += setup + frequency_lines(tag, f_step, f_stop) + ["destroy all"]
        return found

    text = run_deck(name, lines, control(points) + list(after))
    if run_errors(name):
        sys.exit(f"{name}: {run_errors(name)[0]}")
    found, retry = {}, []
    for tag, setup, f_step, f_stop in points:
        f = (values(text, tag) or [-1])[0]
        if f <= 0:
            retry.append((tag, setup, f_step, f_stop / 1.5))
        elif f > f_step:
            retry.append((tag, setup, f * STEP_MARGIN, f))
        else:
            found[tag] = f
    if retry:
        text = run_deck(name + "_retry", lines, control(retry))
        if run_errors(name + "_retry"):
            sys.exit(f"{name}_retry: {run_errors(name + '_retry')[0]}")
        for tag, _, f_step, _ in retry:
            f = (values(text, tag) or [-1])[0]
            if not 0 < f <= f_step:
                sys.exit(f"no frequency at {STEPS_PER_CYCLE} steps a cycle for {tag}")
            found[tag] = f
    return found


def main():
    start = time.time()

    # MID BAND CALIBRATION AND STAGE PHASE
    # A crossing can run the mid band faster than the guess allows for, so that run is made again
    # with its step set from the frequency it measured. A ring much slower than the guess makes too
    # few rises before the run ends, so that run is made again at half the guess.
    f_guess = 600e6 * tail_reference(MID_BAND, 0) / tail_reference(MID_BAND, 512)
    for _ in range(3):
        control = frequency_lines("f_mid", f_guess * MID_MARGIN, f_guess, (6, 10), margin=4)
        control += [
            "let s2 = v(xcore.s2p) - v(xcore.s2n)",
            "wrdata mid_wave.txt diff s2",
            "let high = -1",
            "let low = -1",
            f"meas tran high max v(xcore.ip) from={6 / f_guess:.4g}",
            f"meas tran low min v(xcore.ip) from={6 / f_guess:.4g}",
            "let swing = high - low",
            "let vbp_end = v(xcore.vbp)[length(time) - 1]",
            "let vbn_end = v(vbn)[length(time) - 1]",
            'echo "swing = $&swing"',
            'echo "vbp = $&vbp_end"',
            'echo "vbn = $&vbn_end"',
        ]
        text = run_deck("mid", circuit(MID_BAND, 0), control)
        f_mid = (values(text, "f_mid") or [-1])[0]
        if f_mid <= 0:
            f_guess /= 2
        elif f_mid <= f_guess * MID_MARGIN:
            break
        else:
            f_guess = f_mid
    else:
        measured = f"{f_mid / 1e6:.1f} MHz" if f_mid > 0 else "no frequency"
        sys.exit(f"no mid-band frequency in three runs, the last giving {measured} before the guess moved "
                 f"to {f_guess / 1e6:.1f} MHz")
    phase = stage_phase(os.path.join(OUT, "mid_wave.txt"))
    swing = values(text, "swing")[0]
    vbp = values(text, "vbp")[0]
    vbn = values(text, "vbn")[0]

    if os.environ.get("RING_QUICK"):
        print(f"f_mid_mhz = {f_mid / 1e6:.2f}")
        print(f"stage_phase_deg = {phase:.2f}")
        print(f"swing_mv = {swing * 1e3:.1f}")
        print(f"vbp_v = {vbp:.3f}")
        print(f"vbn_v = {vbn:.3f}")
        return

    supply = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])

    # BAND SWEEP AND PROPORTIONAL STEP
    # The tail ratio overstates the fall of frequency below mid band (K_f under 1), so the estimate
    # there is the ratio to the power 0.7, which stays above the frequency for K_f from 0.7 to 1.
    def estimate(band, int_code):
        ratio = tail_reference(band, int_code) / tail_reference(MID_BAND, 0)
        return f_mid * (ratio if ratio >= 1 else ratio ** 0.7)

    codes = [(band, int_code) for int_code in INT_CODES for band in BANDS] + [(31, WINDOW[1])]
    points = [(f"f_{band}_{int_code}", code_alters(band, int_code, supply), estimate(band, int_code),
               estimate(band, int_code)) for band, int_code in codes]
    step_at = 12 / f_mid
    after = code_alters(MID_BAND, 0, supply) + step_lines(step_at, f_mid, "step_wave.txt")
    found = sweep("bands", circuit(MID_BAND, 0), points, after)
    freq = {(band, int_code): found[f"f_{band}_{int_code}"] for band, int_code in codes}
    with open(os.path.join(OUT, "tuning.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "int_code", "freq_mhz"])
        for (band, int_code), f in sorted(freq.items(), key=lambda item: (item[0][1], item[0][0])):
            if int_code in INT_CODES:
                writer.writerow([band, int_code, f"{f / 1e6:.3f}"])

    low, high = INT_CODES
    overlap = min((freq[k, high] - freq[k + 1, low]) / freq[k + 1, low] * 100 for k in range(31))
    kf = math.log(freq[MID_BAND + 1, low] / freq[MID_BAND - 1, low]) / math.log(
        tail_reference(MID_BAND + 1, low) / tail_reference(MID_BAND - 1, low))
    pole, step_pct = step_fit(os.path.join(OUT, "step_wave.txt"), step_at)
    if step_pct / 100 >= STEP_MARGIN - 1:
        sys.exit("proportional step ran faster than its time step allows")

    # LOCK CODES FOR 600 MHZ, WHERE THE BAND SEARCH PUTS THEM
    lock_band = min(BANDS, key=lambda b: abs((freq[b, low] + freq[b, high]) / 2 - F_LOCK))
    f_low, f_high = freq[lock_band, low], freq[lock_band, high]
    lock_code = min(max(round(1023 * (F_LOCK - f_low) / (f_high - f_low)), 0), 1023)
    neighbours = [b for b in (lock_band - 1, lock_band + 1) if b in BANDS]
    spacing = max(abs(freq[b, low] / f_low - 1) for b in neighbours) * 100
    residual = spacing / 2 + 100 / SEARCH_COUNT

    # DRIFT AT THE LOCK CODES, LOCK BAND AT THE WINDOW'S EDGES, REPLICA POLE AT THE TOP
    # The window's points run after the drift points, because their alters move the codes off the
    # lock codes.
    points = []
    for temp, vdd in [(corner_temp, supply)] + [(t, v) for t in TEMPS for v in SUPPLIES]:
        tag = f"drift_{temp:g}_{vdd:g}".replace("-", "m").replace(".", "p")
        points.append((tag, corner_setup(temp, vdd), F_LOCK * STEP_MARGIN, F_LOCK))
    drift_tags = [tag for tag, _, _, _ in points]
    for int_code in WINDOW:
        if (lock_band, int_code) not in freq:
            f_est = f_low + (f_high - f_low) * int_code / high
            setup = corner_setup(corner_temp, supply) + code_alters(lock_band, int_code, supply)
            points.append((f"f_{lock_band}_{int_code}", setup, f_est * STEP_MARGIN, f_est))
    f_top = freq[31, high]
    step_at = 12 / f_top
    after = corner_setup(corner_temp, supply) + code_alters(31, high, supply)
    after += step_lines(step_at, f_top, "top_step_wave.txt")
    found = sweep("drift", circuit(lock_band, lock_code), points, after)
    drift_freq = [found[tag] for tag in drift_tags]
    drift = (max(drift_freq) - min(drift_freq)) / drift_freq[0] * 100
    band_freq = {int_code: f for (band, int_code), f in freq.items() if band == lock_band}
    band_freq.update({int_code: found[f"f_{lock_band}_{int_code}"] for int_code in WINDOW
                      if f"f_{lock_band}_{int_code}" in found})
    band_freq[lock_code] = drift_freq[0]
    try:
        margin = window_margin(band_freq, drift_freq, residual)
    except MarginError as error:
        sys.exit(f"drift margin: {error}")
    top_pole, top_pct = step_fit(os.path.join(OUT, "top_step_wave.txt"), step_at)
    if top_pct / 100 >= STEP_MARGIN - 1:
        sys.exit("top band step ran faster than its time step allows")

    # TRIODE HEADROOM OF THE LOADS AT THE TOP BAND AND CODE
    headroom = min(load_headrooms(TEMPS))

    print(f"fmin_mhz = {freq[0, low] / 1e6:.2f}")
    print(f"fmax_mhz = {freq[31, high] / 1e6:.2f}")
    print(f"fmax_window_mhz = {freq[31, WINDOW[1]] / 1e6:.2f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"stage_phase_deg = {phase:.2f}")
    print(f"kf = {kf:.3f}")
    print(f"prop_step_pole_mhz = {pole / 1e6:.2f}")
    print(f"prop_step_pct = {step_pct:.3f}")
    print(f"f_mid_mhz = {f_mid / 1e6:.2f}")
    print(f"swing_mv = {swing * 1e3:.1f}")
    print(f"vbp_v = {vbp:.3f}")
    print(f"vbn_v = {vbn:.3f}")
    print(f"lock_band = {lock_band}")
    print(f"lock_code = {lock_code}")
    print(f"drift_pct = {drift:.3f}")
    print(f"drift_margin_pct = {margin['margin']:.3f}")
    print(f"room_up_pct = {margin['room_up']:.3f}")
    print(f"room_down_pct = {margin['room_down']:.3f}")
    print(f"drift_up_pct = {margin['drift_up']:.3f}")
    print(f"drift_down_pct = {margin['drift_down']:.3f}")
    print(f"residual_pct = {residual:.3f}")
    print(f"search_room_up_pct = {margin['search_room_up']:.3f}")
    print(f"search_room_down_pct = {margin['search_room_down']:.3f}")
    print(f"load_headroom_mv = {headroom * 1e3:.1f}")
    print(f"top_step_pole_mhz = {top_pole / 1e6:.2f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_minutes = {(time.time() - start) / 60:.3g}", file=sys.stderr)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.3g}", file=sys.stderr)


def load_headrooms(temps):
    """Vsg - |Vt| - Vsw of the replica load at band 31 and code 1023, from an operating point at
    each temperature, in one ngspice run.

    A lone load device biased at the replica's Vsg and Vsd gives the threshold, because the kit's
    devices inside the netlist may be renumbered.
    """
    lines = circuit(31, 1023) + [
        "Eprobe_g probe_g 0 xcore.vbp 0 1",
        f"Eprobe_d probe_d 0 xcore.{core_net('xreplica.rep')} 0 1",
        "Xprobe probe_d probe_g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ]
    control = []
    tags = [f"headroom_{temp:g}".replace("-", "m") for temp in temps]
    for temp, tag in zip(temps, tags):
        control += [
            "reset",
            f"option temp={temp!r}",
            "op",
            "let vsg = v(vdd) - v(xcore.vbp)",
            f"let vsw = v(vdd) - v(xcore.{core_net('xreplica.rep')})",
            "let vth = abs(@m.xprobe.msky130_fd_pr__pfet_01v8[vth])",
            "let headroom = vsg - vth - vsw",
            f'echo "{tag} = $&headroom"',
            f'echo "{tag}_load_vsg = $&vsg"',
            f'echo "{tag}_load_vth = $&vth"',
            f'echo "{tag}_replica_swing = $&vsw"',
            "destroy all",
        ]
    text = run_deck("headroom", lines, control)
    if run_errors("headroom"):
        sys.exit(f"headroom: {run_errors('headroom')[0]}")
    found = []
    for temp, tag in zip(temps, tags):
        value = re.findall(rf"^{tag} = ([-+0-9.eE]+)\s*$", text, re.M)
        if not value:
            sys.exit(f"no load headroom at {temp} C")
        found.append(float(value[0]))
    return found


def load_headroom(temp):
    """Vsg - |Vt| - Vsw of the replica load at band 31 and code 1023 at one temperature."""
    return load_headrooms([temp])[0]


# DRIFT MARGIN AGAINST THE LOCK WINDOW
# An end that slows the ring drives the integral code up, and one that speeds it up drives it down.
# Past the lock window an end band raises cal_error and a middle band walks, so the margin is the
# least room to the window's edge less the drift towards it. The bench's lock code moves by the
# drift from the corner. A lock made at another temperature or supply sits up to the search's
# residual from mid-code, and moves by the whole drift.

class MarginError(ValueError):
    pass


def band_frequency(band_freq, code):
    """Frequency of a band at an integral code, on a straight line between its nearest measured codes."""
    below = max((c for c in band_freq if c <= code), default=None)
    above = min((c for c in band_freq if c >= code), default=None)
    if below is None or above is None:
        raise MarginError(f"no measured code on both sides of {code}")
    if below == above:
        return band_freq[below]
    share = (code - below) / (above - below)
    return band_freq[below] + share * (band_freq[above] - band_freq[below])


def window_margin(band_freq, drift_freq, residual):
    """Drift margin against the lock window and its parts, in percent.

    band_freq holds the lock band's frequencies at the corner by integral code, the window's edges
    among them. drift_freq holds the ring at the lock codes at the corner first, then at the four
    temperature and supply ends. residual is the band search's worst residual in percent.
    """
    bottom, top = WINDOW
    for code in (bottom, top):
        if code not in band_freq:
            raise MarginError(f"no frequency at the window's edge, code {code}")
    if len(drift_freq) != 1 + len(TEMPS) * len(SUPPLIES):
        raise MarginError(f"{len(drift_freq)} drift frequencies, not the corner and its four ends")
    for value in list(band_freq.values()) + list(drift_freq) + [residual]:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MarginError(f"unreadable value {value!r}")
    if min(list(band_freq.values()) + list(drift_freq)) <= 0:
        raise MarginError("a frequency at or below zero")
    if residual < 0:
        raise MarginError(f"negative residual {residual}")
    if band_freq[top] <= band_freq[bottom]:
        raise MarginError("the window's top edge is not above its bottom edge")

    f_lock = drift_freq[0]
    f_mid = band_frequency(band_freq, MID_CODE)
    parts = {
        "room_up": (band_freq[top] / f_lock - 1) * 100,
        "room_down": (1 - band_freq[bottom] / f_lock) * 100,
        "drift_up": (max(drift_freq) / f_lock - 1) * 100,
        "drift_down": (1 - min(drift_freq) / f_lock) * 100,
        "search_room_up": (band_freq[top] / f_mid - 1) * 100 - residual,
        "search_room_down": (1 - band_freq[bottom] / f_mid) * 100 - residual,
    }
    drift = parts["drift_up"] + parts["drift_down"]
    parts["margin"] = min(parts["room_up"] - parts["drift_down"], parts["room_down"] - parts["drift_up"],
                          parts["search_room_up"] - drift, parts["search_room_down"] - drift)
    return parts


# WAVEFORM ANALYSIS

def load_columns(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            parts = line.split()
            if parts:
                rows.append([float(x) for x in parts])
    return rows


def rising_crossings(times, wave):
    found = []
    for i in range(1, len(wave)):
        if wave[i - 1] < 0 <= wave[i]:
            frac = -wave[i - 1] / (wave[i] - wave[i - 1])
            found.append(times[i - 1] + frac * (times[i] - times[i - 1]))
    return found


def stage_phase(path):
    rows = load_columns(path)
    times = [r[0] for r in rows]
    stage1 = rising_crossings(times, [r[1] for r in rows])
    stage2 = rising_crossings(times, [r[3] for r in rows])
    if len(stage1) < 8:
        sys.exit("too few cycles for the stage phase")
    t1 = stage1[-3]
    period = stage1[-2] - stage1[-3]
    t2 = min(t for t in stage2 if t > t1)
    return (t2 - t1) / period * 360


def step_fit(path, step_at):
    rows = load_columns(path)
    times = [r[0] for r in rows]
    edges = rising_crossings(times, [r[1] for r in rows])
    points = [((a + b) / 2, 1 / (b - a)) for a, b in zip(edges, edges[1:])]
    before = [f for t, f in points if step_at - 8 / points[-1][1] < t < step_at]
    after = [(t - step_at, f) for t, f in points if t > step_at]
    if len(before) < 3 or len(after) < 20:
        sys.exit("too few cycles around the proportional step")
    f0 = sum(before) / len(before)
    tail = [f for _, f in after[-8:]]
    f1 = sum(tail) / len(tail)

    # single pole, time constant by least squares on a log grid
    best = None
    for i in range(400):
        tau = 1e-10 * 10 ** (i / 100)
        error = sum((f - (f0 + (f1 - f0) * (1 - math.exp(-t / tau)))) ** 2 for t, f in after)
        if best is None or error < best[0]:
            best = (error, tau)
    return 1 / (2 * math.pi * best[1]), (f1 - f0) / f0 * 100


if __name__ == "__main__":
    main()
